* MDAC transmission gate: input, flip and reference switches
.subckt tgate a b en enb vdd vss
* L = 0.3u has the lowest nmos+pmos threshold sum at ss, 1.08 V, -40 C
* widths set Ron <= 2k over 0.30..0.80 V there (peak near 0.6 V)
xn a en b vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.080p ad=2.280p ps=25.36u pd=12.76u
xp a enb b vdd sg13_lv_pmos w=18u l=0.3u ng=2 as=6.120p ad=3.420p ps=37.36u pd=18.76u
.ends
