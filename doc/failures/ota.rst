OTA design failures
===================

Second-stage current followed the corner
----------------------------------------
In the first cut the first-stage loads were 8u/2u and the second-stage drivers 22u/0.3u, with
the drivers' gate at the loads' gate voltage. The two lengths shift their thresholds differently,
so the second stage drew 104, 188 and 257 uA at slow, tt and fast. The cascode bias came from a
fixed 10 uA, so at fast the drivers sat in triode and the DC gain in ota_ac fell to 57.2 dB.
The loads are now 8u/0.3u at the drivers' current density and are cascoded from the same bias,
so the second stage carries a fixed multiple of the tail current (275 uA a side) at every
corner. The gain at fast rose
to 66.8 dB.

Unity-gain frequency under 250 MHz
----------------------------------
With 350 fF Miller capacitors and an 800 Ohm nulling resistor, ota_ac gave 232 MHz at tt and
220 MHz at fast, with 72 to 79 deg of margin. The capacitors went to 265 fF and the resistors
to about 1.6 kOhm, which moves the zero into the left half-plane. The margin at fast stayed
above 70 deg.

Positive feedback in the bench
------------------------------
The first ota_ac deck tied sump, which carries Cf of outp, to the OTA's positive input. The
outputs railed in the first amplify phase. Cf of each output must return to the inverting
input, so sump drives inn and sumn drives inp.

Resistive DC paths moved with leakage
-------------------------------------
Resistors of 1e12 Ohm gave the summing nodes and the CMFB control node their AC operating
point. The open switches on those nodes leak far more than 1e-12 S, so the operating point put
ctrl at 0.75 V and the outputs at 18 mV. Inductors of 1e12 H, shorted to DC and open above a
few hertz, replaced them.

Second common-mode solution
---------------------------
Tying each summing node to its output through a 0.30 V shift closed the differential loop at
DC, but at slow the operating point settled with both outputs at vdd and the input pair off,
a state the shift itself held. Each summing node now follows vcmi plus half the differential
output, which has no common-mode path.

Transient operating point used the DC values
--------------------------------------------
ngspice computes the transient operating point from a source's dc value when one is given,
then starts the waveform from its time-zero value. The clocks of ota_ac therefore start in the
amplify phase, which is also their dc level, so both agree.

Measure results counted as figures
----------------------------------
Every measure prints "name = value", which signoff reads as a figure. Helper measures are sent
to /dev/null, so each deck prints only its own figures. A failed measure still reports its error.

Gain fell at the residue extremes
---------------------------------
``ota_ac`` measured the gain with the output at zero only. With the output held at a
residue of +0.5 V it gave 56.6 dB at the fast corner. The low output sat at 0.31 V, and
the second-stage NMOS cascode of that side had 88 mV across it against a saturation
voltage of 0.21 V, because the cascode bias gave the driver 0.22 V at that corner.
The first-stage load cascodes were in triode too (0.11 V against 0.19 V). The foot
resistor of the cascode bias went from 18 to 15 kOhm, so the drivers and the loads keep
about 0.15 V and the cascodes get the rest. A wider output cascode alone made it worse
(62.0 against 62.4 dB at -0.37 V), because it lowers the cascode's gate-source voltage
and hands the room to the driver. Doubling the PMOS current sources kept the high side
saturated at 1.08 V, but the CMFB control node then carried twice the gate and the
output common mode fell to 0.28 V in ``ota_step`` at the slow corner (error 2.1 % at
16 ns with the other changes in place). At 60u/1u the crossing at ff, 85 C, 1.08 V gave
58.7 dB at -0.37 V. Sources of 90u/1u (the replica 11.25u, so it stays one eighth of a
half) give 60.15 dB there, and ``ota_step`` at slow stays at 0.099 % (``signoff sim
signoff/dunpac.toml ota_ac --corner fast``, row ota_swing_gain_low_supply, and ota_step
at slow, schematic). Drawn and extracted, the OTA gave 59.90 dB there, read at an
operating point whose output common mode was 23 mV off the circuit's (the next note,
where the row is met). Figures are in the design review, case D1.

