coign-gnss block runs for the model's parameters
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun.spice
.include $ROOT/circuit/tia.spice

.param flo=1571.42e6 frf=1575.42e6

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}

* 50 ohm source at the pin, for the small-signal runs; the compression has a deck of its own
Vs rsrc 0 dc 0 ac 1
Rs rsrc rfin 50

* mode and code pins through 1 kohm, active at code 15
Ven ens 0 {vdd}
Vlnaon lnaons 0 {vdd}
Vlnalin lnalins 0 0
Vteston testons 0 0
Vc0 c0s 0 {vdd}
Vc1 c1s 0 {vdd}
Vc2 c2s 0 {vdd}
Vc3 c3s 0 {vdd}
Ren ens en 1k
Rlnaon lnaons lnaon 1k
Rlnalin lnalins lnalin 1k
Rteston testons teston 1k
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Iibias 0 ibias 10u
Iitest 0 itest 0

* LO pins held at their common mode
Vlo locm 0 {vdd/2}
Rloip locm loip 100
Rloin locm loin 100
Rloqp locm loqp 100
Rloqn locm loqn 100

* front end wired as frontend_analog, except the LO gate returns and the I channel's probes
XLNA rfin lnaout lnaon lnalin ib_lna vddlna vddsteer 0 lna
XBAL lnaout rfp rfn ib_bal lnaon vddbal 0 balun
Cw_rfp rfp 0 30f
Cw_rfn rfn 0 30f
* the core's shared gm reference: one diode for both mixers, with its RF-ground MIM
XMREF ib_mix ib_mix 0 0 sg13_lv_nmos w=2.68u l=0.25u ng=2 ; both mixers' 20 uA, two units, sized as in iq_core
XCREF ib_mix 0 cap_cmim w=18u l=18u                    ; 0.5 pF RF ground, as in iq_core
XMIXI rfp rfn loip loin mip min vblop vblon vtrimi ib_mix en vddmix 0 0 gilbert
XTIAI gip gin ifip ifin vtrimi c0 c1 c2 c3 ib_tiai vcm en vddtia 0 tia
XMIXQ rfp rfn loqp loqn gqp gqn vblop vblon vtrimq ib_mix en vddmix 0 0 gilbert
XTIAQ gqp gqn ifqn ifqp vtrimq c0 c1 c2 c3 ib_tiaq vcm en vddtia 0 tia
XBIAS ibias en teston itest ib_lna ib_bal ib_mix ib_mix ib_tiai ib_tiaq vcm vblop_bias vblon_bias
+ gip gin gqp gqn vddbias 0 bias

* frozen LO: the P switches fully on and the N switches off, as the bias block holds them in test mode
Vfrzp vblop 0 {vdd}
Vfrzn vblon 0 0

* join estimates, mixer outputs to the TIA inputs
Cw_gip gip 0 20f
Cw_gin gin 0 20f
Cw_gqp gqp 0 20f
Cw_gqn gqn 0 20f

* AC ground at the switch outputs and a test current into the gm node, for C_G only
Racp mip acgp 1g
Racn min acgn 1g
Cacp acgp 0 1
Cacn acgn 0 1
Icg 0 xmixi.gmp dc 0 ac 0

* mixer output current, I channel
Vamp mip gip 0
Vamn min gin 0
Himp imp 0 Vamp 1
Himn imn 0 Vamn 1

* commutation resistor per side, switched in for the active-mode IF runs
* The test current is 0.5 A into one input and out of the other: 1 A of difference current.
Rcp gip cmr 1g
Rcn gin cmr 1g
Ccmr cmr 0 1u
Itz gin gip dc 0 ac 0

* feedback network alone, inputs and outputs held at the TIA's operating point
XFBM fbp fbn fbop fbon c0 c1 c2 c3 vddtia 0 tia_feedback
Vfbp fbp 0 dc 0.3 ac 0.5
Vfbn fbn 0 dc 0.3 ac 0.5 180
Vfbop fbop 0 dc 0.6
Vfbon fbon 0 dc 0.6

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
* A 1 Tohm shunt at every node gives the operating points a path where the off LNA leaves nodes floating.
option rshunt=1e12
set filetype=ascii
op

