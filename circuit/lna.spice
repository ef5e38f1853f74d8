* GPS L1 low-noise amplifier
.subckt lna RFIN OUT LNAON LNALIN IB VDDLNA VDDSTEER VSS

* pad and ESD
XPAD RFIN bondpad ; kit pad cell, its model holds no capacitance
Cw_pad RFIN VSS 80f ; wire load estimate, 80 um pad and its route over substrate
XESDP VDDLNA RFIN VSS diodevdd_2kv ; kit 2 kV diode to supply
XESDN VDDLNA RFIN VSS diodevss_2kv ; kit 2 kV diode to ground

* inductors
XLG LG GATE ind_q10 l=18.1n ; tunes the input loop with the DC block, Cgs + Cex and the drawn core's wiring
XLS SOURCE VSS ind_q10 l=0.8n ; gm Ls / C plus the coil losses give 50 ohm
XLD VDDLNA OUT ind_q10 l=5n ; drain tank, loss resistance near 500 ohm

* drawn core
XCORE RFIN LG GATE SOURCE OUT LNAON LNALIN IB VDDLNA VDDSTEER VSS lna_core

.ends lna
