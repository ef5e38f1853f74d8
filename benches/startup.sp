coign-gnss start-up from a supply ramp against an enable wake-up
.include $ROOT/circuit/lna_core.spice
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun_core.spice
.include $ROOT/circuit/balun.spice
.include $ROOT/circuit/gilbert.spice
.include $ROOT/circuit/tia_amp.spice
.include $ROOT/circuit/tia_feedback.spice
.include $ROOT/circuit/tia.spice
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/iq_core.spice
.include $ROOT/circuit/frontend_analog.spice
.include $ROOT/circuit/frontend.spice
.include $ROOT/build/routed/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice


* supplies, one pin per block
* every supply ramps from 0 to vdd in 1 us
Vlna vddlna 0 pwl(0 0 1u {vdd})
Vsteer vddsteer 0 pwl(0 0 1u {vdd})
Vbal vddbal 0 pwl(0 0 1u {vdd})
Vmix vddmix 0 pwl(0 0 1u {vdd})
Vtia vddtia 0 pwl(0 0 1u {vdd})
Vbias vddbias 0 pwl(0 0 1u {vdd})
Vdig vddd 0 pwl(0 0 1u {vdd})

* RF pin at the tester's 50 ohm, LO pins held at their common mode
Rrf rfin 0 50
Vlo locm 0 {vdd/2}
Rloip locm loip 100
Rloin locm loin 100
Rloqp locm loqp 100
Rloqn locm loqn 100

* bench bias current stays on
Iibias 0 ibias 10u
Ribias ibias 0 100meg

* enable follows the supply, then drops at 10 us and rises again at 12 us
Vlow lows 0 0
Ven ens 0 pwl(0 0 1u {vdd} 10u {vdd} 10.0001u 0 12u 0 12.0001u {vdd})
Ren ens en 1k
Rg3 lows g3 1k
Rg2 lows g2 1k
Rg1 lows g1 1k
Rg0 lows g0 1k
Rtest lows test 1k
Rlinear lows linear 1k
Rtclk lows tclk 1k
Ritest itest 0 100meg

XDUT rfin loip loin loqp loqn ibias en linear g0 g1 g2 g3 test tclk itest
+ ifip ifin ifqp ifqn vddlna vddsteer vddbal vddmix vddtia vddbias vddd 0 frontend

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save i(vlna) i(vbal) i(vmix) i(vtia) i(vbias) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 1n 22u 0 10n
let lna = -i(vlna)
let balun = -i(vbal)
let mixer = -i(vmix)
let tia = -i(vtia)
let bias = -i(vbias)
let cm_i = (v(ifip) + v(ifin))/2
let cm_q = (v(ifqp) + v(ifqn))/2
wrdata startup_run.txt lna balun mixer tia bias cm_i cm_q
.endc
.end
