* Gain-setting feedback network

.subckt tia_feedback INP INN OUTP OUTN C0 C1 C2 C3 VDDTIA VSS

* invert code bits, a set bit removes its group
XMI0P G0 C0 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static gate load only, minimum size
XMI0N G0 C0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static gate load only, minimum size
XMI1P G1 C1 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static gate load only, minimum size
XMI1N G1 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static gate load only, minimum size
XMI2P G2 C2 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static gate load only, minimum size
XMI2N G2 C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static gate load only, minimum size
XMI3P G3 C3 VDDTIA VDDTIA sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static gate load only, minimum size
XMI3N G3 C3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static gate load only, minimum size

* INP groups, fed back from OUTN; each group shares one switch of n unit widths, so
* its Ron stays the same fraction of its R_u/n
XSPA INP VDDTIA UPA VSS sg13_lv_nmos w=48u l=0.5u ng=16 ; always on, 4 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP01 UPA OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP01 UPA OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP02 UPA OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP02 UPA OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP03 UPA OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP03 UPA OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP04 UPA OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP04 UPA OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSP0 INP G0 UP0 VSS sg13_lv_nmos w=12u l=0.5u ng=4 ; group of bit 0, 1 unit switch of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP05 UP0 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP05 UP0 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSP1 INP G1 UP1 VSS sg13_lv_nmos w=24u l=0.5u ng=8 ; group of bit 1, 2 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP06 UP1 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP06 UP1 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP07 UP1 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP07 UP1 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSP2 INP G2 UP2 VSS sg13_lv_nmos w=48u l=0.5u ng=16 ; group of bit 2, 4 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP08 UP2 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP08 UP2 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP09 UP2 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP09 UP2 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP10 UP2 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP10 UP2 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP11 UP2 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP11 UP2 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSP3 INP G3 UP3 VSS sg13_lv_nmos w=96u l=0.5u ng=32 ; group of bit 3, 8 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP12 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP12 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP13 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP13 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP14 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP14 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP15 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP15 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP16 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP16 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP17 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP17 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP18 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP18 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRP19 UP3 OUTN VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCP19 UP3 OUTN cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output

* INN groups, fed back from OUTP; each group shares one switch of n unit widths, so
* its Ron stays the same fraction of its R_u/n
XSNA INN VDDTIA UNA VSS sg13_lv_nmos w=48u l=0.5u ng=16 ; always on, 4 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN01 UNA OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN01 UNA OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN02 UNA OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN02 UNA OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN03 UNA OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN03 UNA OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN04 UNA OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN04 UNA OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSN0 INN G0 UN0 VSS sg13_lv_nmos w=12u l=0.5u ng=4 ; group of bit 0, 1 unit switch of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN05 UN0 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN05 UN0 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSN1 INN G1 UN1 VSS sg13_lv_nmos w=24u l=0.5u ng=8 ; group of bit 1, 2 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN06 UN1 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN06 UN1 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN07 UN1 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN07 UN1 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSN2 INN G2 UN2 VSS sg13_lv_nmos w=48u l=0.5u ng=16 ; group of bit 2, 4 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN08 UN2 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN08 UN2 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN09 UN2 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN09 UN2 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN10 UN2 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN10 UN2 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN11 UN2 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN11 UN2 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XSN3 INN G3 UN3 VSS sg13_lv_nmos w=96u l=0.5u ng=32 ; group of bit 3, 8 unit switches of 12 um, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN12 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN12 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN13 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN13 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN14 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN14 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN15 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN15 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN16 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN16 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN17 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN17 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN18 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN18 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output
XRN19 UN3 OUTP VSS rppd w=1u l=62u b=0 ; R_u 16 kohm
XCN19 UN3 OUTP cap_cmim w=25.8u l=25.8u ; C_u 1 pF, bottom plate on the driven output

.ends tia_feedback
