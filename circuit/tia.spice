* Transimpedance amplifier with gain-setting feedback
.subckt tia INP INN OUTP OUTN VTRIM C0 C1 C2 C3 IB VCM EN VDDTIA VSS
XAMP INP INN OUTP OUTN VTRIM C0 C1 C2 C3 IB VCM CMC CMC EN VDDTIA VSS tia_amp
XFB INP INN OUTP OUTN C0 C1 C2 C3 VDDTIA VSS tia_feedback
.ends tia
