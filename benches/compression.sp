coign-gnss one-tone compression against input level at one code in one LNA mode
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
* one tone at LO + 4 MHz, its level stepped once every 350 ns: 100 ns for the bias nodes to settle after
* a step, then one 4 MHz period to fit. The low-noise mode's levels are in dBm available from 50 ohm;
* the high-IIP3 mode's lie 10 dB higher, as its compression does.
.param linear=0 code=0
.param shift={10*linear}
.param p0={-50+shift} p1={-34+shift} p2={-30+shift} p3={-27+shift}
.param p4={-24+shift} p5={-21+shift} p6={-18+shift} p7={-15+shift}
.param ton=500n twin=350n tend=3.3u
.param a0={sqrt(8*50*1e-3*pwr(10, p0/10))} a1={sqrt(8*50*1e-3*pwr(10, p1/10))}
.param a2={sqrt(8*50*1e-3*pwr(10, p2/10))} a3={sqrt(8*50*1e-3*pwr(10, p3/10))}
.param a4={sqrt(8*50*1e-3*pwr(10, p4/10))} a5={sqrt(8*50*1e-3*pwr(10, p5/10))}
.param a6={sqrt(8*50*1e-3*pwr(10, p6/10))} a7={sqrt(8*50*1e-3*pwr(10, p7/10))}
.param vlinear={vdd*linear}
.param v0={vdd*(code - 2*floor(code/2))} v1={vdd*(floor(code/2) - 2*floor(code/4))}
.param v2={vdd*(floor(code/4) - 2*floor(code/8))} v3={vdd*floor(code/8)}

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdig vddd 0 {vdd}

* the tone from 50 ohm at the pin, its amplitude held in each window; the SAW is not counted
Brf rfs 0 v=(time < {ton} ? 0 : time < {ton+twin} ? {a0} : time < {ton+2*twin} ? {a1} : time < {ton+3*twin} ? {a2}
+ : time < {ton+4*twin} ? {a3} : time < {ton+5*twin} ? {a4} : time < {ton+6*twin} ? {a5}
+ : time < {ton+7*twin} ? {a6} : {a7})*sin(6.283185307179586*{frf}*(time-{ton}))
Rrf rfs rfin 50

* quadrature LO, 100 ohm per line; Q lags I by a quarter period; it starts at ton, after the bias has settled
Vloip loips 0 pulse(0 {vdd} {ton} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloin loins 0 pulse({vdd} 0 {ton} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloqp loqps 0 pulse(0 {vdd} {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloqn loqns 0 pulse({vdd} 0 {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rloip loips loip 100
Rloin loins loin 100
Rloqp loqps loqp 100
Rloqn loqns loqn 100

* bench bias current
Iibias 0 ibias 10u
Ribias ibias 0 100meg

* digital pins through 1 kohm: the code, LINEAR for the mode, no test mode
Ven ens 0 {vdd}
Vg3 g3s 0 {v3}
Vg2 g2s 0 {v2}
Vg1 g1s 0 {v1}
Vg0 g0s 0 {v0}
Vtest tests 0 0
Vtclk tclks 0 0
Vlinear linears 0 {vlinear}
Ren ens en 1k
Rg3 g3s g3 1k
Rg2 g2s g2 1k
Rg1 g1s g1 1k
Rg0 g0s g0 1k
Rtest tests test 1k
Rtclk tclks tclk 1k
Rlinear linears linear 1k
Iitest 0 itest 0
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

* the levels, read back by the post script
Vp0 lp0 0 {p0}
Vp1 lp1 0 {p1}
Vp2 lp2 0 {p2}
Vp3 lp3 0 {p3}
Vp4 lp4 0 {p4}
Vp5 lp5 0 {p5}
Vp6 lp6 0 {p6}
Vp7 lp7 0 {p7}

.control
set num_threads=1
* KLU, because the coupling capacitors of the extracted leaves make the default solver four times slower
option reltol=1e-3 klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xana.rfp) v(xdut.xana.rfn) v(rfin) v(lp0) v(lp1) v(lp2) v(lp3) v(lp4) v(lp5) v(lp6) v(lp7)
tran 50p 3.3u
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
let vrf = v(xdut.xana.rfp) - v(xdut.xana.rfn)
wrdata compression_run.txt vif_i vif_q vrf v(rfin)
let level0 = v(lp0)[0]
let level1 = v(lp1)[0]
let level2 = v(lp2)[0]
let level3 = v(lp3)[0]
let level4 = v(lp4)[0]
let level5 = v(lp5)[0]
let level6 = v(lp6)[0]
let level7 = v(lp7)[0]
echo "level0_dbm = $&level0"
echo "level1_dbm = $&level1"
echo "level2_dbm = $&level2"
echo "level3_dbm = $&level3"
echo "level4_dbm = $&level4"
echo "level5_dbm = $&level5"
echo "level6_dbm = $&level6"
echo "level7_dbm = $&level7"
.endc
.end
