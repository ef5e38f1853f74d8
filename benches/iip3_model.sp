coign-gnss two-tone intermodulation of the model at code 0, both LNA modes, as the iip3 bench drives the transistors
.include model_card.spice

.param flo=1571.42e6 tlo={1/flo} tedge=30p
* the iip3 bench's tones, windows and LINEAR step; the bench writes the same levels into both decks
.param ptone=-40
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}
.param ptone_linear={ptone+10}
.param atone_linear={sqrt(8*50*1e-3*pwr(10, ptone_linear/10))}
.param ton=500n tlin=900n tend=1.225u
.param ftone1={flo+2e6} ftone2={flo+6e6}

* supply
Vsup vsup 0 {vdd}

* two tones from 50 ohm at the pin
Brf1 rfs1 0 v=(time < {tlin} ? {atone} : {atone_linear})*sin(6.283185307179586*{ftone1}*(time-{ton}))*(time > {ton})
Brf2 rfs rfs1 v=(time < {tlin} ? {atone} : {atone_linear})*sin(6.283185307179586*{ftone2}*(time-{ton}))*(time > {ton})
Rrf rfs rfin 50

* quadrature LO from ton, 100 ohm per line; Q lags I by a quarter period
Vloip loips 0 pulse(0 {vdd} {ton} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloin loins 0 pulse({vdd} 0 {ton} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloqp loqps 0 pulse(0 {vdd} {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloqn loqns 0 pulse({vdd} 0 {ton+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rloip loips loip 100
Rloin loins loin 100
Rloqp loqps loqp 100
Rloqn loqns loqn 100

* bias, mode and code pins; code 0, LINEAR rising at tlin
Iibias 0 ibias 10u
Iitest 0 itest 0
Vteston teston 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vlinear linear 0 pwl(0 0 {tlin} 0 {tlin+100p} {vdd})

NMODEL rfin loip loin loqp loqn ibias vsup vsup linear teston itest c0 c1 c2 c3
+ ifip ifin ifqp ifqn vsup vsup vsup vsup vsup vsup 0 frontend_model

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
* The products lie 40 to 70 dB under the tones, below what the default tolerances hold.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 50p 1.225u
let model_i = v(ifip) - v(ifin)
let model_q = v(ifqp) - v(ifqn)
wrdata iip3_model.txt model_i model_q
echo "model_run = 1"
.endc
.end
