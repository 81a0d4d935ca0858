Spurious sample at the end of the wake window
=============================================

The first wake run gave a first code of 132 against a settled 192, 20 ns before the
second code, which was good.

Cause: the window register is clocked by the gated clock, so the wake line fell just
after the clock edge, before the early phase 1 rose. The summing-node line (early phase
OR wake) dropped for about 0.4 ns, the sample-and-hold's summing nodes opened, and the
correction read it as a sampling instant.

Fix: the window end passes through a latch that is transparent while the late phase 1 is
high, so the wake line falls while both phase-1 lines are already high and no line
glitches. The first code after the window is now good at tt, slow and fast (wake and
wake_third, schematic, in the CI run of 2026-12-23 on a clean clone).
