* GPS L1 LNA core, the drawn part of the LNA
.subckt lna_core RFIN LG GATE SOURCE OUT LNAON LNALIN IB VDDLNA VDDSTEER VSS

* input match
XCDC RFIN LG cap_cmim w=44.5u l=44.5u ; 3 pF DC block; more C slows the gate bias at wake-up
XCEX GATE SOURCE cap_cmim w=19u l=19u ; 0.55 pF, with Cgs near 0.67 pF for Q_in 1.5

* cascode core
XM1 DRAIN GATE SOURCE VSS sg13_lv_nmos w=100u l=0.13u ng=20 ; gm/ID 8.7, 3.5 mA, gm 30 mS, L min for fT
XM2A OUT CAS DRAIN VSS sg13_lv_nmos w=110u l=0.13u ng=22 ; VGS at 3.5 mA within 40 mV of a 160 um cascode, keeps M1 saturated at slow_cold
XM2B VDDSTEER CASB DRAIN VSS sg13_lv_nmos w=190u l=0.13u ng=38 ; k = 1.73 times M2A, a 9.3 dB step; k = 2 put the mode's NF at 14.1 dB at ss, 85 C, bcs
XCT OUT VSS cap_cmim w=31u l=31u ; 1.45 pF, tunes OUT to 1575.42 MHz with the balun load

* gate bias
XMB DB IB VSS VSS sg13_lv_nmos w=5u l=0.13u ; one of M1's 5 um fingers in its row, 1:20 at 180 uA, so the ratio holds over the narrow-width shift
XMCB IB VDDLNA DB VSS sg13_lv_nmos w=5u l=0.13u ; one 5 um finger at M2A's density with M2A's gate level: DB sits at M1's VDS, the LNA current moves 2 % from 1.08 to 1.32 V (11 % as a diode)
XMBD IB IB DB VSS sg13_lv_nmos w=5u l=0.13u ; the replica row's right end finger; its VGS is XMCB's VDS, at most 0.4 V, so it stays off
XCIB IB VSS cap_cmim w=26u l=26u ; 1 pF, shorts the replica noise at RF
XRB IB GATE VSS rppd w=0.5u l=19u b=0 ; 10 kohm, RC 43 ns at wcs with the DC block and Cgs + Cex

* enable and cascode gate
XINV1P OFF LNAON VDDLNA VDDLNA sg13_lv_pmos w=1u l=0.13u ; minimum logic
XINV1N OFF LNAON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
XINV2P CAS OFF VDDLNA VDDLNA sg13_lv_pmos w=2u l=0.13u ; holds the cascode gate at VDDLNA
XINV2N CAS OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pulls the cascode gate to VSS when off
XCCAS CAS VSS cap_cmim w=26u l=26u ; 1 pF, RF ground of the cascode gate
XMPD GATE OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ; input gate to VSS when off

* steering gate
XINV3P LINOFF LNALIN VDDLNA VDDLNA sg13_lv_pmos w=1u l=0.13u ; minimum logic
XINV3N LINOFF LNALIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum logic
XINV4P CASB LINOFF VDDLNA VDDLNA sg13_lv_pmos w=2u l=0.13u ; holds the steering gate at VDDLNA
XINV4N CASB LINOFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds the steering gate at VSS in the low-noise mode
XCCASB CASB VSS cap_cmim w=26u l=26u ; 1 pF, RF ground of the steering gate
XCSTEER VDDSTEER VSS cap_cmim w=58u l=58u ; 5 pF, returns the steered RF current on chip, 20 ohm at 1575.42 MHz

.ends lna_core
