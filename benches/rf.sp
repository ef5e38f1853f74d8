coign-gnss whole chain, RF conversion gain and test-mode tracking
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun.spice
.include $ROOT/circuit/tia.spice
.include $ROOT/circuit/iq_core.spice
.include $ROOT/circuit/frontend_analog.spice
.include $ROOT/circuit/frontend.spice
.include $ROOT/benches/lib/saw.spice
.include $ROOT/benches/lib/sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* model card of this corner, written by the bench from its block runs
.include model_card.spice

.param frf=1575.42e6 flo=1571.42e6 tlo={1/flo} tedge=30p
.param arf=632.5u
* one LO lead, then a fit window per code and a settling time after each change;
* the high-IIP3 window follows code 15 at the same code
.param ton=500n tlead=100n tsettle=75n twin=250n
.param tlin={ton+tlead+twin} t7={tlin+tsettle+twin} t0={t7+tsettle+twin} tend={t0+tsettle+twin}
.param nlo={floor((tend-ton)/tlo)+2} toff={ton+nlo*tlo}
.param ttest=1.95u tclk0=3.2u

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdig vddd 0 {vdd}

* antenna: -60 dBm available from 50 ohm, through the SAW, from ton to toff
Brf rfs 0 v={arf}*sin(6.283185307179586*{frf}*(time-{ton}))*(time>{ton})*(time<{toff})
Rrf rfs rfa 50
XSAW rfa rfin saw

* quadrature LO, 100 ohm per line, Q lagging I by a quarter period; nlo periods from ton, then static
Vloip loips 0 pulse(0 {vdd} {ton} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
Vloin loins 0 pulse({vdd} 0 {ton} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
Vloqp loqps 0 pulse(0 {vdd} {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
Vloqn loqns 0 pulse({vdd} 0 {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo} {nlo})
Rloip loips loip 100
Rloin loins loin 100
Rloqp loqps loqp 100
Rloqn loqns loqn 100

* bench bias current
Iibias 0 ibias 10u
Ribias ibias 0 100meg

* digital pins through 1 kohm: codes 15, 15 in the high-IIP3 mode, 7 and 0 with RF, then test mode from ttest
Ven ens 0 {vdd}
Vg3 g3s 0 pwl(0 {vdd} {t7} {vdd} {t7+100p} 0)
Vg2 g2s 0 pwl(0 {vdd} {t0} {vdd} {t0+100p} 0)
Vg1 g1s 0 pwl(0 {vdd} {t0} {vdd} {t0+100p} 0)
Vg0 g0s 0 pwl(0 {vdd} {t0} {vdd} {t0+100p} 0)
Vtest tests 0 pwl(0 0 {ttest} 0 {ttest+100p} {vdd})
Vlinear linears 0 pwl(0 0 {tlin} 0 {tlin+100p} {vdd} {t7} {vdd} {t7+100p} 0)
Vtclk tclks 0 pulse(0 {vdd} {tclk0} 100p 100p {0.5u-100p} 1u)
Ren ens en 1k
Rg3 g3s g3 1k
Rg2 g2s g2 1k
Rg1 g1s g1 1k
Rg0 g0s g0 1k
Rtest tests test 1k
Rlinear linears linear 1k
Rtclk tclks tclk 1k

* tester current: 15 uA in the first half of each TCLK period, 5 uA in the second
Iitest 0 itest pulse(5u 15u {tclk0} 1n 1n {0.5u-1n} 1u)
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

* Verilog-A model beside the transistors, in active mode throughout. It has its own RF source, SAW, bias
* current, supply and IF load, and shares the LO, enable, LINEAR and gain pins, which it does not load.
Brfm rfsm 0 v={arf}*sin(6.283185307179586*{frf}*(time-{ton}))*(time>{ton})*(time<{toff})
Rrfm rfsm rfam 50
XSAWM rfam rfinm saw
Iibiasm 0 ibiasm 10u
Vmsup vmsup 0 {vdd}
Vmlnaon mlnaon 0 {vdd}
Vmteston mteston 0 0
NMODEL rfinm loip loin loqp loqn ibiasm en mlnaon linear mteston mitest g0 g1 g2 g3
+ mifip mifin mifqp mifqn vmsup vmsup vmsup vmsup vmsup vmsup 0 frontend_model
Cmifip mifip 0 1p
Cmifin mifin 0 1p
Cmifqp mifqp 0 1p
Cmifqn mifqn 0 1p
Rmifi mifip mifin 20k
Rmifq mifqp mifqn 20k

.control
set num_threads=1
* KLU, because the coupling capacitors of the extracted leaves make the default solver four times slower
option reltol=1e-3 klu
save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vlna) i(vsteer) i(vbal) i(vmix) i(vtia) i(vbias) i(vdig)
save v(rfinm) v(mifip) v(mifin) v(mifqp) v(mifqn)

* codes 15, 15 in the high-IIP3 mode, 7 and 0 with RF, then test mode through every code
tran 5n 19.2u
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
let idd = -(i(vlna) + i(vsteer) + i(vbal) + i(vmix) + i(vtia) + i(vbias) + i(vdig))
wrdata rf_run.txt v(rfin) vif_i vif_q idd
let model_i = v(mifip) - v(mifin)
let model_q = v(mifqp) - v(mifqn)
wrdata rf_model.txt v(rfinm) model_i model_q
meas tran idd_avg avg idd from=0.6u to=0.85u
let idd_ma = idd_avg * 1e3
echo "idd_ma = $&idd_ma"
meas tran idd_linear_avg avg idd from=0.925u to=1.175u
let idd_linear_ma = idd_linear_avg * 1e3
echo "idd_linear_ma = $&idd_linear_ma"
.endc
.end
