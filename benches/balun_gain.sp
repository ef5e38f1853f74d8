* LNA and balun gain and noise

.include $ROOT/circuit/inductor.spice
.include $ROOT/circuit/lna_core.spice
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun_core.spice
.include $ROOT/circuit/balun.spice

* supplies and bias currents
VLNA vddlna 0 {vdd}
VSTEER vddsteer 0 {vdd}
VBAL vddbal 0 {vdd}
IBL 0 ibl 180u
IBB 0 ibb 20u

* enables from logic with a driver resistance
VON on_drive 0 {vdd}
RON on_drive on 1k
VLIN lin_drive 0 0
RLIN lin_drive lin 1k

* 50 ohm source, 1 V EMF
VS port 0 dc 0 ac 1
RS port rfin 50

* chip
XLNA rfin out on lin ibl vddlna vddsteer 0 lna
XBAL out outp outn ibb on vddbal 0 balun

* mixer gm gates, I and Q, on each output
XCP1 outp gp1 cap_cmim w=25.7u l=25.7u
XCP2 outp gp2 cap_cmim w=25.7u l=25.7u
XCN1 outn gn1 cap_cmim w=25.7u l=25.7u
XCN2 outn gn2 cap_cmim w=25.7u l=25.7u
CGP1 gp1 0 40f
CGP2 gp2 0 40f
CGN1 gn1 0 40f
CGN2 gn2 0 40f

* Mixer gate bias returns are left out of the noise: they belong to the mixer.
RGP1 gp1 0 100k noisy=0
RGP2 gp2 0 100k noisy=0
RGN1 gn1 0 100k noisy=0
RGN2 gn2 0 100k noisy=0

.control
set num_threads=1
op
let supply = v(vddlna)
set supply = "$&supply"

* low-noise mode, then the high-IIP3 mode
set tag = ln
foreach mode 0 1
  if $mode = 1
    alter VLIN dc = $supply
    set tag = hi
  end
  op
  let lna_idd = -i(VLNA)*1e3
  let steer_idd = -i(VSTEER)*1e3
  let bal_idd = -i(VBAL)*1e3
  echo "lna_idd_{$tag}_ma = $&lna_idd"
  echo "steer_idd_{$tag}_ma = $&steer_idd"
  echo "balun_idd_{$tag}_ma = $&bal_idd"

  * gain referred to the pin voltage
  ac lin 1 1575.42e6 1575.42e6
  let gain = (v(outp)-v(outn))/v(rfin)
  let gain_db = db(gain)
  let gain_deg = cph(gain)*180/pi
  echo "rf_gain_{$tag}_db = $&gain_db"
  echo "rf_phase_{$tag}_deg = $&gain_deg"

  * noise factor, source resistor at 290 K
  noise v(outp,outn) VS lin 1 1575.42e6 1575.42e6 1
  let h2 = (onoise_spectrum/inoise_spectrum)^2
  let source_ckt = onoise_rs^2/h2
  let source_290 = 4*1.380649e-23*290*50
  let factor = 1 + (inoise_spectrum^2 - source_ckt)/source_290
  let nf_db = 10*log10(factor)
  echo "nf_lna_balun_{$tag}_db = $&nf_db"
end
.endc
.end
