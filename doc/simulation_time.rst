Simulation time of the whole converter
======================================

The whole-converter benches (convert, wake, wake_third, power, sleep) spend almost all of
their CPU time in device evaluation: every MOS is evaluated at every Newton iteration,
whether it switches or not. The cost of a clock is therefore the number of time points,
times the iterations a point takes, times the number of devices. We measured each factor
on a short deck, the first 1000 ns (25 clocks) of the convert ramp, with ``rusage all``
after the run and the accepted time points written out, at tt and at slow.

Where the time points go
------------------------

At tt the unchanged macro took 6256 time points in 25 clocks, of which 1557 (25 %) were
rejected, and 27483 Newton iterations, 4.4 a point. After the wake window a clock takes
about 209 accepted points. About 170 of them fall in the 3.5 ns after each clock edge,
at steps of 20 to 50 ps, and the rest are the 1 ns steps of the quiet part of each phase,
where the step is held at tstep. No time step hit the Newton limit (itl4 = 40 gave
exactly the same run).

The clock generator alone sets the step. The clockgen_timing bench, with only the clock
generator and its line loads, takes 206 accepted points a clock and 24670 iterations in
1000 ns, against 209 and 27483 for the whole macro. Its two edges are a chain of about
3 ns each: receiver, clock gate, non-overlap gates, early phase, lead RC, late phase,
line drivers and the deadline RC, one gate after the other. Every event of the stages,
comparators and decoders falls inside that chain, so they add iterations but almost no
points. Stopping the flip-flops whose clocks keep running after their job (release and
bias-ready synchronisers, window flop, the internals of the two counter clock gates) did
not change the count (206.1 against 205.9 points a clock).

Accuracy yardstick
------------------

Any change of the time points moves the answer a little, and the convert ramp puts many
samples within a few hundredths of an LSB of a code edge, so each lever was judged by how
far it moves the residues from a tight run (Gear, reltol = 1e-4, 2.4 times the points).
The residue of the sample-and-hold and of every stage is read 1 ns before each phase
edge from 690 to 970 ns. The unchanged deck lies within 5 uV (S/H) and 13 uV (stage 1)
of the tight run at tt, and 73 uV and 137 uV at slow. A lever that stays within these
figures is taken as accurate as the present deck.

Levers
------

.. list-table:: short deck, 25 clocks from the start of the convert ramp; per clock
   :header-rows: 1

   * - Lever
     - Corner
     - Points
     - Iterations
     - CPU s
     - Error S/H, stage 1, uV
     - Run
   * - unchanged (Gear, Sparse, kit flip-flops)
     - tt
     - 250
     - 1099
     - 12.9
     - 5, 13
     - old, tt
   * - unchanged
     - slow
     - 241
     - 1095
     - 13.5
     - 73, 137
     - old, slow
   * - trapezoidal integration
     - tt
     - 150
     - 770
     - 10.8 (15.6 for the unchanged deck in the same batch)
     - 25, 108
     - trap, tt
   * - trapezoidal integration
     - slow
     - stopped at 611 ns, timestep too small at vrefp
     -
     -
     -
     - trap, slow
   * - maximum step 2 ns
     - tt
     - 238
     - 1083
     - 15.9
     - 7, 18
     - tmax2, tt
   * - maximum step 4 ns
     - tt
     - 234
     - 1071
     - 15.7
     - 34, 104
     - tmax4, tt
   * - lean registers and one counter in the clock generator
     - tt
     - 245
     - 1063
     - 11.1 (12.9)
     - 6, 11
     - new1, tt
   * - lean registers and one counter
     - slow
     - 237
     - 1070
     - 11.0
     -
     - new1, slow
   * - and lean flash registers
     - tt
     - 245
     - 1066
     - 10.7
     - 5, 11
     - new2, tt
   * - and KLU
     - tt
     - 245
     - 1066
     - 9.5
     - 5, 11
     - new2klu, tt
   * - and KLU
     - slow
     - 239
     - 1070
     - 10.7 (13.5)
     - 76, 96
     - new3, slow
   * - tight reference (reltol = 1e-4)
     - tt
     - 625
     - 2373
     - 30.3
     - 0
     - tight, tt
   * - tight reference
     - slow
     - 655
     - 2528
     - 31.2
     - 0
     - oldtight, slow

Points and iterations are exact and repeat from run to run. CPU seconds depend on the
load of the machine, which was shared with up to two other runs of ours and with other
work, so a figure in brackets is the unchanged deck in the same batch. All runs are on
the schematic, with signoff sim and signoff/dunpac.toml plus the short bench, in the run
folder of this branch.

What was kept
-------------

- The clock generator's flip-flops are the project's ``register`` cell (24 MOS, static,
  with clocked feedback), in place of the kit's sg13g2_dfrbp_1 (34 MOS). The window
  counter counts on past eight to fourteen once the window ends and raises VALID there,
  which removes the separate VALID counter and its clock gate. The clock generator has
  470 MOS instead of 672, the flash registers 72 instead of 102, and the macro 1944
  instead of 2176. clockgen_timing moves by at most 0.004 ns in every interval and 0.3 ns
  in VALID, at tt, slow and fast, bias_startup does not move, and the sleep current at
  fast falls from 6.04 uA to 5.35 uA.
- The whole-converter benches use KLU, which gives the same points and iterations and
  cuts the factor and solve time from 12 % of the run to 5 %. These benches run no
  .noise analysis.

Together they take a clock from 12.9 s to 9.5 s at tt (1.35 times fewer CPU seconds) and
from 13.5 s to 10.7 s at slow (1.26 times), short deck, schematic. That is short of the
aim of 1.6 times.

What was not kept
-----------------

