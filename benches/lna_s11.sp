LNA input match alone, drawn core in its inductor level

.include $ROOT/circuit/lna_core.spice
.include $ROOT/circuit/lna.spice

* supplies and the replica's design current
VLNA vddlna 0 {vdd}
VSTEER vddsteer 0 {vdd}
IBL 0 ibl 180u

* enables from logic with a driver resistance
VON on_drive 0 {vdd}
RON on_drive on 1k
VLIN lin_drive 0 0
RLIN lin_drive lin 1k

* 50 ohm port, 1 V EMF
VS port 0 dc 0 ac 1
RS port rfin 50

XLNA rfin out on lin ibl vddlna vddsteer 0 lna

* balun input seen from the tank: its coupling MIM into the CG source, about 1/(gm + gmb)
XCLOAD out load cap_cmim w=26u l=26u
RLOAD load 0 115

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfin) i(VS) v(vddlna)
op
let supply = v(vddlna)
set supply = "$&supply"

* impedance at the pin over the band, low-noise mode
ac lin 21 1555.42e6 1595.42e6
let zin = v(rfin)/(-i(VS))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata sparam_zin.dat zin_re zin_im

* high-IIP3 mode
alter VLIN dc = $supply
ac lin 21 1555.42e6 1595.42e6
let zin = v(rfin)/(-i(VS))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata sparam_zin_linear.dat zin_re zin_im
.endc
.end
