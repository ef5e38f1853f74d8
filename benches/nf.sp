coign-gnss noise figure estimate, LO frozen
.include $ROOT/circuit/lna_core.spice
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun_core.spice
.include $ROOT/circuit/balun.spice
.include $ROOT/circuit/gilbert.spice
.include $ROOT/circuit/tia_amp.spice
.include $ROOT/circuit/tia_feedback.spice
.include $ROOT/circuit/tia.spice
.include $ROOT/circuit/bias.spice

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}

* 50 ohm source at the pin; the SAW is not counted
Vs rsrc 0 dc 0 ac 1
Rs rsrc rfin 50

* active mode at code 15
Vhigh highs 0 {vdd}
Ren highs en 1k
Rlnaon highs lnaon 1k
Rc0 highs c0 1k
Rc1 highs c1 1k
Rc2 highs c2 1k
Rc3 highs c3 1k
Rteston teston 0 1k

* LNALIN low for the low-noise mode, raised for the second pair of runs
Vlin lins 0 0
Rlnalin lins lnalin 1k
Iibias 0 ibias 10u
Ribias ibias 0 100meg
Ritest itest 0 100meg

* LO pins held at their common mode
Vlo locm 0 {vdd/2}
Rloip locm loip 100
Rloin locm loin 100
Rloqp locm loqp 100
Rloqn locm loqn 100

* front end wired as frontend_analog, except the LO gate returns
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
XTIAQ gqp gqn ifqp ifqn vtrimq c0 c1 c2 c3 ib_tiaq vcm en vddtia 0 tia
XBIAS ibias en teston itest ib_lna ib_bal ib_mix ib_mix ib_tiai ib_tiaq vcm vblop_unused vblon_unused
+ gip gin gqp gqn vddbias 0 bias

* frozen LO: the P switches fully on, the N switches off, through the gilbert cell's own 20 kohm returns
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

* commutation resistor per side, switched in for the IF run
* The test current is 0.5 A into one input and out of the other, so the transimpedance is per ampere of
* difference current, the unit of the mixer output current imp - imn.
Rcp gip cmr 1g
Rcn gin cmr 1g
Ccmr cmr 0 1u
Itz gin gip dc 0 ac 0

* IF load: 1 pF per pin, 20 kohm differential
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

.control
set num_threads=1
set filetype=ascii
op
let supply = v(vddlna)
set supply = "$&supply"

* frozen state
let vgs_on = v(xmixi.lop_g) - v(mip)
let vgs_off = v(xmixi.lon_g) - v(min)
echo "frozen_lop_gate_v = $&v(xmixi.lop_g)"
echo "frozen_lon_gate_v = $&v(xmixi.lon_g)"
echo "frozen_on_vgs_v = $&vgs_on"
echo "frozen_off_vgs_v = $&vgs_off"

* gm-node capacitance from the admittance at the gm node, switch outputs at AC ground
alter Racp = 1
alter Racn = 1
alter @vs[acmag] = 0
alter @icg[acmag] = 1
ac lin 1 1571.42e6 1571.42e6
let cg = imag(1/v(xmixi.gmp))/(2*pi*1571.42e6)
let cg_ff = cg * 1e15
let rcomm = 1/(4*1571.42e6*cg)
echo "gm_node_cap_ff = $&cg_ff"
echo "commutation_ohm = $&rcomm"
set commutation = "$&rcomm"
alter @icg[acmag] = 0
alter @vs[acmag] = 1
alter Racp = 1g
alter Racn = 1g

* RF noise up to the mixer output current
noise v(imp, imn) Vs lin 1 1575.42e6 1575.42e6 1
write nf_rf.raw all
setplot const

* RF transfer from the source EMF to the mixer output current
ac lin 1 1575.42e6 1575.42e6
let hrf = mag(v(imp) - v(imn))
echo "hrf_a_per_v = $&hrf"

* IF run with the commutation resistor
alter Rcp = $commutation
alter Rcn = $commutation
alter @vs[acmag] = 0
alter @itz[acmag] = 0.5
ac lin 1 4e6 4e6
let zt = mag(v(ifip) - v(ifin))
echo "zt_4mhz_ohm = $&zt"
alter @vs[acmag] = 1
alter @itz[acmag] = 0
noise v(ifip, ifin) Vs lin 1 4e6 4e6 1
write nf_if.raw all
setplot const

* high-IIP3 mode: the RF runs again; the TIA side and C_G do not depend on the mode
alter Rcp = 1g
alter Rcn = 1g
alter Vlin dc = $supply
noise v(imp, imn) Vs lin 1 1575.42e6 1575.42e6 1
write nf_rf_linear.raw all
setplot const
ac lin 1 1575.42e6 1575.42e6
let hrf = mag(v(imp) - v(imn))
echo "hrf_linear_a_per_v = $&hrf"
.endc
.end