Operating point with the output common mode off
------------------------------------------------
The AC runs of ``ota_ac``, ``sah_ac`` and ``ota_loop`` held the CMFB control node at the
voltage that the switched transient left, and the summing nodes so that the differential
output stayed where it was. The output common mode was left to the operating point, and
the outputs' common-mode resistance (a cascoded NMOS against a 1u PMOS) is so high that a
control voltage equal to the transient's within 0.1 mV put it elsewhere. The benches
printed the departure (``op_cm_shift_mv``) and no row judged it: in the clean-clone CI run
of commit a147832 it was 10 to 67 mV in ``ota_ac`` and 52 to 75 mV in ``sah_ac`` over the
corners and residues, and 45 to 111 mV in ``sah_ac`` at the crossings. At ff, 85 C,
1.08 V and a residue of -0.37 V it was 22.9 mV with the extracted OTA (6.5 mV on its
schematic): the low output sat at 0.335 V in place of 0.358 V, its NMOS cascode had
0.155 V across it, and the gain read 59.90 dB at a point the circuit is not at. The
control node moved by less than 0.1 mV over the last clock of the transient, so the
transient's point is settled. The DC path of the control node now adds ten times the departure of the
output common mode from the transient's, so the AC operating point holds both the
differential output and the common mode (within 0.14 mV at every corner and residue),
and rows ota_op_common_mode, ota_op_common_mode_low_supply and sah_op_common_mode hold
it to 1 mV. ``ota_loop`` (the drawn OTA's own configuration) takes the same correction
but prints no common-mode figure, so no row judges it there. The path is 1e12 H above
DC, so the loops are measured as before. The gain
there is 60.42 dB extracted and 60.28 dB on the schematic (``signoff sim
signoff/dunpac.toml ota_ac --corner fast --at vdd=1.08 --at residue=-0.37,0.37``, with and
without ``--schematic``), so row ota_swing_gain_low_supply is met, by 0.42 dB. This is
the third attempt at that row; the circuit is the one of the second.

Sample-and-hold loop short of margin
------------------------------------
With both capacitors flipped around it the OTA sees a feedback factor near 0.86, so the
sample-and-hold loop crosses over at about twice the MDAC's frequency. ``sah_ac`` gave
53.0 deg at the fast corner with 265 fF and 1.6 kOhm. The nulling resistor cannot mend
it: 1.0, 1.6, 2.1 and 2.6 kOhm gave 49.4, 53.0, 52.9 and 48.5 deg, because a larger
resistor raises the crossover as much as it moves the zero. The Miller capacitors went
to 384 fF, which serves both loops (68.5 deg for the sample-and-hold, 85.2 deg for the
MDAC at fast) and costs the MDAC 10 to 20 % of its unity-gain frequency (273.7 MHz at tt).

Margin read a turn away
-----------------------
The margin was 180 deg plus the unwrapped phase (``cph``) at crossover. With the output
held at +-0.37 or +-0.5 V the unwrapped phase starts a turn away at 10 Hz, and the bench
printed 432 deg at +0.5 V on the fast corner. Every loop-gain bench now takes the angle
of -T at crossover wrapped into (-180, 180], and prints the unwrapped value beside it
(``unwrapped_margin_deg``).

Crossover found at tens of hertz
--------------------------------
At ff, 85 C, 1.08 V and +0.37 V the margin read -173 deg. The leakage of the open
summing-node switches at 85 C undoes the capacitive feedback below a few kilohertz, so
the loop gain starts near 0 dB, and the first fall through 0 dB lay at 38 Hz. The
crossover is now the last fall (``fall=last``), which gave 86.1 deg at 110 MHz there.

Operating point by the transient fallback
-----------------------------------------
At the slow corner the switched transient of ``ota_ac`` found its operating point only
by ngspice's transient fallback (dynamic and true gmin stepping and source stepping all
failed), because the summing nodes and the CMFB control node float in the amplify phase.
``ota_step`` took the same fallback at tt and slow. Both benches now start inside the
wake window, where the switches tie every such node, and turn the fallback off
(``optran 1 1 1 0 1u 0``), so an unreachable point stops the run. The logs of every
corner show gmin stepping completing and no transient operating point.

