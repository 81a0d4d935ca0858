Transient stopped at the reference pins
=======================================

Whole-converter runs at the slow and fast corners, and one wake run at tt, stopped with
"Timestep too small ... trouble with node vrefp" after 0.7 to 2 us.

Cause: VREFP, VREFN and VCM reached the DAC switches through the host's 20 ohm with only
switch junctions on the pins, a node with a time constant of a few picoseconds. Each DAC
switch that closed dumped a bottom plate onto it, and trapezoidal integration rang on the
node until the step collapsed. Gear integration got past it at 37 % more Newton
iterations.

Fix: 2 pF of cap_cmim on each reference pin in the top level, which also takes the DAC
charge locally instead of through the host's resistance. That moved the failure at the
slow corner from 0.7 us to 1.5 us but did not remove it. Damped trapezoidal integration
(xmu = 0.4) passed that case but stopped at 1.49 us at the fast corner. The
whole-converter benches now run with Gear integration, which costs about a quarter more
Newton iterations than the damped trapezoidal rule.
