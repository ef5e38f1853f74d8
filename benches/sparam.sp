* LNA input impedance for S11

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

* 50 ohm port, 1 V EMF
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
RGP1 gp1 0 100k
RGP2 gp2 0 100k
RGN1 gn1 0 100k
RGN2 gn2 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfin) i(VS) v(vddlna)
op
let supply = v(vddlna)
set supply = "$&supply"

* impedance at the pin over the band, 2 MHz steps, low-noise mode
ac lin 21 1555.42e6 1595.42e6
let zin = v(rfin)/(-i(VS))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata sparam_zin.dat zin_re zin_im

* again in the high-IIP3 mode
alter VLIN dc = $supply
ac lin 21 1555.42e6 1595.42e6
let zin = v(rfin)/(-i(VS))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata sparam_zin_linear.dat zin_re zin_im
.endc
.end