* active operating point: supply current per pin and the levels that the pins settle to
let supply = v(vddlna)
set supply = "$&supply"
foreach pin lna steer bal mix tia bias
  let current = -i(v{$pin})
  echo "idd_{$pin}_on = $&current"
end
let ribias = v(ibias)/10u
let vcm_out = (v(ifip) + v(ifin))/2
let vin_cm = (v(gip) + v(gin))/2
echo "ribias = $&ribias"
echo "vcm_out = $&vcm_out"
echo "vin_cm = $&vin_cm"
let vtrim = v(vtrimi)
echo "vtrim = $&vtrim"

* feedback network held where the I channel's TIA sits
alter @vfbp[dc] = $&vin_cm
alter @vfbn[dc] = $&vin_cm
alter @vfbop[dc] = $&vcm_out
alter @vfbon[dc] = $&vcm_out
alter @vfbp[acmag] = 0
alter @vfbn[acmag] = 0

* gm-node capacitance from the admittance at the gm node, switch outputs at AC ground
alter Racp = 1
alter Racn = 1
alter @vs[acmag] = 0
alter @icg[acmag] = 1
ac lin 1 1571.42e6 1571.42e6
let cg = imag(1/v(xmixi.gmp))/(2*pi*1571.42e6)
let rcom = 1/(4*1571.42e6*cg)
echo "rcom = $&rcom"
set commutation = "$&rcom"

* RF path with the switch outputs at AC ground, as the commutating switches leave them at RF:
* pin voltage, balun output and mixer difference current
alter @icg[acmag] = 0
alter @vs[acmag] = 1
ac lin 1 1575.42e6 1575.42e6
let imix = (v(mip) - v(acgp) + v(imp)) - (v(min) - v(acgn) + v(imn))
let gm_rf = mag(imix)/mag(v(rfin))
let hrf = mag(imix)
let a_lb = mag(v(rfp) - v(rfn))/mag(v(rfin))
let gm_mix = mag(imix)/mag(v(rfp) - v(rfn))
let zin = v(rfin)/((1 - v(rfin))/50)
let rin = real(zin)
let xin = imag(zin)
echo "gm_rf = $&gm_rf"
echo "hrf = $&hrf"
echo "a_lb = $&a_lb"
echo "gm_mix = $&gm_mix"
echo "rin = $&rin"
echo "xin = $&xin"
alter Racp = 1g
alter Racn = 1g

* RF transfer to the mixer output current of the noise run, with the switch outputs on the TIA inputs
ac lin 1 1575.42e6 1575.42e6
let hrf_tia = mag(v(imp) - v(imn))
echo "hrf_tia = $&hrf_tia"

* RF noise up to the mixer output current
noise v(imp, imn) Vs lin 1 1575.42e6 1575.42e6 1
write model_rf_noise.raw all
setplot const

