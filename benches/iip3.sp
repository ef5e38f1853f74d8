coign-gnss two-tone intermodulation at code 0
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun.spice
.include $ROOT/circuit/gilbert.spice
.include $ROOT/circuit/tia_amp.spice
.include $ROOT/circuit/tia_feedback.spice
.include $ROOT/circuit/tia.spice
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/iq_core.spice
.include $ROOT/circuit/frontend_analog.spice
.include $ROOT/circuit/frontend.spice
.include $ROOT/benches/lib/sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param frf=1575.42e6 flo=1571.42e6 tlo={1/flo} tedge=30p
* two tones at IF 2 and 6 MHz, level per tone in dBm available from 50 ohm; in I + jQ the
* products fall at -2 and 10 MHz, and every line is a multiple of 4 MHz, so one 250 ns window
* separates them
.param ptone=-40
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}
.param rf_on=1 lo_on=1 test_on=0
.param ton=500n

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdig vddd 0 {vdd}

* two tones from 50 ohm at the pin; the SAW passes both and is not counted
Vrf1 rfs1 0 sin(0 {atone} {flo+2e6} {ton})
Vrf2 rfs rfs1 sin(0 {atone} {flo+6e6} {ton})
Rrf rfs rfin 50
Vlevel level 0 {ptone}

* quadrature LO, 100 ohm per line; Q lags I by a quarter period
* The LO starts at ton, after the bias has settled; a static LO has no edges, so no breakpoints.
.param tlos={lo_on*tlo + (1-lo_on)*1}
Vloip loips 0 pulse({vdd/2*(1-lo_on)} {vdd/2*(1+lo_on)} {ton} {tedge} {tedge} {tlos/2-tedge} {tlos})
Vloin loins 0 pulse({vdd/2*(1+lo_on)} {vdd/2*(1-lo_on)} {ton} {tedge} {tedge} {tlos/2-tedge} {tlos})
Vloqp loqps 0 pulse({vdd/2*(1-lo_on)} {vdd/2*(1+lo_on)} {ton+tlos/4} {tedge} {tedge} {tlos/2-tedge} {tlos})
Vloqn loqns 0 pulse({vdd/2*(1+lo_on)} {vdd/2*(1-lo_on)} {ton+tlos/4} {tedge} {tedge} {tlos/2-tedge} {tlos})
Rloip loips loip 100
Rloin loins loin 100
Rloqp loqps loqp 100
Rloqn loqns loqn 100

* bench bias current
Iibias 0 ibias 10u
Ribias ibias 0 100meg

* digital pins through 1 kohm; codes 15, 7, 0 in the RF run
Ven ens 0 {vdd}
Vg3 g3s 0 0
Vg2 g2s 0 0
Vg1 g1s 0 0
Vg0 g0s 0 0
Vtest tests 0 pwl(0 0 100n 0 100.1n {vdd*test_on})
Vtclk tclks 0 pulse(0 {vdd*test_on} 1u 100p 100p {0.5u-100p} 1u)
Ren ens en 1k
Rg3 g3s g3 1k
Rg2 g2s g2 1k
Rg1 g1s g1 1k
Rg0 g0s g0 1k
Rtest tests test 1k
Rtclk tclks tclk 1k

* tester current: 15 uA in the first half of each TCLK period, 5 uA in the second
Iitest 0 itest pulse({5u*test_on} {15u*test_on} 1u 1n 1n {0.5u-1n} 1u)
Ritest itest 0 100meg

XDUT rfin loip loin loqp loqn ibias en g0 g1 g2 g3 test tclk itest
+ ifip ifin ifqp ifqn vddlna vddbal vddmix vddtia vddbias vddd 0 frontend

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
* KLU, because the coupling capacitors of the extracted leaves make the default solver four times slower
option reltol=1e-3 klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(level)
tran 50p 0.9u
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
wrdata iip3_run.txt vif_i vif_q
let tone = v(level)[0]
echo "tone_dbm = $&tone"
.endc
.end
