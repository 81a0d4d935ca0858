Pipeline model against the transistors
======================================

First agreement run missed by 1.6 dB
------------------------------------
The first whole-converter record at tt (64 samples, 31 cycles) gave 48.55 dB from the
transistors and 50.18 dB from the model, with 18 of 64 codes one apart. The transistor
record also held the sample-and-hold output, so we fitted held = g (v - tau dv/dt) + o to
it: tau came out 264.6 ps against the model's 283.6 ps, and the reference at the pins
0.50012 V against the model's 0.49875 V.

Causes and fixes:

* The reference deck had the ladder alone on VREFN. The summing-node line's divider
  (``vcmi_gen``) draws its current from VREFN too, which lowers VREFN and widens Vr by
  1.4 mV. The deck now holds both, and reads 0.50014 V.
* The sample-and-hold deck drove its summing-switch line from a bench source with 0.2 ns
  edges. In the converter the line falls in about 106 ps (90 % to 10 %), and the sample is
  frozen while the line is still above half the supply, so the slower edge read the lag
  19 ps long. The line is now driven as in the clock generator, through a kit nor2 and the
  small line driver, with eight summing switches on it. The lag at tt became 262.2 ps.

With both, 4 codes differed and the SNDR difference was 0.25 dB.

Stage compression from the settled residue
------------------------------------------
The settling table first held the value at the deadline against the residue settled 38 ns
into the amplify phase. The first MDAC bench then gave a stage gain 0.06 % under
(1 + Cs/Cf)(1 - 1/(1 + A0 beta)), and the compression grows with the residue. The
transistor record showed the same: stage 1's residue lay up to 0.37 mV inside the linear
transfer at +-0.44 V. The table is now taken against the model's linear final, with the bench's own
Cs/Cf fitted to its settled residues, so it holds the compression too. Stage 1's residue
then agreed within 0.23 mV, and the SNDR difference was 0.05 dB with 5 codes one apart.

Comparators decided together on one ladder
------------------------------------------
The first comparator deck clocked all fifteen comparators at one edge. Their kickback
moved t5 by 40 mV and t3 by 31 mV during the decision, and every stage comparator read an
offset of about 18 mV towards zero. In the converter only stages 1, 3, 5 and the flash
decide at one edge, and stages 2, 4 and 6 half a clock later while the first group resets.
The deck now clocks the two groups so, and the offsets at tt are -9.6 and +9.2 mV.

Tracking lag is not Ron C
-------------------------
The sample-and-hold input switch has 59 ohm at 0.55 V at tt, so with the 50 ohm source and
400 fF the lag would be 44 ps, while the held ramps give 262 ps. Most of the lag lies on
the top-plate side (the summing switch and its line). A lag shaped by the switch sweep
alone, lag(0) + C (Ron(v) - Ron(0)) with C fitted to the ramps at +-0.3 V, gave a C of
403 fF at tt and 862 fF at slow, and a negative C with a narrower switch nmos, so the model
takes tau(v) from held ramps at five levels. The switch sweep is printed beside it:
Ron(v) C accounts for 32 ps of the 55 ps spread of tau at slow.

Operating point of a mismatch sample
------------------------------------
In sample 4 at slow, the operating point with the DC paths after the MDAC transient failed
in Newton, gmin and source stepping at reltol = 1e-4, and the model bench stopped. The
small-signal runs that follow now take it at reltol = 1e-3, which converged, and the DC
paths' unit feedback lets the output move from the transient's value by the OTA's offset,
so that check allows 20 mV.

With the drawn S/H switch and stage, the hold-phase operating point of the S/H block run
failed in sample 4 at slow even at reltol = 1e-3, so the model bench stopped there (run
here on 59d37ec), and model_sndr failed in the CI run of that commit. The nodes left unconverged were those of the bias cell's start-up
latch and ready path (kq, gd, gs, ok), which have a second, unpowered state, and source
stepping walked into it. The S/H deck now gives those nodes nodesets at their released
levels, and the small-signal operating points of the S/H and MDAC runs take ngspice's
transient fallback (2 us at 1 ns) when Newton, gmin and source stepping all fail. In that
sample it lands 17.5 mV from the transient's output (20 mV allowed), with 238.2 uV of hold
noise against 238.0 to 239.2 uV in the other samples, and model_sndr read 48.127 to
48.344 dB over the five samples (``signoff sim signoff/dunpac.toml model --corner slow
--samples 5``, extracted cells).

Sampled noise in the wake state
-------------------------------
.noise of the first MDAC in its sampling phase with the wake window open did not converge
(too many iterations). The sampled kT/C now comes from the tracking networks alone in
``sampling.sp``, and the OTA noise from the amplify and hold phases after the transient.

Agreement after the compact decoder
-----------------------------------
With the stage decoder's register redrawn (commit 24cbfdd), row model_agreement read
1.535 dB at tt in the clean-clone CI run of f7ca213 (transistors 48.419 dB, model
49.954 dB), against 1.063 dB with the earlier drawn decoder (``signoff sim
signoff/dunpac.toml agreement --corner tt``, sources of debabb6). Between the two
transistor runs only two codes of 64 moved, each by one LSB, so on a 64-sample record
one code is worth about a quarter of a dB. Against the model, 25 of the 64 codes differ
by one LSB, 19 of them one code nearer mid-scale in the transistors. The model's held
values differ from the transistors' by 1.03 mV rms, most where the input is steepest
(1.4 mV near zero, 0.45 mV near the peaks), so the model's sampling instant or S/H lag
is off that of the converter. No change has been tried yet, and the row stands in
signoff/pending.
