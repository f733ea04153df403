* top, extracted by Magic
.subckt top vdd vss in out rep
X0 out xs_g in vss sg13_lv_nmos ad=1.2p pd=7u as=1.1p ps=6.6u w=2u l=0.13u pre_layout=0 rfmode=1
X1 rep bias vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0
X2 in xs_g out vss sg13_lv_nmos ad=1.3p pd=7.2u as=1.4p ps=7.4u w=2u l=0.13u pre_layout=0 rfmode=1
X3 vss bias rep vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X4 bias bias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
X5 out xs_g in vss sg13_lv_nmos ad=1.5p pd=8u as=1.6p ps=8.2u w=2u l=0.13u pre_layout=0 rfmode=1
X6 rep bias vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0
X7 vdd bias bias vdd sg13_lv_pmos ad=0.6p pd=3.2u as=0.5p ps=3u w=2u l=1u pre_layout=0
X8 bias bias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
X9 rep bias vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0
X10 bias bias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
X11 bias bias vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
X12 vdd vdd vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0 ps=0 w=2u l=1u pre_layout=0
X13 bias xs_g vss rhigh l=10u w=0.5u
X14 in vss vss rppd l=3.75u w=2u
Cw0 in out 1.5e-15
Cw1 vss xs_g 2e-15
Cw2 net_1_2 out 1e-16
Rfloat0 net_1_2 0 1e15
.ends top
