* Bias distribution and test injectors
.subckt bias IBIAS EN TESTON ITEST IB_LNA IB_BAL IB_MIXI IB_MIXQ IB_TIAI IB_TIAQ VCM VBLOP VBLON
+ ITPI ITNI ITPQ ITNQ VDDBIAS VSS

* enable and test inverters
XMENP ENB EN VDDBIAS VDDBIAS sg13_lv_pmos w=1u l=0.13u          ; logic inverter
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u                ; logic inverter
XMTSP TSB TESTON VDDBIAS VDDBIAS sg13_lv_pmos w=1u l=0.13u      ; logic inverter
XMTSN TSB TESTON VSS VSS sg13_lv_nmos w=0.5u l=0.13u            ; logic inverter

* master mirror
XMM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u                  ; 10 uA at 5 uA/um, long L for mirror accuracy
XMMPD IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u                ; takes the bench current to ground in power-down
XMM1 PG IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2                ; 20 uA, twice XMM0
XMP0 PG PG VHB VHB sg13_lv_pmos w=8u l=1u                        ; 20 uA diode at 2.5 uA/um, low Vdsat for output headroom
XMPU PG EN VDDBIAS VDDBIAS sg13_lv_pmos w=0.5u l=0.13u           ; holds the PMOS gates at the supply in power-down
XMHB VHB ENB VDDBIAS VDDBIAS sg13_lv_pmos w=20u l=0.13u ng=4     ; short-L header stacks every PMOS output in power-down

* block bias currents
XMO1 IB_LNA PG VHB VHB sg13_lv_pmos w=72u l=1u ng=9            ; 180 uA to the LNA replica, nine units of the 20 uA outputs
XMO2 IB_BAL PG VHB VHB sg13_lv_pmos w=8u l=1u                    ; 20 uA to the balun
XMO3 IB_MIXI PG VHB VHB sg13_lv_pmos w=8u l=1u                   ; 20 uA to the I mixer
XMO4 IB_MIXQ PG VHB VHB sg13_lv_pmos w=8u l=1u                   ; 20 uA to the Q mixer
XMO5 IB_TIAI PG VHB VHB sg13_lv_pmos w=8u l=1u                   ; 20 uA to the I TIA
XMO6 IB_TIAQ PG VHB VHB sg13_lv_pmos w=8u l=1u                   ; 20 uA to the Q TIA

* bias line clamps
XMD1 IB_LNA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u              ; power-down clamp
XMD2 IB_BAL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u              ; power-down clamp
XMD3 IB_MIXI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; power-down clamp
XMD4 IB_MIXQ ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; power-down clamp
XMD5 IB_TIAI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; power-down clamp
XMD6 IB_TIAQ ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; power-down clamp

* common mode and switch replica
XMO7 VBLO PG VHB VHB sg13_lv_pmos w=8u l=1u                      ; 20 uA through the replica and the VCM resistor
XMREP VBLO VBLO VCM VSS sg13_lv_nmos w=2u l=0.2u                 ; switch replica at 10 uA/um, same L, so a static LO leaves the switches conducting
XRCM VCM VSS VSS rppd w=0.5u l=31u b=0                           ; 16.5 kohm, VCM 0.32 V at 20 uA, follows the rppd corner
XCCM VCM VSS cap_cmim w=26u l=26u                                ; 1 pF filter, 16 ns
XMD7 VBLO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u                ; power-down clamp

* LO gate returns
XMLPP VBLO TESTON VBLOP VDDBIAS sg13_lv_pmos w=2u l=0.13u        ; passes VB_LO outside test mode
XMLPU VBLOP TSB VDDBIAS VDDBIAS sg13_lv_pmos w=2u l=0.13u        ; test mode: LOP switches fully on
XMLPD VBLOP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u              ; power-down clamp
XMLNP VBLO TESTON VBLON VDDBIAS sg13_lv_pmos w=2u l=0.13u        ; passes VB_LO outside test mode
XMLND VBLON TESTON VSS VSS sg13_lv_nmos w=1u l=0.13u             ; test mode: LON switches off
XMLNE VBLON ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u              ; power-down clamp

* tester current mirror
XMT0 ITEST ITEST VSS VSS sg13_lv_nmos w=2u l=1u                  ; 5 to 15 uA tester current
XMTPD ITEST TSB VSS VSS sg13_lv_nmos w=1u l=0.13u                ; takes the tester current to ground outside test mode
XMT1 TG ITEST VSS VSS sg13_lv_nmos w=2u l=1u                     ; 1:1 copy into the PMOS diode
XMT2 TG TG VHT VHT sg13_lv_pmos w=4u l=1u                        ; PMOS diode of the tester copy
XMTU TG TESTON VDDBIAS VDDBIAS sg13_lv_pmos w=0.5u l=0.13u       ; holds the gates at the supply outside test mode
XMTH VHT TSB VDDBIAS VDDBIAS sg13_lv_pmos w=8u l=0.13u ng=2      ; short-L header, on only in test mode

* test injectors
XMIP1 ITPI TG VHT VHT sg13_lv_pmos w=4u l=1u                     ; tester current into the I TIA P input
XMIP2 ITPQ TG VHT VHT sg13_lv_pmos w=4u l=1u                     ; tester current into the Q TIA P input
XMIN1 ITNI PG VHT VHT sg13_lv_pmos w=4u l=1u                     ; 10 uA mid level into the I TIA N input
XMIN2 ITNQ PG VHT VHT sg13_lv_pmos w=4u l=1u                     ; 10 uA mid level into the Q TIA N input
.ends bias
