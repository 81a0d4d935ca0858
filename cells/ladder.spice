* comparator threshold ladder, 8 x 2 kOhm between VREFP and VREFN
.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdb vdd vss

* SEGMENTS
* 2 kOhm each (w=2u for matching), 31 uA from VREFP to VREFN
xr8 vrefp t7 vss rppd w=2u l=15.21u
xr7 t7 t6 vss rppd w=2u l=15.21u
xr6 t6 t5 vss rppd w=2u l=15.21u
xr5 t5 t4 vss rppd w=2u l=15.21u
xr4 t4 t3 vss rppd w=2u l=15.21u
xr3 t3 t2 vss rppd w=2u l=15.21u
xr2 t2 t1 vss rppd w=2u l=15.21u
* shortened by the cut switch on-resistance at tt (29 ohm)
xr1 t1 nbot vss rppd w=2u l=14.98u

* CUT SWITCH
* At the VREFN end the gate sits 0.3 V below the source in power-down, so it hardly leaks.
* 40u keeps its on-resistance change over corners under 1 mV at the taps.
xcut nbot pdb vrefn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.100p ad=7.600p ps=53.64u pd=43.04u

* TAP DECOUPLING
* 2 pF a tap against comparator kickback. The taps still settle to 1 mV within 200 ns of release.
xc1 t1 vss cap_cmim w=36.5u l=36.5u
xc2 t2 vss cap_cmim w=36.5u l=36.5u
xc3 t3 vss cap_cmim w=36.5u l=36.5u
xc4 t4 vss cap_cmim w=36.5u l=36.5u
xc5 t5 vss cap_cmim w=36.5u l=36.5u
xc6 t6 vss cap_cmim w=36.5u l=36.5u
xc7 t7 vss cap_cmim w=36.5u l=36.5u
.ends
