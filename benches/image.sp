Core image rejection at 4 MHz

.include $ROOT/circuit/bias.spice

.param flo=1571.42e6 tlo={1/flo} tedge=30p frf={flo+4e6}
.param ton=300n nlo={floor(400n/tlo)}
.param arf=10m

* supplies and the product's bias block
VDDM VDDM 0 {vdd}
VDDT VDDT 0 {vdd}
VDDB VDDB 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
RTS TESTON 0 1k
IBIAS 0 IBIAS 10u
RIBIAS IBIAS 0 100meg
RITEST ITEST 0 100meg
XBIAS IBIAS EN TESTON ITEST IBL IBB IBM IBM IBTI IBTQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ VDDB 0 bias

* code 15
VHI HIS 0 {vdd}
RC0 HIS C0 1k
RC1 HIS C1 1k
RC2 HIS C2 1k
RC3 HIS C3 1k

* differential RF from the balun's 150 ohm loads, above the LO by 4 MHz
BRFP RFPS 0 v={vdd-0.12+arf/2*sin(6.283185307179586*frf*(time-ton))*(time>ton)}
BRFN RFNS 0 v={vdd-0.12-arf/2*sin(6.283185307179586*frf*(time-ton))*(time>ton)}
RRFP RFPS RFP 150
RRFN RFNS RFN 150

* quadrature LO, 100 ohm per line, Q lagging I by a quarter period
VLOIP LOIPS 0 pulse(0 {vdd} {ton} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
VLOIN LOINS 0 pulse({vdd} 0 {ton} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
VLOQP LOQPS 0 pulse(0 {vdd} {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
VLOQN LOQNS 0 pulse({vdd} 0 {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
RLOIP LOIPS LOIP 100
RLOIN LOINS LOIN 100
RLOQP LOQPS LOQP 100
RLOQN LOQNS LOQN 100

XCORE RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN C0 C1 C2 C3
+ IBM IBTI IBTQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ EN VDDM VDDT 0 iq_core

* IF load: 1 pF per pin, 20 kohm differential
CIFIP IFIP 0 1p
CIFIN IFIN 0 1p
CIFQP IFQP 0 1p
CIFQN IFQN 0 1p
RIFI IFIP IFIN 20k
RIFQ IFQP IFQN 20k

.control
set num_threads=1
* KLU, because the coupling capacitors of the extracted leaves make the default solver four times slower
option reltol=1e-3 klu
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 5n 650n
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
wrdata image_run.txt vif_i vif_q
.endc
.end
