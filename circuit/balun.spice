* CG/CS active balun
.subckt balun IN OUTP OUTN IB ON VDDBAL VSS

* CG source return
XLB SOURCE VSS ind_q10 l=15n ; no current source and so no added noise

* drawn core
XCORE IN SOURCE OUTP OUTN IB ON VDDBAL VSS balun_core

.ends balun