Input of the hold bench read at the sampling edge
-------------------------------------------------
The first ``sah_hold`` post script read the input 1 ns before the hold phase, where
the opening input switch kicks the input pin through its 50 ohm. The inputs came out up
to 5 mV off their levels at tt and slow, and the departures from the straight line read
1.6 and 3.3 mV. Reading the input 5 ns before the hold gave 0.024 and 0.034 mV.

Gain fell at the largest residue of the threshold budget
--------------------------------------------------------
Row ota_swing_gain stopped at +-0.37 V, the residue that a comparator offset of 60 mV
allows. The whole threshold budget of the plan (offset 60 mV, ladder and kickback 15 mV,
timing skew 10 mV) lets a residue reach +-0.42 V, and there the extracted OTA of commit
dfbf61d gave 58.71 dB at ff, 85 C, 1.08 V (``signoff sim benches/crossings.toml ota_ac
--corner ff_low --at residue=-0.42,0.42``). Rows ota_swing_gain_budget and
ota_swing_gain_budget_low_supply now hold the gain at +-0.42 V.

The operating point of that run at +0.42 V shows the cause. The high-side PMOS source had
0.330 V across it against 0.297 V of saturation and 111 uS of output conductance, where
the low-side one had 16.6 uS. The low side was short too: its output cascode had 0.153 V
against 0.187 V, and both first-stage load cascodes sat about 20 mV inside triode. With
0.32 V across it, no PMOS of sane size does much better. A sweep of single devices at
ff, 85 C and 343 uA gave at least 55 uS for every size up to 270u/1u, so the sources
alone could not restore the gain.

We tried these changes on the extracted netlist of dfbf61d, with device sizes edited in
a copy of the run folder, at ff, 85 C, 1.08 V and +0.42 V:

* Sources 135u/1u: 59.79 dB. This also adds half again to the gate on the control node.
* Drivers and output cascodes 40u, for less second-stage current: 59.71 dB.
* First-stage loads 10u, which lowers the second-stage current through the mirror ratio:
  60.44 dB. Adding 120u/0.75u sources, which keep 90 um2 of gate, gave 60.61 dB.
* As the last, with the cascode foot at 12 kOhm in place of 15 kOhm: 61.19 dB. The lower
  current left the output cascodes and the load cascodes short of room, and the lower
  foot returns it to them. At 10 kOhm the drivers went into triode (60.53 dB).
* Loads 12u with the same sources and foot: 62.19 dB, but ``sah_ac`` fell from 70.3 to
  61.5 deg at the fast corner, as the second stage lost speed.

The circuit keeps the loads at 11u (about 230 uA a side at tt), the sources at 120u/0.75u
with the replica at 15u/0.75u, and the cascode foot at 12 kOhm. Drawn and extracted
(commit 521f0a5, ``signoff sim signoff/dunpac.toml ota_ac``), the gain at +-0.42 V is
67.52, 67.84 and 63.49 dB at tt, slow and fast, and 61.84 dB at ff, 85 C, 1.08 V. The
sample-and-hold keeps 66.15, 65.24 and 63.35 deg in ``sah_ac``.

The lower current gives back some speed margin for the gain. ``ota_loop`` went from
85.7 / 92.3 / 79.4 deg to 79.7 / 86.3 / 73.9 deg at tt, slow and fast. The settling error
of ``stage_settle`` at slow went down from 0.1259 % to 0.0335 %, and the active power at
tt from 6.146 to 4.516 mW.

S/H phase margin at fast after the drawn stage
-----------------------------------------------
The clean-clone CI run of f7ca213 gave the S/H loop 59.91 deg of phase margin at fast
(62.97 at tt, 62.57 at slow), against the 60 deg of row sah_phase_margin. On the branch
of the OTA loads (E2, commit 521f0a5) the same row read 63.35 deg at fast, before the
split capacitor array, the drawn S/H switch and the drawn stage were merged with it. The
cause of the 3.4 deg is not found yet.

* 30 fF of MIM on each S/H output (``cap_cmim`` 4.5 by 4.5 um) took the margin down to
  59.41 deg at 227 MHz of crossover (``signoff sim signoff/dunpac.toml sah_ac --corner
  fast``, extracted cells), so more load lowers the margin and the limiting pole lies
  inside the loop, not at the output. The change was not kept.

The row stands in signoff/pending with its figure.
