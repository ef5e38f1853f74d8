* Double-balanced Gilbert mixer with bleed
* REF is the gm reference node that both mixers share: the diode that sets it sits one level up, in
* iq_core, so that the I and Q gm pairs see the same gate bias. VSSG is the gm ground line: the gm
* pair's and the replica's sources, joined to VSS only at that diode, so that no other return
* shifts one pair's VGS against the other's.
.subckt gilbert RFP RFN LOP LON OUTP OUTN VBLOP VBLON VTRIM REF EN VDDMIX VSSG VSS

* enable inverter
XMENP ENB EN VDDMIX VDDMIX sg13_lv_pmos w=1u l=0.13u      ; logic inverter, minimum L
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; logic inverter, minimum L

* gm-stage bias from the shared reference
XRBP RFP_G REF VSS rppd w=0.5u l=19u b=0                  ; 10 kohm gate return, 6 ns with Cc and Cgs
XRBN RFN_G REF VSS rppd w=0.5u l=19u b=0                  ; 10 kohm gate return, matched
XCRP RFP RFP_G cap_cmim w=18u l=18u                       ; 0.5 pF coupling, 1/(wC) = 200 ohm at RF against the 10 kohm return
XCRN RFN RFN_G cap_cmim w=18u l=18u                       ; 0.5 pF coupling, matched

* gm pair
XMGP GMP RFP_G VSSG VSS sg13_lv_nmos w=20u l=0.25u ng=4   ; 330 uA at gm/ID 12, gm 4 mS, 15 diode units; L 0.25 keeps the node above 12 kohm
XMGN GMN RFN_G VSSG VSS sg13_lv_nmos w=20u l=0.25u ng=4   ; matched to XMGP

* bleed replica
XMBR BLG REF VSSG VSS sg13_lv_nmos w=1.34u l=0.25u ng=1   ; one diode unit: copies 20 uA of the reference into the PMOS diode
XMBD BLG BLG VH VH sg13_lv_pmos w=2u l=0.5u ng=1          ; 20 uA diode at 10 uA/um, gm/ID 5.5
XMBU BLG EN VDDMIX VDDMIX sg13_lv_pmos w=0.5u l=0.13u    ; pulls the bleed gates to the supply in power-down

* main bleed and trim
XMLP GMP BLG VH VH sg13_lv_pmos w=30u l=0.5u ng=3         ; 15 units, 280 uA of the 330 uA; low gm/ID keeps its noise down
XMLN GMN BLG VH VH sg13_lv_pmos w=30u l=0.5u ng=3         ; matched to XMLP
XMTP GMP VTRIM VH VH sg13_lv_pmos w=12u l=0.5u ng=2       ; trim, about 60 uA at tt, wide enough for the replica error over corners, set by the input common-mode loop
XMTN GMN VTRIM VH VH sg13_lv_pmos w=12u l=0.5u ng=2       ; matched to XMTP

* supply header
XMHD VH ENB VDDMIX VDDMIX sg13_lv_pmos w=80u l=0.13u ng=16 ; short-L off device stacks every supply path in power-down, 15 mV drop at 0.7 mA

* switch quad
XMS1 GMP LOP_G OUTP VSS sg13_lv_nmos w=10u l=0.2u ng=2    ; about 150 ohm on; L 0.2 for a lower threshold with a static LO
XMS2 GMP LON_G OUTN VSS sg13_lv_nmos w=10u l=0.2u ng=2    ; matched quad
XMS3 GMN LON_G OUTP VSS sg13_lv_nmos w=10u l=0.2u ng=2    ; matched quad
XMS4 GMN LOP_G OUTN VSS sg13_lv_nmos w=10u l=0.2u ng=2    ; matched quad

* LO coupling and gate returns
XCLP LOP LOP_G cap_cmim w=12u l=12u                       ; 0.22 pF, about 0.8 of the LO swing reaches the two gates
XCLN LON LON_G cap_cmim w=12u l=12u                       ; matched
XRLP LOP_G VBLOP VSS rppd w=0.5u l=38u b=0                ; 20 kohm, 6 ns with the gate node
XRLN LON_G VBLON VSS rppd w=0.5u l=38u b=0                ; matched

.ends gilbert
