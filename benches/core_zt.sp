Core test-mode transimpedance at code 15

.include $ROOT/circuit/bias.spice

* supplies and the product's bias block in test mode
VDDM VDDM 0 {vdd}
VDDT VDDT 0 {vdd}
VDDB VDDB 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
VTS TSS 0 {vdd}
RTS TSS TESTON 1k
IBIAS 0 IBIAS 10u
RIBIAS IBIAS 0 100meg
ITEST 0 ITEST dc {itest}
.param itest=15u
RITEST ITEST 0 100meg
XBIAS IBIAS EN TESTON ITEST IBL IBB IBM IBM IBTI IBTQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ VDDB 0 bias

* code 15
VHI HIS 0 {vdd}
RC0 HIS C0 1k
RC1 HIS C1 1k
RC2 HIS C2 1k
RC3 HIS C3 1k

* RF inputs at the balun's 100 ohm loads, LO pins static at their common mode
RRFP RFP 0 100
RRFN RFN 0 100
VLO LOS 0 {vdd/2}
RLOIP LOS LOIP 100
RLOIN LOS LOIN 100
RLOQP LOS LOQP 100
RLOQN LOS LOQN 100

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
op
let vi_high = v(ifip) - v(ifin)
let vq_high = v(ifqp) - v(ifqn)
set high_plot = $curplot
alterparam itest=5u
reset
op
let zi = abs({$high_plot}.vi_high - (v(ifip) - v(ifin)))/10e-6/1e3
let zq = abs({$high_plot}.vq_high - (v(ifqp) - v(ifqn)))/10e-6/1e3
if zi < zq
  let low = zi
  let high = zq
else
  let low = zq
  let high = zi
end
echo "core_zt_i_kohm = $&zi"
echo "core_zt_q_kohm = $&zq"
echo "core_zt_min_kohm = $&low"
echo "core_zt_max_kohm = $&high"
.endc
.end
