Stage residue remembered the previous sample
============================================

The first converter ramp at tt gave one reversal (codes 159, 160, 159 at the +Vr/4
transition) and a missing code at -Vr/4. A sweep of the first stage showed residue errors
of up to 5.7 mV that depended on the previous input, not on the present one: +0.13 V gave
-2.64 mV of error after itself, +2.18 mV after -0.13 V and +5.44 mV after +0.45 V, about
1.2 % of the change in residue.

Cause: in the idle phase the OTA output is tied to VCM, and the step from the last
residue to VCM couples through the 265 fF Miller capacitors into the first-stage outputs.
Those nodes sit at about 100 kOhm, so they were still off balance, with the sign of the
previous residue, when the next sample was taken. The input pair's gate-drain capacitance
carried the difference into the sampled charge.

Fix: an NMOS shorts the two first-stage outputs while the output is tied (same control
line). At 2u/0.13u it left 1.97 mV of memory at the slow corner, where its gate drive is
small, so it is 3u/0.5u, whose threshold is lower. stage_settle now measures the memory
(+0.12 V after +0.49 V against after -0.49 V): 0.007 mV at tt, 0.135 mV at slow and
0.019 mV at fast, and the convert ramp gives no reversal at tt, slow or fast (schematic,
in the CI run of 2026-12-23 on a clean clone).
