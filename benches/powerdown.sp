coign-gnss power-down supply current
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
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdig vddd 0 {vdd}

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

* digital pins low through 1 kohm, except LINEAR, which power-down must override
Vlow lows 0 0
Vlinear linears 0 {vdd}
Rlinear linears linear 1k
Ren lows en 1k
Rg3 lows g3 1k
Rg2 lows g2 1k
Rg1 lows g1 1k
Rg0 lows g0 1k
Rtest lows test 1k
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
* A 1 Tohm shunt at every node and more operating-point iterations: with the drawn leaves extracted,
* the operating point at slow_cold failed with either alone, on nodes that only leakage holds there.
* The shunts add about 0.7 nA.
option method=gear reltol=1e-4 klu itl1=500 rshunt=1e12
save i(vlna) i(vsteer) i(vbal) i(vmix) i(vtia) i(vbias) i(vdig)
tran 1n 3u 0 20n
meas tran lna_mean avg i(vlna) from=2u to=3u
meas tran steer_mean avg i(vsteer) from=2u to=3u
meas tran bal_mean avg i(vbal) from=2u to=3u
meas tran mix_mean avg i(vmix) from=2u to=3u
meas tran tia_mean avg i(vtia) from=2u to=3u
meas tran bias_mean avg i(vbias) from=2u to=3u
meas tran dig_mean avg i(vdig) from=2u to=3u
let lna_ua = -lna_mean * 1e6
let steer_ua = -steer_mean * 1e6
let balun_ua = -bal_mean * 1e6
let mixer_ua = -mix_mean * 1e6
let tia_ua = -tia_mean * 1e6
let bias_ua = -bias_mean * 1e6
let logic_ua = -dig_mean * 1e6
let total = lna_ua + steer_ua + balun_ua + mixer_ua + tia_ua + bias_ua + logic_ua
echo "vddlna_ua = $&lna_ua"
echo "vddsteer_ua = $&steer_ua"
echo "vddbal_ua = $&balun_ua"
echo "vddmix_ua = $&mixer_ua"
echo "vddtia_ua = $&tia_ua"
echo "vddbias_ua = $&bias_ua"
echo "vddd_ua = $&logic_ua"
echo "idd_ua = $&total"
.endc
.end
