* constant-gm bias with start-up, kick and ready flag
.subckt bias vbp vbn ready pd pdb vdd vss

* CORE
* unit devices of the line conventions, K = 4, 46 squares give 10 uA a branch at tt
xmn1 nb nb vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn2 nd2 nb rs vss sg13_lv_nmos w=4u l=1u ng=4 as=1.060p ad=0.760p ps=8.12u pd=5.52u
xr rs vss vss rppd w=1u l=46u
xmp1 nb pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmp2 pg pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
* drain-side cut, so the resistor branch current does not depend on it
xmcut pg pdb nd2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u

* POWER-DOWN CLAMPS
xcpg pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xcnb nb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xcvp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xcvn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u

* START-UP
* xs1 sources about 1 uA, and xs2 (a fifth of a unit) overcomes it near half the final current
xs1 sx pd vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xs2 sx nb vss vss sg13_lv_nmos w=1u l=5u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
* l=0.3u for its lower threshold at the slow corner
xs3 pg sx nb vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xs4 sx pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* VBN LINE
* two units (20 uA at tt), 1 pF against the steps at the end of the kick
xcvbn vbn vss cap_cmim w=25.8u l=25.8u
xdn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u
xfp vbn pg vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u

* VBP LINE
* four units (40 uA at tt), so the line finishes the last 20 % after the kick within about 80 ns
xcvbp vbp vdd cap_cmim w=25.8u l=25.8u
xdp vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.120p ad=1.520p ps=14.12u pd=9.52u
xfn nf nb vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.060p ad=0.760p ps=8.12u pd=5.52u
* stack switch against feed leakage in power-down, wide so the feed keeps its headroom at the slow corner
xfs vbp pdb nf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.720p ad=1.520p ps=17.36u pd=8.76u

* AUXILIARY GATES
* Kick feeds and comparator references hang on kgn and kgp, not on the core.
* The passes open before the clamps act, so the charge these devices release never reaches nb or pg.
xpn1 nb kick kgn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpn2 nb kickb kgn vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpp1 pg kick kgp vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpp2 pg kickb kgp vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xcgn kgn auxoff vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xcgp kgp auxoffb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* KICK ON VBP
* 16 units (160 uA at tt) slew the 8 pF line, and the own diode keeps the kick proportional, so it cannot overshoot
xkdp kdp kdp vdd vdd sg13_lv_pmos w=32u l=1u ng=16 as=6.680p ad=6.080p ps=42.68u pd=38.08u
xkfn kfd kgn vss vss sg13_lv_nmos w=16u l=1u ng=16 as=3.340p ad=3.040p ps=24.68u pd=22.08u
* series switch cuts the feed leakage in power-down
xkfs kdp kick kfd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u
* l=0.3u and wide, since this pass must conduct over the whole vbp swing at the slow corner
xk1n vbp kick kdp vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.720p ad=1.520p ps=17.36u pd=8.76u
xk1p vbp kickb kdp vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.240p ad=3.040p ps=26.12u pd=17.52u

* KICK ON VBN
* four units for the lighter vbn load
xkdn kdn kdn vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.060p ad=0.760p ps=8.12u pd=5.52u
xkfp kdn kgp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.120p ad=1.520p ps=14.12u pd=9.52u
xk3n vbn kick kdn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xk3p vbn kickb kdn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u

* REPLICA COMPARISON ON VBP
* Both comparisons trip at 80 % of the core current, far enough from 100 % for the mismatch of
* single-unit devices. They end the kick, and the settling guard covers the rest.
xrap ca vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xran ca kgn vss vss sg13_lv_nmos w=1.6u l=1u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xrac ca pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* REPLICA COMPARISON ON VBN
xrbn cb1 vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrbs cb pdb cb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrbp cb kgp vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrbc cb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* SETTLING GUARD
* ready follows the end of the kick by RC ln 2, about 140 ns at tt (103 kOhm, 2 pF). An rppd time
* constant tracks the line time constant, since the core holds gm near 1/R at every corner.
xgsw gs kqn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrg gs gd vss rppd w=0.5u l=200u
xgrs gd kqn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xcg gd vss cap_cmim w=36.5u l=36.5u
* weak keeper pulls gd to the rail, so no gate idles at mid-supply
xgk gd gdb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* KICK LATCH AND READY
xican can ca vdd vss sg13g2_inv_1
xok ok can cb vdd vss sg13g2_nor2_1
xlq kq pd kqn vdd vss sg13g2_nor2_1
xlqn kqn ok kq vdd vss sg13g2_nor2_1
xkick kick kq pd vdd vss sg13g2_nor2_1
xkickb kickb kick vdd vss sg13g2_inv_1
xa1 kickd kickb vdd vss sg13g2_inv_1
xa2 auxoff kickd vdd vss sg13g2_inv_1
xa3 auxoffb auxoff vdd vss sg13g2_inv_1
xgdb gdb gd vdd vss sg13g2_inv_1
xrdy ready gdb pd vdd vss sg13g2_nor2_1
.ends
