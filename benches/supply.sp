coign-gnss active supply current per pin, both LNA modes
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

* RF pin at the tester's 50 ohm, LO pins held at their common mode, as the datasheet states the current
Rrf rfin 0 50
Vlo locm 0 {vdd/2}
Rloip locm loip 100
Rloin locm loin 100
Rloqp locm loqp 100
Rloqn locm loqn 100

* bench bias current stays on
Iibias 0 ibias 10u
Ribias ibias 0 100meg

* enable high, code 15, LINEAR rising at 3 us; digital pins through 1 kohm
Vhigh highs 0 {vdd}
Vlow lows 0 0
Vlinear linears 0 pwl(0 0 3u 0 3.001u {vdd})
Rlinear linears linear 1k
Ren highs en 1k
Rg3 highs g3 1k
Rg2 highs g2 1k
Rg1 highs g1 1k
Rg0 highs g0 1k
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
* the power-down bench's solver settings, which hold the operating point at slow_cold
option method=gear reltol=1e-4 klu itl1=500 rshunt=1e12
save i(vlna) i(vsteer) i(vbal) i(vmix) i(vtia) i(vbias) i(vdig)
tran 1n 6u 0 20n
* the last microsecond of each mode, long after the wake-up and the steering step
set tag = ln
set from = 2u
set to = 3u
foreach mode 0 1
  if $mode = 1
    set tag = lin
    set from = 5u
    set to = 6u
  end
  meas tran lna_mean avg i(vlna) from=$from to=$to
  meas tran steer_mean avg i(vsteer) from=$from to=$to
  meas tran bal_mean avg i(vbal) from=$from to=$to
  meas tran mix_mean avg i(vmix) from=$from to=$to
  meas tran tia_mean avg i(vtia) from=$from to=$to
  meas tran bias_mean avg i(vbias) from=$from to=$to
  meas tran dig_mean avg i(vdig) from=$from to=$to
  let lna_ma = -lna_mean * 1e3
  let steer_ma = -steer_mean * 1e3
  let balun_ma = -bal_mean * 1e3
  let mixer_ma = -mix_mean * 1e3
  let tia_ma = -tia_mean * 1e3
  let bias_ma = -bias_mean * 1e3
  let logic_ma = -dig_mean * 1e3
  let total = lna_ma + steer_ma + balun_ma + mixer_ma + tia_ma + bias_ma + logic_ma
  echo "vddlna_{$tag}_ma = $&lna_ma"
  echo "vddsteer_{$tag}_ma = $&steer_ma"
  echo "vddbal_{$tag}_ma = $&balun_ma"
  echo "vddmix_{$tag}_ma = $&mixer_ma"
  echo "vddtia_{$tag}_ma = $&tia_ma"
  echo "vddbias_{$tag}_ma = $&bias_ma"
  echo "vddd_{$tag}_ma = $&logic_ma"
  echo "idd_{$tag}_ma = $&total"
end
.endc
.end
