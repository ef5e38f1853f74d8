* Two-stage differential TIA amplifier
* The common-mode control line leaves as CMO (amplifier side) and returns as CMG (output
* source gates); the level above joins them, and the stability bench breaks the loop there.
.subckt tia_amp INP INN OUTP OUTN VTRIM C0 C1 C2 C3 IB VCM CMO CMG EN VDDTIA VSS

* enable and code inverters
XMENP ENB EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u          ; logic inverter, minimum size
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u               ; logic inverter, minimum size
XMI0P G0 C0 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u           ; logic inverter, minimum size
XMI0N G0 C0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u                ; logic inverter, minimum size
XMI1P G1 C1 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u           ; logic inverter, minimum size
XMI1N G1 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u                ; logic inverter, minimum size
XMI2P G2 C2 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u           ; logic inverter, minimum size
XMI2N G2 C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u                ; logic inverter, minimum size
XMI3P G3 C3 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u           ; logic inverter, minimum size
XMI3N G3 C3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u                ; logic inverter, minimum size

* reference diode
XMB0 IB IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2                ; 20 uA at 2.5 uA/um, L 0.5 for mirror accuracy

* PMOS bias references
XMB1 NB1 IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2               ; 20 uA copy of the reference
XMB1E VBP1 EN NB1 VSS sg13_lv_nmos w=1u l=0.13u                 ; short-L off device in power-down
XMP1 VBP1 VBP1 VDDTIA VDDTIA sg13_lv_pmos w=20u l=0.5u ng=4    ; 20 uA at 0.5 uA/sq, low Vdsat line for the tails, L 0.5 for ro
XMB2 NB2 CM1 VSS VSS sg13_lv_nmos w=1.73u l=0.13u              ; 20 uA replica of XM3P, so the output sources follow the output-stage current
XMB2E VBP2 EN NB2 VSS sg13_lv_nmos w=1u l=0.13u                 ; short-L off device in power-down
XMP2 VBP2 VBP2 VDDTIA VDDTIA sg13_lv_pmos w=1.25u l=0.25u       ; 20 uA at 4 uA/sq, dense line for the output sources

* input stage
XMT TS VBP1 VDDTIA VDDTIA sg13_lv_pmos w=300u l=0.5u ng=60      ; 300 uA tail, 15 x XMP1, only 0.2 V VSD at slow_cold
XM1P A1P INP TS VDDTIA sg13_lv_pmos w=75u l=0.25u ng=10         ; 150 uA at gm/ID 14, gate at VCM 0.32 V
XM1N A1N INN TS VDDTIA sg13_lv_pmos w=75u l=0.25u ng=10         ; matched to XM1P
XM3P A1P CM1 VSS VSS sg13_lv_nmos w=13u l=0.13u ng=2             ; 150 uA load, reference of XM5P
XM3N A1N CM1 VSS VSS sg13_lv_nmos w=13u l=0.13u ng=2             ; matched to XM3P
XR3P A1P CM1 VSS rppd w=0.5u l=78u b=0                           ; 40 kohm first-stage common-mode sense, loads stage 1 lightly
XR3N A1N CM1 VSS rppd w=0.5u l=78u b=0                           ; matched to XR3P

* output stage
XM5P OUTP A1P VSS VSS sg13_lv_nmos w=56u l=0.13u ng=8           ; 600 uA at tt, 4.33 x XM3P, gm 8 mS for the output pole
XM5N OUTN A1N VSS VSS sg13_lv_nmos w=56u l=0.13u ng=8           ; matched to XM5P
XM7P OUTP VBP2 VDDTIA VDDTIA sg13_lv_pmos w=30u l=0.25u ng=4    ; 330 uA at tt, follows the output-stage current through XMB2
XM7N OUTN VBP2 VDDTIA VDDTIA sg13_lv_pmos w=30u l=0.25u ng=4    ; matched to XM7P
XM8P OUTP CMG VDDTIA VDDTIA sg13_lv_pmos w=16u l=0.25u ng=2     ; 250 uA part set by the output common-mode loop, twice that at full range
XM8N OUTN CMG VDDTIA VDDTIA sg13_lv_pmos w=16u l=0.25u ng=2     ; matched to XM8P

* Miller compensation
XRZP A1P ZP VSS rppd w=1u l=2u b=0                              ; nulling resistor, 2 squares, sets a left-half-plane zero under the output pole
XRZN A1N ZN VSS rppd w=1u l=2u b=0                              ; matched to XRZP
XCCP ZP OUTP cap_cmim w=17.5u l=17.5u                           ; 0.46 pF, GBW above 300 MHz at slow_hot
XCCN ZN OUTN cap_cmim w=17.5u l=17.5u                               ; matched to XCCP

* output common-mode sense
XRSP OUTP SC VSS rppd w=0.5u l=117u b=0                         ; 60 kohm, light against the 20 kohm IF load
XRSN OUTN SC VSS rppd w=0.5u l=117u b=0                         ; matched to XRSP
XCSP OUTP SC cap_cmim w=8u l=8u                                 ; 0.1 pF, carries the sense above 30 MHz
XCSN OUTN SC cap_cmim w=8u l=8u                                 ; matched to XCSP

