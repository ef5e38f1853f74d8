* NMOS operating-point probe
* A copy of one product device, held at that device's terminal voltages, so that its VDS - Vdsat,
* gm and current come from node voltages; extraction renumbers the product's own devices.
.subckt nmos_probe D G S w=1u l=0.13u ng=1
ED DR 0 D 0 1
EG GR 0 G 0 1
ES SR 0 S 0 1
XM DR GR SR 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends nmos_probe
