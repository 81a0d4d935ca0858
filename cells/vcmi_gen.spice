* 0.25 V summing-node line, 5/6 of VREFN
.subckt vcmi_gen vcmi vrefn pdb vss

* DIVIDER
* Six equal 720 ohm units, so the ratio holds at every corner. The output resistance is
* 600 ohm, and the divider draws 69 uA from VREFN.
xrt vrefn vcmi vss rppd w=2u l=5.3u
xrb1 vcmi nb1 vss rppd w=2u l=5.3u
xrb2 nb1 nb2 vss rppd w=2u l=5.3u
xrb3 nb2 nb3 vss rppd w=2u l=5.3u
xrb4 nb3 nb4 vss rppd w=2u l=5.3u
* shortened by the cut switch on-resistance at tt (62 ohm)
xrb5 nb4 ncut vss rppd w=2u l=4.82u
* In power-down vcmi rests at VREFN, 50 mV from its working value.
xcut ncut pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.400p ad=1.900p ps=21.36u pd=10.76u

* DECOUPLING
* 30 pF holds the step of one sampling phase (3.5 pF of summing nodes) under 5 mV
xc1 vcmi vss cap_cmim w=57.7u l=57.7u
xc2 vcmi vss cap_cmim w=57.7u l=57.7u
xc3 vcmi vss cap_cmim w=57.7u l=57.7u
xc4 vcmi vss cap_cmim w=57.7u l=57.7u
xc5 vcmi vss cap_cmim w=57.7u l=57.7u
xc6 vcmi vss cap_cmim w=57.7u l=57.7u
.ends