- Trapezoidal integration takes 40 % fewer points at tt, but it rings on every node whose
  time constant is far below the step (each cap_cmim has 55 mOhm in series, a time
  constant of femtoseconds), stops at the slow corner, and lies five to eight times
  further from the tight run than Gear does. Gear stays.
- A maximum step above tstep saves at most 2.6 % of the iterations, because the quiet
  part of a phase is cheap, and at 4 ns the residues lie six to eight times further from
  the tight run.
- Gating the clocks of flip-flops that have finished does not change the time points,
  and the gates add devices.
- Looser tolerances (trtol, reltol) were not tried on the convert bench, because the
  samples that sit on code edges would move with them.

Further gains need fewer devices in the blocks that every iteration evaluates (the OTAs,
comparators and stage decoders hold 1159 of the 1944 MOS), or a clock generator whose
edge chain is shorter than about 3 ns.

With the drawn cells
--------------------

The extracted netlists of the drawn cells add wire capacitors and, in the OTA, 47 series
rppd segments where the schematic has one resistor each. On the same 25-clock deck at
slow, started together on the machine, the extracted cells took 306.9 s and the
schematics 275.2 s (25994 against 26484 iterations), 11 % more for the same work. Looser
Newton tolerances were measured once more on that deck: abstol = 1e-10 saved 1.2 % of
the iterations and abstol = 1e-10 with vntol = 1e-5 saved 2.9 %, so neither was kept.

The convert run at slow then took 2967 s (49.5 min) in the clean-clone CI run of commit
a147832, with eight runs on the machine for its first 32 minutes, against 2203 s
(36.7 min) for the same deck (193936 iterations, 43349 time points in both) earlier the
same day with two to five runs on the machine. The machine's own speed moved over the
day: the 25-clock deck at slow took 295 s with five runs on the machine at 18:48,
303 s with two at 19:06, 500 s with eight at 20:35, 441 to 479 s with five at 20:45 and
430 s alone at 20:56.
The 40 minutes planned for the convert run at slow are therefore met only when the
machine is quiet, and the run stays over that plan in CI.

Meeting it on a loaded machine needs a clock about a quarter cheaper. The stage
decoders hold 522 of the 1944 MOS and the clock generator 470, and the clock generator's
edge chain sets the time points, so the next levers are a decoder with fewer devices
(one select gate in place of each select and complement pair saves 72 MOS) and a
shorter edge chain, each a change of the circuit that needs its own review.

Third attempt: what sets the time points
----------------------------------------

The third attempt asked whether the clock generator's edge chain could be made cheaper
by making it shorter, and whether any integration setting takes fewer points without a
change of the circuit. Each run is the clockgen_timing bench with ``rusage`` after the
transient (1000 ns, release at 100 ns, about 22 running clocks), run with ``signoff sim``
on the schematic, one ngspice thread each, from a copy of the bench outside the
repository.

.. list-table:: clockgen_timing, 1000 ns
   :header-rows: 1

   * - Run
     - Corner
     - Time points (with rejected)
     - Iterations
   * - unchanged
     - slow
     - 5784
     - 22934
   * - unchanged
     - tt
     - 5832
     - 22921
   * - unchanged
     - fast
     - 5717
     - 22169
   * - trtol = 10 (7 is ngspice's default)
     - slow
     - 5071
     - 20729
   * - maxord = 3, and maxord = 4
     - slow
     - 5784
     - 22934
   * - clock from a behavioural source with tanh edges (no breakpoints)
     - slow
     - stopped at 269.8 ns, timestep too small at clk
     -

What the runs show:

- The edge chain lasts 2.3 times longer at slow than at fast, and the time points differ
  by 1.2 %. The step count follows the number of transitions in sequence, not how long
  they take, so a faster or more tightly timed chain saves nothing; only fewer gates in
  sequence would. One clock at slow, written out point by point, has about 75 accepted
  points in the 3.8 ns after each clock edge, at steps of 30 to 100 ps, and the chain
  from the pin to the last line driver holds about 25 transitions in sequence on each
  edge, counted by reading the netlist (receiver, clock gate, non-overlap nor, early buffers, lead delay, late buffers,
  line driver, then the same for the other phase, and the deadline delay and its
  driver): about 3 points a transition. A generator with the same non-overlap, early
  lead and deadline needs most of those stages, so a redesign would save, by that count,
  about a fifth of the clock generator's points at best (an estimate, not run), and the stages' own events (comparators, DAC
  selects) fall in the same window.
- trtol = 10 takes 12 % fewer points and 10 % fewer iterations, less than half of what
  the plan needs, and it loosens the accuracy the yardstick above holds, so it was not
  measured further.
- maxord changes nothing: ngspice's step control raises the Gear order from 1 to 2 and
  never further.
- The four corners of each clock pulse are breakpoints, where the step restarts at 5 to
  20 ps. A clock without breakpoints (tanh edges of the same rise time through the same
  50 ohm) stopped at 269.8 ns, the fifth falling edge after release, so the pulse source
  stays.

In the clean-clone CI run of commit b4eefb5, which the README gives, the same deck
(193936 iterations, 43349 time points) took 3524 s (58.7 min), and every other bench of
that run took 1.1 to 1.9 times as long as in the run of a147832. The convert run at slow
therefore stays over the 40 minutes planned for it in the clean-clone CI, after three
recorded attempts: the lean registers, the single counter and
KLU (kept, 1.26 times at slow); integration method, maximum step and Newton tolerances
(not kept); and the time-point analysis above. It stands in signoff/pending with its best
figure. A cheaper clock now needs fewer devices evaluated at every iteration (the stage
decoders hold 522 of the 1944 MOS, the clock generator's flip-flops 216) or fewer gates in
sequence on each edge; both change circuits whose timing the correction logic of the next
issue is built against (capture edges, decision-register hold), so they are planned with
it and reviewed with it.
