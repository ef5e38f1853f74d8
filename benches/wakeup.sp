coign-gnss wake-up from enable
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
.include $ROOT/benches/lib/switch_replica.spice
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

* enable rises at 1 us; other digital pins low through 1 kohm
Vlow lows 0 0
Ven ens 0 pwl(0 0 1u 0 1.0001u {vdd})
Ren ens en 1k
Rg3 lows g3 1k
Rg2 lows g2 1k
Rg1 lows g1 1k
Rg0 lows g0 1k
Rtest lows test 1k

* LINEAR low for the first run, high for the second
Vlinear linears 0 0
Rlinear linears linear 1k
Rtclk lows tclk 1k
Ritest itest 0 100meg

XDUT rfin loip loin loqp loqn ibias en linear g0 g1 g2 g3 test tclk itest
+ ifip ifin ifqp ifqn vddlna vddsteer vddbal vddmix vddtia vddbias vddd 0 frontend

* replicas of the I mixer's four switches
XREP1 xdut.xana.xcore.xmixi.gmp xdut.xana.xcore.xmixi.lop_g xdut.xana.itpi switch_replica
XREP2 xdut.xana.xcore.xmixi.gmp xdut.xana.xcore.xmixi.lon_g xdut.xana.itni switch_replica
XREP3 xdut.xana.xcore.xmixi.gmn xdut.xana.xcore.xmixi.lon_g xdut.xana.itpi switch_replica
XREP4 xdut.xana.xcore.xmixi.gmn xdut.xana.xcore.xmixi.lop_g xdut.xana.itni switch_replica

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
* More operating-point iterations: at slow_cold the power-down state with LINEAR low needs over 100.
* A 1 Tohm shunt at every node: with the extracted bias and LNA the power-down state at slow_cold
* has nodes held only by leakage, and the operating point failed without it.
option method=gear reltol=1e-4 klu itl1=500 rshunt=1e12
save i(vlna) i(vsteer) i(vbal) i(vmix) i(vtia) i(vbias) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vddlna)

* low-noise mode
tran 1n 11u 0 10n
let lna = -i(vlna)
let balun = -i(vbal)
let mixer = -i(vmix)
let tia = -i(vtia)
let bias = -i(vbias)
let cm_i = (v(ifip) + v(ifin))/2
let cm_q = (v(ifqp) + v(ifqn))/2
wrdata wakeup_run.txt lna balun mixer tia bias cm_i cm_q

* switch overdrive with the LO static at its common mode, at the end of the run
let ov1 = @n.xrep1.xm.nsg13_lv_nmos[vgs] - @n.xrep1.xm.nsg13_lv_nmos[vth]
let ov2 = @n.xrep2.xm.nsg13_lv_nmos[vgs] - @n.xrep2.xm.nsg13_lv_nmos[vth]
let ov3 = @n.xrep3.xm.nsg13_lv_nmos[vgs] - @n.xrep3.xm.nsg13_lv_nmos[vth]
let ov4 = @n.xrep4.xm.nsg13_lv_nmos[vgs] - @n.xrep4.xm.nsg13_lv_nmos[vth]
let overdrive = min(min(ov1, ov2), min(ov3, ov4))
echo "switch1_overdrive_v = $&ov1"
echo "switch2_overdrive_v = $&ov2"
echo "switch3_overdrive_v = $&ov3"
echo "switch4_overdrive_v = $&ov4"
echo "switch_overdrive_v = $&overdrive"

* high-IIP3 mode, with the steered current
let supply = v(vddlna)[0]
set supply = "$&supply"
alter Vlinear dc = $supply
tran 1n 11u 0 10n
let lna = -i(vlna)
let steer = -i(vsteer)
let balun = -i(vbal)
let mixer = -i(vmix)
let tia = -i(vtia)
let bias = -i(vbias)
let cm_i = (v(ifip) + v(ifin))/2
let cm_q = (v(ifqp) + v(ifqn))/2
wrdata wakeup_linear_run.txt lna steer balun mixer tia bias cm_i cm_q
.endc
.end
