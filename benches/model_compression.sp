coign-gnss RF path compression for the model, bias settled at each step, both LNA modes
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun.spice

* vin_cm and vtrim come in the header from the block runs' operating point: the TIA input level and the
* trim gate level that the TIA's common-mode loop sets there
.param frf=1575.42e6 tstep=55n

* supplies, one pin per block
Vlna vddlna 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vbal vddbal 0 {vdd}
Vmix vddmix 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}

* 50 ohm source at the pin. The tone steps every tstep through six amplitudes, the levels of six bench
* nodes, so that each mode can have its own: the first for the reference gain, the next two where the
* cubic term alone bends the gain, the last three through the 1 dB compression of the RF path. A step
* leaves 48 ns for the rectified current to settle in the bias lines before six periods are fitted.
Va0 a0 0 2m
Va1 a1 0 12m
Va2 a2 0 24m
Va3 a3 0 36m
Va4 a4 0 50m
Va5 a5 0 70m
Brf rsrc 0 v=(time < {tstep} ? v(a0) : time < {2*tstep} ? v(a1) : time < {3*tstep} ? v(a2)
+ : time < {4*tstep} ? v(a3) : time < {5*tstep} ? v(a4) : v(a5)) * sin(6.283185307179586*{frf}*time)
Rs rsrc rfin 50

* mode pins through 1 kohm, active
Ven ens 0 {vdd}
Vlnaon lnaons 0 {vdd}
Vlnalin lnalins 0 0
Vteston testons 0 0
Ren ens en 1k
Rlnaon lnaons lnaon 1k
Rlnalin lnalins lnalin 1k
Rteston testons teston 1k
Iibias 0 ibias 10u
Iitest 0 itest 0

* LO pins held at their common mode
Vlo locm 0 {vdd/2}
Rloip locm loip 100
Rloin locm loin 100
Rloqp locm loqp 100
Rloqn locm loqn 100

* RF path and both mixers wired as frontend_analog, each mixer output into an ideal virtual ground
XLNA rfin lnaout lnaon lnalin ib_lna vddlna vddsteer 0 lna
XBAL lnaout rfp rfn ib_bal lnaon vddbal 0 balun
Cw_rfp rfp 0 30f
Cw_rfn rfn 0 30f
* the core's shared gm reference: one diode for both mixers, with its RF-ground MIM
XMREF ib_mix ib_mix 0 0 sg13_lv_nmos w=2.68u l=0.25u ng=2 ; both mixers' 20 uA, two units, sized as in iq_core
XCREF ib_mix 0 cap_cmim w=18u l=18u                    ; 0.5 pF RF ground, as in iq_core
XMIXI rfp rfn loip loin mip min vblop vblon vtrimi ib_mix en vddmix 0 0 gilbert
XMIXQ rfp rfn loqp loqn gqp gqn vblop vblon vtrimq ib_mix en vddmix 0 0 gilbert
XBIAS ibias en teston itest ib_lna ib_bal ib_mix ib_mix ib_tiai ib_tiaq vcm vblop_bias vblon_bias
+ gip gin gqp gqn vddbias 0 bias

* frozen LO: the P switches fully on and the N switches off, as the bias block holds them in test mode
Vfrzp vblop 0 {vdd}
Vfrzn vblon 0 0

* the TIAs' part: inputs held at their level, trim gates at the level that their loop sets, and a
* reference diode for each TIA bias current, as tia_amp's XMB0
Vgip gip 0 {vin_cm}
Vgin gin 0 {vin_cm}
Vgqp gqp 0 {vin_cm}
Vgqn gqn 0 {vin_cm}
Vtrimi vtrimi 0 {vtrim}
Vtrimq vtrimq 0 {vtrim}
XMTI ib_tiai ib_tiai 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ; 20 uA reference as tia_amp's XMB0
XMTQ ib_tiaq ib_tiaq 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ; as XMTI

* mixer output current, I channel
Vamp mip gip 0
Vamn min gin 0
Himp imp 0 Vamp 1
Himn imn 0 Vamn 1

.control
set num_threads=1
* A 1 Tohm shunt at every node gives the operating point a path where an off device leaves a node floating.
option rshunt=1e12 klu
op
let supply = v(vddlna)
set supply = "$&supply"
save v(rfin) v(imp) v(imn)
tran 10p 330n
let imix = v(imp) - v(imn)
wrdata model_compression.txt v(rfin) imix

* The high-IIP3 mode compresses at a pin level about 10 dB higher, so every amplitude is 10 dB stronger, to
* keep the steps about as deep in compression as in the low-noise mode.
alter @vlnalin[dc] = $supply
alter @va0[dc] = 6.3m
alter @va1[dc] = 38m
alter @va2[dc] = 76m
alter @va3[dc] = 114m
alter @va4[dc] = 158m
alter @va5[dc] = 221m
tran 10p 330n
let imix = v(imp) - v(imn)
wrdata model_compression_lin.txt v(rfin) imix
echo "compression_runs = 2"
.endc
.end
