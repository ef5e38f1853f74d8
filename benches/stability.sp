TIA loop stability with a frozen mixer

.include $ROOT/circuit/gilbert.spice
.include $ROOT/circuit/tia_amp.spice
.include $ROOT/circuit/tia_feedback.spice
.include $ROOT/circuit/bias.spice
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
* one mixer's half of the core's shared gm reference diode
XMREF IBM IBM 0 0 sg13_lv_nmos w=1.34u l=0.25u ng=1     ; one 1.34 um unit for this mixer's 20 uA, 1/15 of each gm device
XMIX RFP RFN LOP LON INP INN VBLOP VBLON TB IBM EN VDDM 0 0 gilbert

* amplifier and feedback network with the output probes between them
XAMP INP INN AP AN TA C0 C1 C2 C3 IBT VCM CMO CMG EN VDDT 0 tia_amp
VIP BP AP dc 0 ac 0
VIN BN AN dc 0 ac 0
IIP 0 BP dc 0 ac 0
IIN 0 BN dc 0 ac 0
XFB INP INN BP BN C0 C1 C2 C3 VDDT 0 tia_feedback
CLP BP 0 1p
CLN BN 0 1p
RLD BP BN 20k

* common-mode control probe between the amplifier's CMO and CMG ports, which tia joins
VIC CMG CMO dc 0 ac 0
IIC 0 CMG dc 0 ac 0

* trim-gate probe between amplifier and mixer
VIT TB TA dc 0 ac 0
IIT 0 TB dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
option klu
save v(AP) v(AN) v(BP) v(BN) v(TA) v(TB) v(CMO) v(CMG) i(VIP) i(VIN) i(VIT) i(VIC)
foreach c 0 7 15
  alterparam code=$c
  reset

  * differential loop, voltage then current injection
  alter @VIP[acmag] = 0.5
  alter @VIN[acmag] = 0.5
  alter @VIN[acphase] = 180
  ac dec 40 1e4 1e10
  let tv = -(v(AP)-v(AN))/(v(BP)-v(BN))
  set vplot = $curplot
  alter @VIP[acmag] = 0
  alter @VIN[acmag] = 0
  alter @IIP[acmag] = 0.5
  alter @IIN[acmag] = 0.5
  alter @IIN[acphase] = 180
  ac dec 40 1e4 1e10
  let iab = -(i(VIP) - i(VIN))
  let ti = -iab/(iab + 1)
  let tvc = {$vplot}.tv
  wrdata differential_code{$c}.txt tvc ti
  alter @IIP[acmag] = 0
  alter @IIN[acmag] = 0

  * input common-mode loop through the mixer trim devices
  alter @VIT[acmag] = 1
  ac dec 40 1e3 1e10
  let tv = -v(TA)/v(TB)
  set vplot = $curplot
  alter @VIT[acmag] = 0
  alter @IIT[acmag] = 1
  ac dec 40 1e3 1e10
  let iab = -i(VIT)
  let ti = -iab/(iab + 1)
  let tvc = {$vplot}.tv
  wrdata input_cm_code{$c}.txt tvc ti
  alter @IIT[acmag] = 0

  * output common-mode loop
  alter @VIC[acmag] = 1
  ac dec 40 1e4 1e10
  let tv = -v(CMO)/v(CMG)
  set vplot = $curplot
  alter @VIC[acmag] = 0
  alter @IIC[acmag] = 1
  ac dec 40 1e4 1e10
  let iab = -i(VIC)
  let ti = -iab/(iab + 1)
  let tvc = {$vplot}.tv
  wrdata output_cm_code{$c}.txt tvc ti
  alter @IIC[acmag] = 0
end
.endc
.end
