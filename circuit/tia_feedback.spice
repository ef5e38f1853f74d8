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

* INP slices, fed back from OUTN
XSP01 INP VDDTIA UP01 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP01 UP01 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP01 UP01 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP02 INP VDDTIA UP02 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP02 UP02 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP02 UP02 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP03 INP VDDTIA UP03 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP03 UP03 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP03 UP03 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP04 INP VDDTIA UP04 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP04 UP04 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP04 UP04 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP05 INP G0 UP05 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 0, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP05 UP05 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP05 UP05 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP06 INP G1 UP06 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 1, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP06 UP06 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP06 UP06 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP07 INP G1 UP07 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 1, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP07 UP07 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP07 UP07 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP08 INP G2 UP08 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP08 UP08 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP08 UP08 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP09 INP G2 UP09 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP09 UP09 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP09 UP09 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP10 INP G2 UP10 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP10 UP10 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP10 UP10 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP11 INP G2 UP11 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP11 UP11 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP11 UP11 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP12 INP G3 UP12 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP12 UP12 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP12 UP12 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP13 INP G3 UP13 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP13 UP13 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP13 UP13 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP14 INP G3 UP14 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP14 UP14 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP14 UP14 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP15 INP G3 UP15 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP15 UP15 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP15 UP15 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP16 INP G3 UP16 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP16 UP16 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP16 UP16 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP17 INP G3 UP17 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP17 UP17 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP17 UP17 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP18 INP G3 UP18 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP18 UP18 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP18 UP18 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSP19 INP G3 UP19 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRP19 UP19 OUTN VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCP19 UP19 OUTN cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output

* INN slices, fed back from OUTP
XSN01 INN VDDTIA UN01 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN01 UN01 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN01 UN01 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN02 INN VDDTIA UN02 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN02 UN02 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN02 UN02 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN03 INN VDDTIA UN03 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN03 UN03 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN03 UN03 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN04 INN VDDTIA UN04 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; always-on unit, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN04 UN04 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN04 UN04 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN05 INN G0 UN05 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 0, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN05 UN05 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN05 UN05 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN06 INN G1 UN06 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 1, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN06 UN06 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN06 UN06 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN07 INN G1 UN07 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 1, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN07 UN07 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN07 UN07 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN08 INN G2 UN08 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN08 UN08 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN08 UN08 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN09 INN G2 UN09 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN09 UN09 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN09 UN09 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN10 INN G2 UN10 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN10 UN10 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN10 UN10 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN11 INN G2 UN11 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 2, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN11 UN11 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN11 UN11 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN12 INN G3 UN12 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN12 UN12 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN12 UN12 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN13 INN G3 UN13 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN13 UN13 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN13 UN13 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN14 INN G3 UN14 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN14 UN14 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN14 UN14 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN15 INN G3 UN15 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN15 UN15 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN15 UN15 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN16 INN G3 UN16 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN16 UN16 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN16 UN16 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN17 INN G3 UN17 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN17 UN17 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN17 UN17 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN18 INN G3 UN18 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN18 UN18 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN18 UN18 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output
XSN19 INN G3 UN19 VSS sg13_lv_nmos w=6u l=0.5u ng=2 ; group of bit 3, Ron 1.5 % of R_u at slow_cold, L 0.5 for low Vth
XRN19 UN19 OUTP VSS rppd w=0.5u l=62.7u b=0 ; R_u 32 kohm
XCN19 UN19 OUTP cap_cmim w=18.25u l=18.25u ; C_u 0.5 pF, bottom plate on the driven output

.ends tia_feedback
