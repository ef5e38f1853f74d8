* output common-mode loop bench, probe on the CMFB gate line
.param code=0
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8)}

* supplies and bias
VDDT VDDT 0 {vdd}
VDDM VDDM 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k

* the product's bias block, fed by the bench reference current, gives IB and VCM
IBIAS 0 IBIAS 10u
RIBIAS IBIAS 0 100meg
RTESTON TESTON 0 1k
RITEST ITEST 0 100meg
XBIAS IBIAS EN TESTON ITEST IBL IBB IBM IBMQ IBT IBTQ VCM VBLOP_B VBLON_B ITPI ITNI ITPQ ITNQ VDDT 0 bias

* code pins
VC0 C0S 0 {b0*vdd}
VC1 C1S 0 {b1*vdd}
VC2 C2S 0 {b2*vdd}
VC3 C3S 0 {b3*vdd}
RC0 C0S C0 1k
RC1 C1S C1 1k
RC2 C2S C2 1k
RC3 C3S C3 1k

* frozen mixer, one switch of each pair on
VLO LOS 0 0.6
RLOP LOS LOP 100
RLON LOS LON 100
VBLP VBLPS 0 1.0
RBLP VBLPS VBLOP 1k
RBLN VBLON 0 1k
RRFP RFP 0 50
RRFN RFN 0 50
XMIX RFP RFN LOP LON INP INN VBLOP VBLON TRIM IBM EN VDDM 0 gilbert

* amplifier and feedback network
XAMP INP INN OUTP OUTN TRIM C0 C1 C2 C3 IBT VCM EN VDDT 0 CMD CMG tia_amp_cmprobe
VIC CMG CMD dc 0 ac 0
IIC 0 CMG dc 0 ac 0
XFB INP INN OUTP OUTN C0 C1 C2 C3 VDDT 0 tia_feedback
CLP OUTP 0 1p
CLN OUTN 0 1p
RLD OUTP OUTN 20k