* per code: the feedback network's admittance and the TIA with a static LO, in one run because the
* network's copy shares no signal node with the TIAs
alter @vs[acmag] = 0
alter @itz[acmag] = 0.5
alter @vfbp[acmag] = 0.5
alter @vfbn[acmag] = 0.5
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  let level0 = bit0*$supply
  let level1 = bit1*$supply
  let level2 = bit2*$supply
  let level3 = bit3*$supply
  alter @vc0[dc] = $&level0
  alter @vc1[dc] = $&level1
  alter @vc2[dc] = $&level2
  alter @vc3[dc] = $&level3
  * ngspice gives one point for lin 2, so three points and the outer two
  ac lin 3 1e3 4e6
  let yf = -i(vfbp)/0.5
  let rfb = 1/real(yf[0])
  let cfb = imag(yf[2])/(2*pi*4e6)
  echo "rf{$code} = $&rfb"
  echo "cf{$code} = $&cfb"
  set rfb = "$&rfb"
  set cfb = "$&cfb"
  let x = v(gip) - v(gin)
  let vo = v(ifip) - v(ifin)
  let ysh = (1 - (x + vo)*(1/$rfb + j(2*pi*frequency*$cfb)))/x
  let zt_lo = mag(vo[0])
  let zt_if = mag(vo[2])
  let a_lo = mag(vo[0]/x[0])
  let a_if = mag(vo[2]/x[2])
  let phase_if = cph(vo[2]/x[2])
  let g_shunt = real(ysh[0])
  let c_in = imag(ysh[2])/(2*pi*4e6)
  echo "zt_static{$code} = $&zt_lo"
  echo "zt_static_if{$code} = $&zt_if"
  echo "a_lo{$code} = $&a_lo"
  echo "a_if{$code} = $&a_if"
  echo "a_phase_if{$code} = $&phase_if"
  echo "g_shunt{$code} = $&g_shunt"
  echo "c_in{$code} = $&c_in"
end

* IF run at code 15 with the commutation resistor, and its noise
alter @vfbp[acmag] = 0
alter @vfbn[acmag] = 0
alter Rcp = $commutation
alter Rcn = $commutation
ac lin 1 4e6 4e6
let zt_active = mag(v(ifip) - v(ifin))
echo "zt_active15 = $&zt_active"
alter @itz[acmag] = 0
alter @vs[acmag] = 1
noise v(ifip, ifin) Vs lin 1 4e6 4e6 1
write model_if_noise.raw all
setplot const
alter Rcp = 1g
alter Rcn = 1g

* high-IIP3 mode at code 15: supply currents, RF transfer with the switch outputs at AC ground, RF noise
alter @vlnalin[dc] = $supply
op
foreach pin lna steer
  let current = -i(v{$pin})
  echo "idd_{$pin}_lin = $&current"
end
alter Racp = 1
alter Racn = 1
ac lin 1 1575.42e6 1575.42e6
let imix = (v(mip) - v(acgp) + v(imp)) - (v(min) - v(acgn) + v(imn))
let gm_rf = mag(imix)/mag(v(rfin))
let hrf = mag(imix)
let a_lb = mag(v(rfp) - v(rfn))/mag(v(rfin))
let zin = v(rfin)/((1 - v(rfin))/50)
let rin = real(zin)
echo "gm_rf_lin = $&gm_rf"
echo "hrf_lin = $&hrf"
echo "a_lb_lin = $&a_lb"
echo "rin_lin = $&rin"
alter Racp = 1g
alter Racn = 1g
noise v(imp, imn) Vs lin 1 1575.42e6 1575.42e6 1
write model_rf_noise_lin.raw all
setplot const
alter @vlnalin[dc] = 0
alter @vs[acmag] = 0

* output swing at code 15, static LO; KLU from here on, because it breaks .noise
option klu
dc Itz -400u 400u 20u
let vo = v(ifip) - v(ifin)
let vo_top = vecmax(vo)
let vo_bottom = vecmin(vo)
echo "vo_top = $&vo_top"
echo "vo_bottom = $&vo_bottom"

* test mode: tester current at 15 and 5 uA, LNA off
alter @vteston[dc] = $supply
alter @vlnaon[dc] = 0
alter @iitest[dc] = 15u
save all
op
let vo_high = v(ifip) - v(ifin)
let x_high = v(gip) - v(gin)
let vitest = v(itest)
echo "vo_test_high = $&vo_high"
echo "x_test_high = $&x_high"
echo "vitest_high = $&vitest"
foreach pin lna steer bal mix tia bias
  let current = -i(v{$pin})
  echo "idd_{$pin}_test = $&current"
end
alter @iitest[dc] = 5u
op
let vo_low = v(ifip) - v(ifin)
let x_low = v(gip) - v(gin)
echo "vo_test_low = $&vo_low"
echo "x_test_low = $&x_low"

.endc
.end
