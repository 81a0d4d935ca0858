* summing-node switch to the 0.25 V line
.subckt nswitch a b en vss
* nmos only: at 0.25 V it has 0.83 V of gate drive even at 1.08 V
* short channel for its higher threshold, since it leaks across the sleep window
xn a en b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
.ends
