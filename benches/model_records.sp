coign-gnss behavioural model: compression and intermodulation per code in both LNA modes, IF response
.include model_card.spice

.param flo=1571.42e6 tlo={1/flo} tedge=30p

* supplies
Vsup vsup 0 {vdd}

* one tone at the wanted frequency and two for intermodulation, 50 ohm at the pin
Vrf1 rfa 0 dc 0 sin(0 0 1575.42e6)
Vrf2 rfb rfa dc 0 sin(0 0 {flo+2e6})
Vrf3 rfc rfb dc 0 sin(0 0 {flo+6e6})

* IF response: small tones at LO + 0.5 to 20 MHz, all multiples of 0.5 MHz, switched in for their own run
Vif1 rfd rfc dc 0 sin(0 0 {flo+0.5e6})
Vif2 rfe rfd dc 0 sin(0 0 {flo+1e6})
Vif3 rff rfe dc 0 sin(0 0 {flo+2.5e6})
Vif4 rfg rff dc 0 sin(0 0 {flo+5e6})
Vif5 rfh rfg dc 0 sin(0 0 {flo+7.5e6})
Vif6 rfi rfh dc 0 sin(0 0 {flo+10e6})
Vif7 rfj rfi dc 0 sin(0 0 {flo+15e6})
Vif8 rfs rfj dc 0 sin(0 0 {flo+20e6})
Rrf rfs rfin 50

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
Iitest 0 itest 0
Ven en 0 {vdd}
Vlnaon lnaon 0 {vdd}
Vlnalin lnalin 0 0
Vteston teston 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0

NFE rfin loip loin loqp loqn ibias en lnaon lnalin teston itest c0 c1 c2 c3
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
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vsup)
op
let supply = v(vsup)
set supply = "$&supply"

* both LNA modes; the high-IIP3 mode's levels lie 10 dB higher, as its compression does
set tag = ln
foreach mode 0 1
  if $mode = 1
    set tag = lin
  end
  * each tran makes a new plot, so the shift is carried as a variable
  let shift_db = 10*$mode
  set shift = "$&shift_db"
  let linear = $mode*$supply
  alter @vlnalin[dc] = $&linear

  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level0 = ($code - 2*floor($code/2))*$supply
    let level1 = (floor($code/2) - 2*floor($code/4))*$supply
    let level2 = (floor($code/4) - 2*floor($code/8))*$supply
    let level3 = floor($code/8)*$supply
    alter @vc0[dc] = $&level0
    alter @vc1[dc] = $&level1
    alter @vc2[dc] = $&level2
    alter @vc3[dc] = $&level3

    * one tone from -50 to -14 dBm available in the low-noise mode, 100 ns to settle and one IF period
    foreach level -50 -40 -34 -30 -28 -26 -24 -22 -20 -18 -16 -14
      let amplitude = sqrt(8*50*1e-3*10^(($level + $shift)/10))
      alter @vrf1[sin] = [ 0 $&amplitude 1575.42e6 ]
      tran 0.1n 350n 100n
      let vi = v(ifip) - v(ifin)
      let vq = v(ifqp) - v(ifqn)
      linearize vi vq
      wrdata record_tone_{$tag}_{$code}_{$level}.txt vi vq
      echo "tone_run_{$tag}_{$code}_{$level} = 1"
      destroy all
    end
    alter @vrf1[sin] = [ 0 0 1575.42e6 ]

    * two tones of -50 dBm each in the low-noise mode, where the TIA output stays in its cubic range at code 15
    let amplitude = sqrt(8*50*1e-3*10^((-50 + $shift)/10))
    alter @vrf2[sin] = [ 0 $&amplitude 1573.42e6 ]
    alter @vrf3[sin] = [ 0 $&amplitude 1577.42e6 ]
    * The products lie 40 to 70 dB under the tones, below what the default tolerances hold.
    option reltol=1e-6 abstol=1e-15 vntol=1e-9
    tran 0.1n 0.9u 0.6u
    option reltol=1e-3 abstol=1e-12 vntol=1e-6
    let vi = v(ifip) - v(ifin)
    let vq = v(ifqp) - v(ifqn)
    linearize vi vq
    wrdata record_iip3_{$tag}_{$code}.txt vi vq
    echo "iip3_run_{$tag}_{$code} = 1"
    destroy all
    alter @vrf2[sin] = [ 0 0 1573.42e6 ]
    alter @vrf3[sin] = [ 0 0 1577.42e6 ]
  end
end
alter @vlnalin[dc] = 0

* IF response at codes 0, 7 and 15: eight tones of -70 dBm, 300 ns to settle and a 2 us window
let amplitude = sqrt(8*50*1e-3*10^(-70/10))
alter @vif1[sin] = [ 0 $&amplitude 1571.92e6 ]
alter @vif2[sin] = [ 0 $&amplitude 1572.42e6 ]
alter @vif3[sin] = [ 0 $&amplitude 1573.92e6 ]
alter @vif4[sin] = [ 0 $&amplitude 1576.42e6 ]
alter @vif5[sin] = [ 0 $&amplitude 1578.92e6 ]
alter @vif6[sin] = [ 0 $&amplitude 1581.42e6 ]
alter @vif7[sin] = [ 0 $&amplitude 1586.42e6 ]
alter @vif8[sin] = [ 0 $&amplitude 1591.42e6 ]
foreach code 0 7 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  alter @vc3[dc] = $&level3
  tran 0.1n 2.3u 0.3u
  let vi = v(ifip) - v(ifin)
  let vq = v(ifqp) - v(ifqn)
  linearize vi vq
  wrdata record_response_{$code}.txt vi vq
  echo "response_run_{$code} = 1"
end
.endc
.end
