.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2x l=0.3u
.ends pair