* output common-mode amplifier
XMTC TC VBP1 VDDTIA VDDTIA sg13_lv_pmos w=5u l=0.5u             ; 5 uA tail, 1/4 of XMP1, low gm keeps the integrator capacitor small
XMCA DA SC TC VDDTIA sg13_lv_pmos w=4u l=0.25u                  ; 2.5 uA in weak inversion, gate near VCM
XMCB DB VCM TC VDDTIA sg13_lv_pmos w=4u l=0.25u                 ; matched to XMCA
XMNA DA DA VSS VSS sg13_lv_nmos w=2u l=2u                       ; diode, L 2 so drain voltage barely moves the copy
XMNB DB DB VSS VSS sg13_lv_nmos w=2u l=2u                       ; matched to XMNA
XMNM NM DA VSS VSS sg13_lv_nmos w=2u l=2u                       ; copy of the sense side, sinks from CMO
XMNME CMO EN NM VSS sg13_lv_nmos w=4u l=0.13u                   ; short-L off device in power-down
XMNC NC DB VSS VSS sg13_lv_nmos w=2u l=2u                       ; copy of the reference side
XMNCE PB EN NC VSS sg13_lv_nmos w=1u l=0.13u                    ; short-L off device in power-down
XMPB PB PB VDDTIA VDDTIA sg13_lv_pmos w=4u l=0.5u               ; diode, L 0.5 for ro
XMPF CMO PB VDDTIA VDDTIA sg13_lv_pmos w=4u l=0.5u              ; sources the reference-side copy, so CMO balances at equal pair currents
XRCM CMO CMR VSS rppd w=0.5u l=32u b=0                          ; 16 kohm, sets the loop gain above the zero, 27 to 45 MHz crossover
XCCM CMR VDDTIA cap_cmim w=30u l=30u                            ; 1.35 pF, integrator and a zero near 10 MHz

* input common-mode sense tail, scaled with the feedback units
XMSE VBS EN LS VSS sg13_lv_nmos w=2u l=0.13u                    ; short-L off device in power-down
XML4 LS IB VSS VSS sg13_lv_nmos w=0.8u l=0.5u                   ; 4 always-on units of 0.5 uA, 1/40 of XMB0 per unit
XML1 L1 IB VSS VSS sg13_lv_nmos w=0.2u l=0.5u                   ; 1 unit, bit 0
XMW1 LS G0 L1 VSS sg13_lv_nmos w=0.5u l=0.13u                   ; on while bit 0 is clear
XML2 L2 IB VSS VSS sg13_lv_nmos w=0.4u l=0.5u                   ; 2 units, bit 1
XMW2 LS G1 L2 VSS sg13_lv_nmos w=0.5u l=0.13u                   ; on while bit 1 is clear
XML3 L3 IB VSS VSS sg13_lv_nmos w=0.8u l=0.5u                   ; 4 units, bit 2
XMW3 LS G2 L3 VSS sg13_lv_nmos w=0.5u l=0.13u                   ; on while bit 2 is clear
XML5 L5 IB VSS VSS sg13_lv_nmos w=1.6u l=0.5u                   ; 8 units, bit 3
XMW5 LS G3 L5 VSS sg13_lv_nmos w=1u l=0.13u                     ; on while bit 3 is clear
XMPS VBS VBS VDDTIA VDDTIA sg13_lv_pmos w=4u l=0.25u            ; 2 to 9.5 uA diode
XMTS TSS VBS VDDTIA VDDTIA sg13_lv_pmos w=4u l=0.25u            ; 1:1 sense tail

* input common-mode sense pair
XMSI1 X INP TSS VDDTIA sg13_lv_pmos w=8u l=1u ng=2                ; 0.5 to 2.4 uA, weak inversion so gm follows the tail, L 1 against drain-voltage offset
XMSI2 X INN TSS VDDTIA sg13_lv_pmos w=8u l=1u ng=2                ; matched, averages INP and INN
XMSR1 DS VCM TSS VDDTIA sg13_lv_pmos w=8u l=1u ng=2               ; reference side at VCM
XMSR2 DS VCM TSS VDDTIA sg13_lv_pmos w=8u l=1u ng=2               ; matched to XMSR1
XMSD DS DS VSS VSS sg13_lv_nmos w=12u l=2u ng=2                ; mirror diode, L 2 for accuracy, wide for a low floor at X
XMSX X DS VSS VSS sg13_lv_nmos w=12u l=2u ng=2                    ; mirror output, X is the dominant node
XCX X VSS cap_cmim w=28.3u l=28.3u                              ; 1.2 pF, holds the loop crossover near 3 MHz with R_u of 16 kohm

* trim gate driver
XMX NX X VSS VSS sg13_lv_nmos w=6u l=0.5u                      ; 10 uA at tt, VGS near that of XMSD so the pair drains match
XMXE VTRIM EN NX VSS sg13_lv_nmos w=2u l=0.13u                  ; short-L off device in power-down
XMTD VTRIM VTRIM VDDTIA VDDTIA sg13_lv_pmos w=3u l=0.5u         ; diode, 1:4 to each trim device of the mixer

* power-down clamps
XMPB1 VBP1 EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u        ; PMOS gate line to the supply
XMPB2 VBP2 EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u        ; PMOS gate line to the supply
XMPBC CMO EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u         ; PMOS gate line to the supply
XMPBS VBS EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u         ; PMOS gate line to the supply
XMPBB PB EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u          ; PMOS gate line to the supply
XMPBT VTRIM EN VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u       ; mixer trim gates to the supply
XMNIB IB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u               ; NMOS gate line to ground
XMNCM1 CM1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u               ; output-stage gates to ground through XR3P and XR3N
XMNDA DA ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u               ; NMOS gate line to ground
XMNDB DB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u               ; NMOS gate line to ground
XMNX X ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u                 ; NMOS gate line to ground
.ends tia_amp
