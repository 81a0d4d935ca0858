* front sample-and-hold input switch
.subckt tgate_sh a b en enb vss
* wide, because its Ron(v) sets the tracking lag that the held sample freezes
* 48u/64u at L = 0.3u; the pmos sits in a well of its own tied to the input side, which
* removes its body effect where it carries the upper half of the range, and gives 192 ohm
* of spread at ss, 1.08 V, -40 C against 331 ohm with the well on vdd
xn a en b vss sg13_lv_nmos w=48u l=0.3u ng=8 as=10.920p ad=9.120p ps=63.64u pd=51.04u
xp a enb b a sg13_lv_pmos w=64u l=0.3u ng=8 as=14.560p ad=12.160p ps=83.64u pd=67.04u
.ends
