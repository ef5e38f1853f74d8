* Mixer switch replica
* A copy of one switch of the quad, held at the terminal voltages of the switch it follows, so that
* VGS - Vth comes from node voltages; extraction renumbers the product's own devices.
.subckt switch_replica D G S
ED DR 0 D 0 1
EG GR 0 G 0 1
ES SR 0 S 0 1
XM DR GR SR 0 sg13_lv_nmos w=10u l=0.2u ng=2
.ends switch_replica
