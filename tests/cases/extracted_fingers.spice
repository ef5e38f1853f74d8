* four fingers of one pair device, one of them written source first, and a lone switch
.subckt pair D1 D2 G1 G2 S VSS
X0 D1 G1 S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.25u pre_layout=0
X1 S G1 D1 VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.25u pre_layout=0
X2 D2 G2 S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.25u pre_layout=0
X3 D2 G2 S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.25u pre_layout=0
X4 D1 G2 D2 VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X5 D1 D2 VSS rppd w=0.5u l=10u
Cw0 D1 VSS 1.5e-15
Cw1 D1 D2 2.5e-16
.ends pair
