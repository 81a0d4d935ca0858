* StrongARM comparator with signal and threshold pairs and a NOR SR latch
.subckt comparator inp inn refp refn clk above below vdd vss

* TAIL
* short for its high threshold, since it holds off the whole stack in power-down
xtail tail clk vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u

* INPUT PAIRS
* the left branch carries inp and refn, so it wins when inp - inn > refp - refn
* l=0.8u gives 0.2 V of overdrive at 0.55 V on ss, -40 C; 2.4 um2 each for offset
xinp drainl inp tail vss sg13_lv_nmos w=3u l=0.8u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u
xrefn drainl refn tail vss sg13_lv_nmos w=3u l=0.8u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u
xinn drainr inn tail vss sg13_lv_nmos w=3u l=0.8u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u
xrefp drainr refp tail vss sg13_lv_nmos w=3u l=0.8u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u

* LATCH
* nmos at l=0.2u: a lower threshold for regeneration at 1.08 V, and the area takes
* their offset, which reaches the input at half weight, to 3.4 mV
xlatchnl latchl latchr drainl vss sg13_lv_nmos w=2u l=0.2u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u
xlatchnr latchr latchl drainr vss sg13_lv_nmos w=2u l=0.2u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u
* pmos wide enough to hold the unresolved common mode above the SR latch threshold
xlatchpl latchl latchr vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xlatchpr latchr latchl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u

* RESET
* the pair drains are precharged too, so no decision leaves charge for the next one
xresetl latchl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xresetr latchr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xresetdl drainl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xresetdr drainr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* SR LATCH
* Both latch nodes sit high in reset, which clears both outputs. The pmos switched by
* the latch node is placed next to the output, so its partner keeps the inner node
* charged. That pmos is 1u at l=0.2u: a stronger one lifts the losing output while the
* latch is unresolved, and l=0.2u leaks a quarter of the l=0.13u current at ff, 85 C.
* The partner at vdd is off only while the other output is high, so it sets no leakage
* and is at l=0.13u, which takes a third off the gate load on the other output.
xaboven above latchl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xaboveh above below vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xabovet stackl below vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xabovep above latchl stackl vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xbelown below latchr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xbelowh below above vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xbelowt stackr above vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xbelowp below latchr stackr vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
.ends
