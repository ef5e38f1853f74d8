Core I/Q balance with the LO frozen

* The complex IF rejects its image only as well as the I and Q paths match. With the LO frozen, one
* switch of each pair on, the RF input reaches both IF outputs through the same kind of path: gm
* pair, switch, TIA. Their gain and phase ratio at 4 MHz gives the image rejection that the
* mismatch of those paths alone would leave. The LO's own quadrature is not in it.

.include $ROOT/circuit/bias.spice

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
XBIAS IBIAS EN TESTON ITEST IBL IBB IBM IBM IBTI IBTQ VCM VBLOP_B VBLON_B ITPI ITNI ITPQ ITNQ VDDB 0 bias

* code 15
VHI HIS 0 {vdd}
RC0 HIS C0 1k
RC1 HIS C1 1k
RC2 HIS C2 1k
RC3 HIS C3 1k

* differential RF from the balun's 150 ohm loads
VRFP RFPS 0 dc {vdd-0.12} ac 0.5
VRFN RFNS 0 dc {vdd-0.12} ac 0.5 180
RRFP RFPS RFP 150
RRFN RFNS RFN 150

* LO pins at their common mode; the gate returns hold the P switches on and the N switches off
VLO LOS 0 {vdd/2}
RLOIP LOS LOIP 100
RLOIN LOS LOIN 100
RLOQP LOS LOQP 100
RLOQN LOS LOQN 100
VBLP VBLOP 0 {vdd}                              ; the bias block's test-mode levels on the LO gate returns
VBLN VBLON 0 0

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
set wr_singlescale
set wr_vecnames
option klu numdgt=9
ac lin 1 4e6 4e6
* the Q outputs are crossed in the core, so IFQN stands where IFIP does; coign.iq_balance takes the
* gain and phase of the ratio and the image they leave
let ratio = (v(ifqn) - v(ifqp)) / (v(ifip) - v(ifin))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata iq_balance_run.txt ratio_re ratio_im
.endc
.end
