* LNA and balun power-down current

.include $ROOT/circuit/inductor.spice
.include $ROOT/circuit/lna_core.spice
.include $ROOT/circuit/lna.spice
.include $ROOT/circuit/balun_core.spice
.include $ROOT/circuit/balun.spice

* supplies
VLNA vddlna 0 {vdd}
VSTEER vddsteer 0 {vdd}
VBAL vddbal 0 {vdd}

* enable falls at 20 ns, from logic with a driver resistance
VON on_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
RON on_drive on 1k

* high-IIP3 mode before power-down, LNALIN falling with the enable
VLIN lin_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
RLIN lin_drive lin 1k

* bias block: IB stops at 20 ns and its pull-down switch closes
IBL 0 ibl pwl(0 180u 20n 180u 20.1n 0)
IBB 0 ibb pwl(0 20u 20n 20u 20.1n 0)
VOFF off 0 pwl(0 0 20n 0 20.1n {vdd})
XMPL ibl off 0 0 sg13_lv_nmos w=1u l=0.13u
XMPB ibb off 0 0 sg13_lv_nmos w=1u l=0.13u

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
RGP1 gp1 0 100k
RGP2 gp2 0 100k
RGN1 gn1 0 100k
RGN2 gn2 0 100k

.control
set num_threads=1
option method=gear reltol=1e-4
save i(VLNA) i(VSTEER) i(VBAL)
tran 0.2n 600n

* mean supply current after the bias RCs have settled
* A failed measure leaves the 1 A marker or a zero, and the figure is not printed.
let lna_mean_a = 1
let steer_mean_a = 1
let bal_mean_a = 1
meas tran lna_mean_a avg i(VLNA) from=500n to=600n
meas tran steer_mean_a avg i(VSTEER) from=500n to=600n
meas tran bal_mean_a avg i(VBAL) from=500n to=600n
if lna_mean_a < 0
  let lna_ua = -lna_mean_a*1e6
  echo "lna_pd_ua = $&lna_ua"
else
  echo "lna_pd_ua: measure failed"
end
if steer_mean_a < 0
  let steer_ua = -steer_mean_a*1e6
  echo "steer_pd_ua = $&steer_ua"
else
  echo "steer_pd_ua: measure failed"
end
if bal_mean_a < 0
  let bal_ua = -bal_mean_a*1e6
  echo "balun_pd_ua = $&bal_ua"
else
  echo "balun_pd_ua: measure failed"
end
.endc
.end
