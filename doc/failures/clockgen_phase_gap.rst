Clock generator: phase gap and early lead too long
==================================================

The first clock generator put an RC delay (4 kOhm, 50 fF) in each non-overlap path and a
second one (4 kOhm, 100 fF) between the early and the late phase, each driven by a small
inverter. The clockgen_timing bench gave a gap of 1.5 ns at tt and 2.3 ns at the slow
corner, and an early lead of 1.1 to 1.8 ns, against 0.5 to 1.0 ns and 0.3 to 0.5 ns.

Cause: the driving inverter's own resistance was as large as the poly resistor, and the
gate delays in the two paths added to the RC delay, so both grew with the slow corner.

Fix: the non-overlap RC was removed, since the lead path already sits inside the loop, and
the lead RC was cut to 2 kOhm and 33 fF, driven by an inv_4. The bench now gives a gap of
0.50 to 1.28 ns and a lead of 0.39 to 0.97 ns over the three corners. Both still exceed the
plan at the slow corner because the gate delays vary by a factor of 2.3 between the corners.
