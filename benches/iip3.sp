coign-gnss two-tone intermodulation at code 0, both LNA modes, on the transistors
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
.include $ROOT/benches/lib/sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param frf=1575.42e6 flo=1571.42e6 tlo={1/flo} tedge=30p
* two tones at IF 2 and 6 MHz, level per tone in dBm available from 50 ohm; in I + jQ the
* products fall at -2 and 10 MHz, and every line is a multiple of 4 MHz, so one 250 ns window
* separates them
.param ptone=-40
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}
* The high-IIP3 window follows with LINEAR high and its tones 10 dB stronger, so that its products stay
* above the transient's floor; make iip3 finds the third-order slope within 3 +/- 0.3 there. A sweep of
* ptone moves both windows' levels. iip3_model.sp drives the model with the same tones and windows.
.param ptone_linear={ptone+10}
.param atone_linear={sqrt(8*50*1e-3*pwr(10, ptone_linear/10))}
.param rf_on=1 lo_on=1 test_on=0
.param ton=500n tlin=900n tend=1.225u
.param ftone1={flo+2e6} ftone2={flo+6e6}

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdig vddd 0 {vdd}

* two tones from 50 ohm at the pin; the SAW passes both and is not counted
Brf1 rfs1 0 v=(time < {tlin} ? {atone} : {atone_linear})*sin(6.283185307179586*{ftone1}*(time-{ton}))*(time > {ton})
Brf2 rfs rfs1 v=(time < {tlin} ? {atone} : {atone_linear})*sin(6.283185307179586*{ftone2}*(time-{ton}))*(time > {ton})
Rrf rfs rfin 50
Vlevel level 0 {ptone}
Vlevel_linear level_linear 0 {ptone_linear}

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

* digital pins through 1 kohm; code 0, LINEAR rising at tlin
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
Vlinear linears 0 pwl(0 0 {tlin} 0 {tlin+100p} {vdd})
Rlinear linears linear 1k
Rtclk tclks tclk 1k

* tester current: 15 uA in the first half of each TCLK period, 5 uA in the second
Iitest 0 itest pulse({5u*test_on} {15u*test_on} 1u 1n 1n {0.5u-1n} 1u)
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
* KLU, because the coupling capacitors of the extracted leaves make the default solver four times slower
option reltol=1e-3 klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xana.rfp) v(xdut.xana.rfn) v(level) v(level_linear)
tran 50p 1.225u
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
let vrf = v(xdut.xana.rfp) - v(xdut.xana.rfn)
wrdata iip3_run.txt vif_i vif_q vrf
let tone = v(level)[0]
let tone_linear = v(level_linear)[0]
echo "tone_dbm = $&tone"
echo "linear_tone_dbm = $&tone_linear"
.endc
.end
