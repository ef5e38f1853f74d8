coign-gnss test mode, all codes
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

.param frf=1575.42e6 flo=1571.42e6 tlo={1/flo} tedge=30p
.param arf=632.5u
.param rf_on=0 lo_on=0 test_on=1
.param tseg=600n tstart=1u ton=700n

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdig vddd 0 {vdd}

* RF pin terminated by the tester's 50 ohm, no RF
Rrf rfin 0 50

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
Vg3 g3s 0 pwl(0 {vdd*(1-test_on)} {tstart+tseg} {vdd*(1-test_on)} {tstart+tseg+100p} 0)
Vg2 g2s 0 pwl(0 {vdd*(1-test_on)} {tstart+2*tseg} {vdd*(1-test_on)} {tstart+2*tseg+100p} 0)
Vg1 g1s 0 pwl(0 {vdd*(1-test_on)} {tstart+2*tseg} {vdd*(1-test_on)} {tstart+2*tseg+100p} 0)
Vg0 g0s 0 pwl(0 {vdd*(1-test_on)} {tstart+2*tseg} {vdd*(1-test_on)} {tstart+2*tseg+100p} 0)
Vtest tests 0 pwl(0 0 100n 0 100.1n {vdd*test_on})
Vtclk tclks 0 pulse(0 {vdd*test_on} 1u 100p 100p {0.5u-100p} 1u)
Ren ens en 1k
Rg3 g3s g3 1k
Rg2 g2s g2 1k
Rg1 g1s g1 1k
Rg0 g0s g0 1k
Rtest tests test 1k

* LINEAR high, which test mode must ignore
Vlinear linears 0 {vdd}
Rlinear linears linear 1k
Rtclk tclks tclk 1k

* tester current: 15 uA in the first half of each TCLK period, 5 uA in the second
Iitest 0 itest pulse({5u*test_on} {15u*test_on} 1u 1n 1n {0.5u-1n} 1u)
Ritest itest 0 100meg

XDUT rfin loip loin loqp loqn ibias en linear g0 g1 g2 g3 test tclk itest
+ ifip ifin ifqp ifqn vddlna vddsteer vddbal vddmix vddtia vddbias vddd 0 frontend

* replicas of the I mixer's switches XMS1 (on) and XMS2 (off)
XREPON xdut.xana.xcore.xmixi.gmp xdut.xana.xcore.xmixi.lop_g xdut.xana.itpi switch_replica
XREPOFF xdut.xana.xcore.xmixi.gmp xdut.xana.xcore.xmixi.lon_g xdut.xana.itni switch_replica

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xana.itpi) v(xdut.xana.itni) v(xdut.xana.xcore.xmixi.gmp)
+ v(xdut.xana.xcore.xmixi.gmn) v(xdut.xana.xcore.xmixi.lop_g) v(xdut.xana.xcore.xmixi.lon_g)
+ v(xdut.xana.xcore.xmixq.gmp) v(xdut.xana.xcore.xmixq.gmn)
tran 1n 17.1u 0 5n
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
wrdata test_run.txt vif_i vif_q v(ifip) v(ifin) v(ifqp) v(ifqn)

* static-LO state of the I mixer in the code-0 period
meas tran gmp_i avg v(xdut.xana.xcore.xmixi.gmp) from=1.2u to=1.4u
meas tran gmn_i avg v(xdut.xana.xcore.xmixi.gmn) from=1.2u to=1.4u
meas tran gmp_q avg v(xdut.xana.xcore.xmixq.gmp) from=1.2u to=1.4u
meas tran gmn_q avg v(xdut.xana.xcore.xmixq.gmn) from=1.2u to=1.4u
meas tran vlop_g avg v(xdut.xana.xcore.xmixi.lop_g) from=1.2u to=1.4u
meas tran vlon_g avg v(xdut.xana.xcore.xmixi.lon_g) from=1.2u to=1.4u
meas tran vout_p avg v(xdut.xana.itpi) from=1.2u to=1.4u
meas tran vout_n avg v(xdut.xana.itni) from=1.2u to=1.4u
echo "gm_drain_ip_v = $&gmp_i"
echo "gm_drain_in_v = $&gmn_i"
echo "gm_drain_qp_v = $&gmp_q"
echo "gm_drain_qn_v = $&gmn_q"
let vgs_on = vlop_g - max(gmp_i, vout_p)
let vgs_off = vlon_g - min(gmp_i, vout_n)
echo "switch_on_vgs_v = $&vgs_on"
echo "switch_off_vgs_v = $&vgs_off"
let ov_on = @n.xrepon.xm.nsg13_lv_nmos[vgs] - @n.xrepon.xm.nsg13_lv_nmos[vth]
let ov_off = @n.xrepoff.xm.nsg13_lv_nmos[vgs] - @n.xrepoff.xm.nsg13_lv_nmos[vth]
echo "switch_on_overdrive_v = $&ov_on"
echo "switch_off_overdrive_v = $&ov_off"
.endc
.end
