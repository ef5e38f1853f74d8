coign-gnss behavioural model: gain per code, test-mode response and noise
.include model_card.spice

.param flo=1571.42e6 tlo={1/flo} tedge=30p
.param arf=632.5u

* supplies
Vsup vsup 0 {vdd}

* one tone at the wanted frequency, 50 ohm at the pin; the source resistor is noiseless, so that .noise
* gives the model's own noise. The model's intermodulation runs in the iip3 bench and the records, with
* the compression that only they fit.
Vrf1 rfs 0 dc 0 ac 1 sin(0 {arf} 1575.42e6)
Rrf rfs rfin 50 noisy=0

* quadrature LO, 100 ohm per line, Q lagging I by a quarter period
Vloip loips 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloin loins 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloqp loqps 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vloqn loqns 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rloip loips loip 100
Rloin loins loin 100
Rloqp loqps loqp 100
Rloqn loqns loqn 100

* bias, mode and code pins
Iibias 0 ibias 10u
Iitest 0 itest dc 0 ac 0
Ven en 0 {vdd}
Vlnaon lnaon 0 {vdd}
Vlnalin lnalin 0 0
Vteston teston 0 0
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}

NFE rfin loip loin loqp loqn ibias en lnaon lnalin teston itest c0 c1 c2 c3
+ ifip ifin ifqp ifqn vsup vsup vsup vsup vsup vsup 0 frontend_model

* IF load: 1 pF per pin, 20 kohm differential, noiseless
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k noisy=0
Rifq ifqp ifqn 20k noisy=0

.control
set num_threads=1
set filetype=ascii
op
let supply = v(vsup)
set supply = "$&supply"

* RF conversion gain per code: 100 ns to settle, then one IF period
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  alter @vc3[dc] = $&level3
  tran 0.1n 350n 100n
  let vi = v(ifip) - v(ifin)
  let vq = v(ifqp) - v(ifqn)
  linearize vi vq
  wrdata model_gain{$code}.txt vi vq
  echo "gain_run{$code} = 1"
end

* noise per code in active mode, LO static
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  alter @vc3[dc] = $&level3
  noise v(ifip, ifin) Vrf1 lin 1 4e6 4e6 1
  let density = onoise_spectrum
  echo "output_noise{$code} = $&density"
  setplot const
end

* high-IIP3 mode: gain and noise per code
alter @vlnalin[dc] = $supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  alter @vc3[dc] = $&level3
  tran 0.1n 350n 100n
  let vi = v(ifip) - v(ifin)
  let vq = v(ifqp) - v(ifqn)
  linearize vi vq
  wrdata model_gain_lin{$code}.txt vi vq
  echo "gain_lin_run{$code} = 1"
  noise v(ifip, ifin) Vrf1 lin 1 4e6 4e6 1
  let density = onoise_spectrum
  echo "output_noise_lin{$code} = $&density"
  setplot const
end
alter @vlnalin[dc] = 0

* test mode: transimpedance and IF response per code from the tester current
alter @vlnaon[dc] = 0
alter @vteston[dc] = $supply
alter @iitest[dc] = 10u
alter @iitest[acmag] = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  alter @vc3[dc] = $&level3
  ac dec 50 1e4 1e8
  let zt = mag(v(ifip) - v(ifin))
  let zt_low = zt[0]
  let corner = zt_low/sqrt(2)
  meas ac pole when zt=corner fall=1
  echo "zt_test{$code} = $&zt_low"
  echo "pole{$code} = $&pole"
end
.endc
.end
