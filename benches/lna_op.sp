* LNA and balun operating point

.include $ROOT/circuit/inductor.spice
.include $ROOT/circuit/lna_core.spice
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun_core.spice
.include $ROOT/circuit/balun.spice
.include $ROOT/benches/lib/nmos_probe.spice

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

* antenna side, 50 ohm
RS rfin 0 50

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
RGP1 gp1 0 100k noisy=0
RGP2 gp2 0 100k noisy=0
RGN1 gn1 0 100k noisy=0
RGN2 gn2 0 100k noisy=0

* operating-point probes of the LNA's and the balun's main devices
XPM1 xlna.xcore.drain xlna.gate xlna.source nmos_probe w=100u l=0.13u ng=20
XPM2A out xlna.xcore.cas xlna.xcore.drain nmos_probe w=110u l=0.13u ng=22
XPM2B vddsteer xlna.xcore.casb xlna.xcore.drain nmos_probe w=190u l=0.13u ng=38
XPMG xbal.xcore.dg xbal.xcore.gbias xbal.source nmos_probe w=40u l=0.13u ng=8
XPMS xbal.xcore.ds xbal.xcore.gcs 0 nmos_probe w=45u l=0.13u ng=9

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
    set tag = lin
  end
  op

  * supply currents
  let lna_idd = -i(VLNA)*1e3
  let steer_idd = -i(VSTEER)*1e3
  let bal_idd = -i(VBAL)*1e3
  echo "lna_idd_{$tag}_ma = $&lna_idd"
  echo "steer_idd_{$tag}_ma = $&steer_idd"
  set steer_{$tag} = "$&steer_idd"
  echo "balun_idd_{$tag}_ma = $&bal_idd"

  * input device and both cascodes
  let m1_margin = @n.xpm1.xm.nsg13_lv_nmos[vds] - @n.xpm1.xm.nsg13_lv_nmos[vdss]
  let m2a_margin = @n.xpm2a.xm.nsg13_lv_nmos[vds] - @n.xpm2a.xm.nsg13_lv_nmos[vdss]
  let m2b_margin = @n.xpm2b.xm.nsg13_lv_nmos[vds] - @n.xpm2b.xm.nsg13_lv_nmos[vdss]
  let m1_gm = @n.xpm1.xm.nsg13_lv_nmos[gm]*1e3
  let m1_id = @n.xpm1.xm.nsg13_lv_nmos[ids]*1e3
  let m1_gmid = @n.xpm1.xm.nsg13_lv_nmos[gm]/@n.xpm1.xm.nsg13_lv_nmos[ids]
  echo "lna_in_vds_margin_{$tag} = $&m1_margin"
  set margin_{$tag} = "$&m1_margin"
  echo "lna_cas_vds_margin_{$tag} = $&m2a_margin"
  echo "lna_steer_vds_margin_{$tag} = $&m2b_margin"
  echo "lna_in_gm_{$tag}_ms = $&m1_gm"
  echo "lna_in_id_{$tag}_ma = $&m1_id"
  echo "lna_in_gm_id_{$tag} = $&m1_gmid"

  * node voltages
  let v_drain = v(xlna.xcore.drain)
  let v_cas = v(xlna.xcore.cas)
  let v_casb = v(xlna.xcore.casb)
  echo "lna_drain_{$tag}_v = $&v_drain"
  echo "lna_cas_{$tag}_v = $&v_cas"
  echo "lna_steer_gate_{$tag}_v = $&v_casb"
end

* worse mode
let margin = min($margin_ln, $margin_lin)
echo "lna_in_vds_margin = $&margin"

* steered current with LINEAR high and low, the tester's view of the mode
let steer_on = $steer_lin
let steer_off = $steer_ln*1e3
echo "steer_on_ma = $&steer_on"
echo "steer_off_ua = $&steer_off"

* balun devices
let cg_margin = @n.xpmg.xm.nsg13_lv_nmos[vds] - @n.xpmg.xm.nsg13_lv_nmos[vdss]
let cs_margin = @n.xpms.xm.nsg13_lv_nmos[vds] - @n.xpms.xm.nsg13_lv_nmos[vdss]
let cg_gm = @n.xpmg.xm.nsg13_lv_nmos[gm]*1e3
let cs_gm = @n.xpms.xm.nsg13_lv_nmos[gm]*1e3
echo "balun_cg_vds_margin = $&cg_margin"
echo "balun_cs_vds_margin = $&cs_margin"
echo "balun_cg_gm_ms = $&cg_gm"
echo "balun_cs_gm_ms = $&cs_gm"
let v_gate = v(xlna.gate)
let v_out = v(out)
let v_outp = v(outp)
let v_outn = v(outn)
echo "lna_gate_v = $&v_gate"
echo "lna_out_v = $&v_out"
echo "balun_outp_v = $&v_outp"
echo "balun_outn_v = $&v_outn"

* LNA current, VDDLNA and VDDSTEER together, with both pins swept from 1.08 to 1.32 V in each mode:
* the change over the range, relative to the current at 1.2 V; the balun's supply stays at the corner's.
* Each op makes a new plot, so the currents are carried over as variables.
set tag = ln
foreach mode 0 1
  if $mode = 1
    set tag = lin
  end
  let level = $mode*$supply
  alter VLIN dc = $&level
  alter VLNA dc = 1.08
  alter VSTEER dc = 1.08
  op
  let i_low = (-i(VLNA) - i(VSTEER))*1e3
  set i_low = "$&i_low"
  alter VLNA dc = 1.2
  alter VSTEER dc = 1.2
  op
  let i_mid = (-i(VLNA) - i(VSTEER))*1e3
  set i_mid = "$&i_mid"
  alter VLNA dc = 1.32
  alter VSTEER dc = 1.32
  op
  let i_high = (-i(VLNA) - i(VSTEER))*1e3
  let i_low = $i_low
  let i_mid = $i_mid
  let change = (i_high - i_low)/i_mid*100
  echo "lna_idd_1v08_{$tag}_ma = $&i_low"
  echo "lna_idd_1v32_{$tag}_ma = $&i_high"
  echo "lna_supply_change_{$tag}_pct = $&change"
  set change_{$tag} = "$&change"
end

* the mode whose current moves more
let change_ln = $change_ln
let change_lin = $change_lin
let change = change_ln
if abs(change_lin) > abs(change_ln)
  let change = change_lin
end
echo "lna_supply_change_pct = $&change"
.endc
.end
