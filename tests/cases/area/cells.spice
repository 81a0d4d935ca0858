* two-device cell and a parent holding it twice
.subckt pair a b vdd vss
xn a b vss vss sg13_lv_nmos w=2u l=0.38u ng=1
xc a vss cap_cmim w=10u l=5u
.ends
.subckt parent a b vdd vss
x1 a b vdd vss pair
x2 a b vdd vss pair
xi a b vdd vss sg13g2_inv_1
xr a b vss rppd w=0.5u
+ l=20u
.ends
