Comparator failures
===================

Slow SR latch stage
-------------------
The first cut (input pairs 2u/1u, latch devices 1u at l=0.13u, NOR pmos with the latch
node next to vdd) decided in 0.79 ns at 10 mV on the slow corner, against 0.8 ns. The
latch node crossed half supply after 0.43 ns, and the NOR output needed another 0.36 ns.
At 1.08 V and -40 C the short latch devices have thresholds adding up to 1.04 V, so the
latch regenerates slowly through mid-rail, and the NOR pull-up also had to charge its
inner node. We moved the latch-node pmos next to the output, widened the input pairs to
3u and took the latch nmos to l=0.2u, whose lower threshold regenerates faster. The
decision now takes 0.63 ns.

Latch offset
------------
The first 40-sample run gave 13.2 mV sigma (|mean| + 3 sigma = 41.8 mV). Shifting one
device at a time showed that half of a latch nmos threshold error reaches the input,
and at 1u x 0.13u that device alone had 10.8 mV sigma. The latch nmos became 2u x 0.2u,
which gives 8.6 mV sigma and 27.2 mV for |mean| + 3 sigma.

Losing output lifted while unresolved
-------------------------------------
With the latch nmos at l=0.3u the latch regenerated at a common mode of about 0.47 V at
ss. Both NOR outputs then rose to 0.4 V while the latch was unresolved (50 uV from the
trip point, tt), because the NOR pmos were already on. l=0.2u, 1.5u latch pmos and 1u
NOR pmos keep the losing output under 0.16 V in that case.

Bench: decision time read early
-------------------------------
With a 1 ns maximum time step the decision time at the slow corner read 24 ps early at
10 mV and 50 ps early at 1 mV, against a run at 2 ps. The decision runs now use 20 ps,
which is within 13 ps of the 2 ps result. The trip point did not move with the step.

Bench: clock charge read from a coarse run
------------------------------------------
The clk input charge over the first rising edge read 21.6 fF at tt from a run with a
1 ns maximum step, and 12.0 fF with 20 ps; the supply current moved by 1%. The supply
run now uses 20 ps.

Bench: static current in reset
------------------------------
The reset current read 22 nA at tt 18 ns into the reset phase. It is the tail node
charging through the input pairs, which still decays at that time, not a static path.
The static current is now taken 100 ns into a long hold and a long reset.
