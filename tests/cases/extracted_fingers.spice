* pair, extracted by Magic
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.3u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=4u as=3p ps=9u w=2u l=0.3u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X3 a b b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u
+ w=2u l=0.3u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=22p ps=160u w=1.5u l=0.8u pre_layout=0
X4 net_1 net_1 cap_cmim l=8.165u w=8.165u
X5 a b cap_cmim l=8.165u w=8.165u
Cw0 a b 1e-16
Cw1 g g 1e-16
.ends pair
