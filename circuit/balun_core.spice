* CG/CS active balun core, the drawn part of the balun
.subckt balun_core IN SOURCE OUTP OUTN IB ON VDDBAL VSS

* input coupling
XCIN IN SOURCE cap_cmim w=26u l=26u ; 1 pF, with Ld steps the CG input up toward the tank loss
XCS SOURCE VSS cap_cmim w=18u l=18u ; 0.49 pF, with the device caps resonates Lb near the band

* common-gate side
XMG DG GBIAS SOURCE VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; gm/ID 11, 0.65 mA, gm + gmb matches the CS side
XMGC OUTP CAS DG VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; cascode, stacks the off leakage, same drain load as OUTN
XRLP1 VDDBAL OUTP VSS rppd w=5u l=5.5u b=0 ; 300 ohm stripe, with XRLP2 the 150 ohm load, RF gain ahead of the mixer for the noise at hot corners
XRLP2 VDDBAL OUTP VSS rppd w=5u l=5.5u b=0 ; second stripe, interleaved ABBA with XRLN's so that the loads match

* common-source side
XCG SOURCE GCS cap_cmim w=26u l=26u ; 1 pF gate coupling
XMS DS GCS VSS VSS sg13_lv_nmos w=45u l=0.13u ng=9 ; gm/ID 11, 0.83 mA, gm 9 mS
XMSC OUTN CAS DS VSS sg13_lv_nmos w=45u l=0.13u ng=9 ; cascode, stacks the off leakage
XRLN1 VDDBAL OUTN VSS rppd w=5u l=5.5u b=0 ; 300 ohm stripe, with XRLN2 the 150 ohm load, matched to XRLP
XRLN2 VDDBAL OUTN VSS rppd w=5u l=5.5u b=0 ; second stripe, interleaved ABBA with XRLP's so that the loads match

* bias
XMB IB IB VSS VSS sg13_lv_nmos w=1.45u l=0.13u ; CG and CS density at 20 uA, 1:33 and 1:41; width set by simulation
XCIB IB VSS cap_cmim w=26u l=26u ; 1 pF, shorts the replica noise at RF
XRBG IB GBIAS VSS rppd w=0.5u l=19u b=0 ; 10 kohm
XCBG GBIAS VSS cap_cmim w=26u l=26u ; 1 pF, RF ground of the CG gate, RC 10 ns
XRBS IB GCS VSS rppd w=0.5u l=19u b=0 ; 10 kohm, RC 10 ns with the coupling C

* enable and cascode gate
XINV1P OFF ON VDDBAL VDDBAL sg13_lv_pmos w=1u l=0.13u ; minimum logic
XINV1N OFF ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
XINV2P CAS OFF VDDBAL VDDBAL sg13_lv_pmos w=2u l=0.13u ; holds the cascode gate at VDDBAL
XINV2N CAS OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pulls the cascode gate to VSS when off
XCCAS CAS VSS cap_cmim w=26u l=26u ; 1 pF, RF ground of the cascode gate

.ends balun_core
