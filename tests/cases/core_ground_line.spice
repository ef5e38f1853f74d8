* a cut-down merged core: each mixer's gm pair (one written source first) and replica on VSS, a
* switch and a bleed device on the same gm nodes, the shared diode, and a TIA device on VSS
.subckt iq_core IB_MIX VSS
X1 xmixi_gmp xmixi_rfp_g VSS VSS sg13_lv_nmos w=20u l=0.25u ng=4
X2 VSS xmixi_rfn_g xmixi_gmn VSS sg13_lv_nmos w=20u l=0.25u ng=4
X3 xmixi_blg IB_MIX VSS VSS sg13_lv_nmos w=1.34u l=0.25u ng=1
X4 xmixq_gmp xmixq_rfp_g VSS VSS sg13_lv_nmos w=20u l=0.25u ng=4
X5 xmixq_gmn xmixq_rfn_g VSS VSS sg13_lv_nmos w=20u l=0.25u ng=4
X6 xmixq_blg IB_MIX VSS VSS sg13_lv_nmos w=1.34u l=0.25u ng=1
X7 xmixi_gmp xmixi_lop_g ITPI VSS sg13_lv_nmos w=10u l=0.2u ng=2
X8 xmixi_gmp xmixi_blg xmixi_vh xmixi_vh sg13_lv_pmos w=30u l=0.5u ng=3
X9 IB_MIX IB_MIX VSS VSS sg13_lv_nmos w=2.68u l=0.25u ng=2
X10 xampi_tail xampi_b VSS VSS sg13_lv_nmos w=4u l=1u
C1 xmixi_gmp VSS 1e-15
.ends iq_core
