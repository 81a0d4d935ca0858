OTA loop-gain bench stopped at its first time step
==================================================

In the first run of ``signoff run`` on a clean clone, ``ota_ac`` at tt stopped 0.2 ps
into its switched transient with "Timestep too small ... trouble with node vcm", so the
OTA rows had no figure at tt. The slow and fast corners had run. Moving the node
shunts from 1e12 to 1e10 ohm let tt run and stopped slow and fast instead.

Cause: the bench's DC paths for the AC operating point are 1e12 H inductors. In the
transient each one carried the picoamperes that the node shunts draw, and at the first
time step an inductor puts L/dt, about 1e25 ohm, and a matching source into the matrix.
Whether Newton got past that depended on the corner's operating point.

Fix: the inductors are 1 uH in the transient, where the 1e15 ohm series resistors
keep the paths open, and are altered to 1e12 H together with the resistors before the
AC runs. ``signoff sim signoff/dunpac.toml ota_ac`` then ran at tt, slow and fast, and
the slow and fast figures came out the same as with the old paths (70.29 dB, 78.6 deg
at slow; 65.62 dB, 73.9 deg at fast). The circuit did not change.
