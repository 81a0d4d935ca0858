Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases. The circuits of the first cut then changed the plan in a few places
(listed under `Changes made by the first circuits`_), and a reviewer who had no part in
them read the specification, the plan and the circuits, worked cases at the worst corner
and ran short block simulations. Every finding is below with the test or run that now
covers it. Results are from the schematic, with nominal devices unless a row says
otherwise, from the run of ``signoff run signoff/dunpac.toml`` on a clean clone of
2026-12-23 that the README's table gives, except where a row names a block bench run
alone with ``signoff sim signoff/dunpac.toml BENCH --corner C``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Minimum-length transmission gates are off at mid-rail at ss, 1.08 V, -40 C,
       because the NMOS and PMOS thresholds add up to the supply.
     - serious
     - Every switch is drawn at L = 0.3 um, where the threshold sum is lowest, and sized
       from an on-resistance sweep over 0.30 to 0.80 V with body effect.
     - ``tgate_ron`` at slow (row switch_on_resistance); ``stage_settle`` at slow,
       case 2 (D = 0, +0.12 V)
     - 1355 ohm at most (limit 2 kOhm); the D = 0 residue settles to 239.74 mV against
       240 mV ideal, settling error 0.0000 % at 16 ns.
   * - R2
     - Tracking distortion of the input switch is outside the model.
     - serious
     - Input switch widened to 48u/64u, with its pmos in a well of its own tied to the
       input, which removes the body effect; the model is to take a tracking term from
       the switch sweep at its corner.
     - ``tgate_sh_ron`` at slow (row sh_switch_spread); model_sndr at slow
     - Spread 192 ohm against 220 ohm (331 ohm with the well on vdd, failure note
       "Sample-and-hold input switch"). The model takes the tracking lag from held ramps
       of the S/H at each corner: 504.5 ps at 0 V and 54.5 ps of spread over +-0.4 V at
       slow, and model_sndr of 48.15 to 48.58 dB over five slow samples, in the
       clean-clone CI run of 8bdbdf5 (model). With the switch at L = 3 um (planted fault
       sah_switch_length) the same bench gave 42.93 to 43.31 dB.
   * - R3
     - A dual-pair StrongARM in weak inversion compresses the threshold pair.
     - serious
     - Long input pairs (3u/0.8u), 0.176 V of overdrive at 0.55 V on the slow corner
       with the real tail voltage.
     - ``comparator_speed`` at every corner (row comparator_decision);
       ``comparator_offset`` with 40 samples at tt
     - 0.653 ns at 10 mV and 0.853 ns at 1 mV at slow; offset 27.2 mV (\|mean\| + 3 sigma).
   * - R4
     - The DAC and the correction logic can use different decisions, and a stale
       decision can reach the DAC.
     - serious
     - One register per stage at the DAC deadline drives both the DAC selects and the
       bits; an unresolved comparator reads as D = 0; the comparator's SR latch is
       cleared in every reset, so nothing stale can be registered.
     - ``stage_settle`` (row stage_dac_agreement, case 3 at 1 mV above +Vr/4);
       ``stage_decoder``; convert
     - No case disagrees at tt, slow or fast; the 1 mV case registers D = +1 and its
       residue is -247.69 mV at slow (ideal -248 mV).
   * - R5
     - Switch drivers leak past the power-down limit.
     - serious
     - Each line driver has a sleep device in series on the side that would leak; the
       driver's other device and a keeper hold the line at its off level.
     - ``sleep`` at fast (row sleep_current)
     - 5.38 uA from every supply and reference pin, clock running (limit 10 uA), in the
       clean-clone CI run of 8bdbdf5, transistors.
   * - R6
     - The running clock costs more than the power-down budget.
     - serious
     - Clock gate right after the receiver; only the receiver, the release synchroniser
       and the gate see the clock in power-down.
     - ``sleep`` at fast, with the logic that acts during a conversion at transistor
       level
     - As R5. The routed correction logic is in the figure as kit cells at transistor
       level: 1.43 uA of the 5.38 uA flows from VDDD.
   * - R7
     - The wake window leaves the OTA inputs floating, so the summing nodes drift apart.
     - serious
     - Summing nodes held at the 0.25 V line for the whole window, outputs tied to VCM,
       CMFB storage charged directly.
     - ``wake`` and ``wake_third``, with both summing nodes of every OTA set 50 mV apart
       by .ic
     - Every code from 630.5 ns (tt, fast) and 630.9 ns (slow) after release lies within
       1 LSB of the settled code, for both inputs (limit 1000 ns), clean-clone CI run of
       8bdbdf5, codes read on D[7:0] of the correction logic. The CI run of b4eefb5 gave
       610.5 and 610.9 ns, read from the stage bits with a latency of four clocks.
   * - R8
     - Window end and VALID can run ahead of the bias.
     - serious
     - Two-flop release synchroniser, window end at the later of 8 gated clocks and a
       twice-synchronised bias-ready, VALID a fixed 6 clocks after one registered window
       end.
     - ``wake`` and ``wake_third`` at every corner (rows wake, wake_third,
       wake_valid_codes); ``clockgen_timing``
     - No code with VALID high lies outside 1 LSB of the settled code.
   * - R9
     - Whole-converter runs may not fit CI.
     - serious
     - A 25-clock top-level run was timed at the slow corner before the record lengths
       were set (below); decks save only the nodes they measure.
     - CPU time of every bench in the README, from the CI run
     - 9.3 s a clock at slow on one thread (trapezoidal rule, idle machine). The ramp is 151
       conversions (170 clocks), the least that its step limits allow; the spec check took
       3010 s, over the aim of 30 minutes (README, CPU time of CI).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - Registers cleared in the other phase cannot be read by single-edge logic.
     - serious
     - Each stage register is a flip-flop that holds its decision until the next
       deadline; the bits can be read at any time in between.
     - convert (the correction reads each stage a quarter clock after its deadline)
     - Fixed in the circuit. The SystemVerilog capture edge and its constraints come
       with the logic.
   * - S2
     - VALID can rise before the codes are good when bias-ready ends the window.
     - serious
     - Bias-ready synchronised twice, one registered window end, VALID counted from it.
     - ``wake``, ``wake_third`` (rows wake_valid_codes, wake_third_valid_codes)
     - No code with VALID high is bad at any corner run.
   * - S3
     - A three-quarter-scale input gives zero residues, so unsettled MDACs go unseen.
     - serious
     - A second wake run at +Vr/3, where every residue is +-Vr/3.
     - ``wake_third`` at every corner (row wake_third)
     - 630.5 ns at tt and fast, 630.9 ns at slow (limit 1000 ns); settled code 170
       (clean-clone CI run of 8bdbdf5).
   * - S4
     - A coarse ramp can hide a reversal at the first-stage thresholds.
     - serious
     - 0.5 LSB a conversion within 8 LSB of each threshold and at most 0.75 LSB
       elsewhere, whatever a clock costs.
     - convert at every corner
     - The ramp has 151 conversions; no reversal at tt, slow or fast, span 95 codes.
   * - S5
     - Nothing in the macro makes the 0.25 V summing-node voltage.
     - serious
     - vcmi_gen: 5/6 of VREFN from six equal rppd units, 30 pF of decoupling, cut in
       power-down.
     - ``bias_startup`` (vcmi_v, vcmi_ns), ``vcmi_load``; every whole-converter bench
     - 0.2489 V at tt, 0.2490 V at slow, 0.2488 V at fast; within 10 mV 44 ns after
       release at slow.

Changes made by the first circuits
----------------------------------

The first cut departs from the plan in these ways: the decision register holds its
decision for a whole clock; the 0.25 V line is derived from VREFN; every OTA output is
tied to VCM in every idle phase; the window ends at one registered edge and VALID counts
from it; the switch drivers have sleep devices on one side only; the OTA sets its first
stage's common mode with rppd resistors and cascodes its second stage; the bias is a beta
multiplier with a kick and a ready flag. The reviewer found these faults in them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - The output tie in every idle phase left the previous residue on the OTA's first
       stage through the Miller capacitors. +0.12 V after -0.49 V and after +0.49 V gave
       residues 13.3 mV apart at tt (1.7 LSB at the input).
     - serious
     - The first-stage outputs are shorted together with the output tie (3u/0.5u NMOS,
       long enough to conduct at the slow corner).
     - ``stage_settle``, cases 2 and 5 (row stage_memory)
     - 0.007 mV at tt, 0.135 mV at slow and 0.019 mV at fast.
   * - C2
     - The settling readings at 16, 17 and 18 ns fell on the next stage's sampling edge
       at the slow corner, so the script could not extrapolate.
     - serious
     - Readings at 14, 15 and 16 ns, all before the next stage samples.
     - ``stage_settle`` at slow
     - Figure given at every corner.
   * - C3
     - ``ota_ac`` stopped at 19 ns at the slow corner with an ideal 10 uA bias.
     - serious
     - The OTA benches use the macro's own bias cell, so the current follows the corner.
     - ``ota_ac`` at every corner
     - 70.29 dB, 78.6 deg, common mode 85.4 deg at slow; every corner runs since its
       DC paths were changed (failure note "OTA loop-gain bench stopped at its first
       time step").
   * - C4
     - The last sample taken inside the wake window is wrong by 69 to 85 mV.
     - minor
     - None needed: it comes before VALID and before the first code counted. The window
       now closes while phase 1 is high, so no line glitches at its end.
     - ``wake`` (first_code_ns)
     - The first code after the window is good at tt, slow and fast.

Review of the first circuits
----------------------------

A reading of the first circuits and their benches against the macro's real use found
eight cases in which a bench passed where the circuit or the measurement failed. The
results below are from the CI run of 2026-12-23 that the README's table gives, with the
drawn cells (OTA, comparator, capacitor array, switches) extracted, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - ``ota_ac`` read the gain at zero output only. With the output at +0.5 V the fast
       corner gave 56.6 dB, the low-side NMOS cascode in triode (88 mV across it). The
       review's figure at ff, 85 C, 1.08 V was 51.8 dB.
     - serious
     - Cascode foot 15 kOhm in place of 18 kOhm, so the drivers and loads keep about
       0.15 V and the cascodes the rest; PMOS sources 90u/1u in place of 60u/1u. The
       bench holds the output at any residue.
     - ``ota_ac`` at residues of -0.37 and +0.37 V (row ota_swing_gain), also at
       ``--corner fast --at vdd=1.08`` and ``--corner slow --at temp=85``;
       ``sah_hold`` at nine inputs over +-0.5 V (row sah_linearity)
     - 67.28 dB at tt, 67.51 dB at slow, 62.81 dB at fast (limit 60). At ss, 85 C,
       1.08 V 62.44 dB (crossings). At ff, 85 C, 1.08 V the 60u PMOS sources left
       saturation on the high side (58.75 dB on the schematic); at 90u it read 60.15 dB on
       the schematic and 59.90 dB extracted, at an operating point whose output common
       mode lay 23 mV below the transient's (D8). Held there, the extracted OTA gives
       60.42 dB and its schematic 60.28 dB, so row ota_swing_gain_low_supply is met
       (failure notes "Gain fell at the residue extremes" and "Operating point with the
       output common mode off"). Held output within 0.029, 0.023 and 0.060 mV of its line
       (limit 1 mV).
   * - D2
     - The sample-and-hold loop (feedback factor near 0.86) was never shown stable or
       settled; it had 53.0 deg at fast with 265 fF Miller capacitors.
     - serious
     - Miller capacitors 384 fF, which serve both loops; the nulling resistor alone
       could not reach 60 deg.
     - ``sah_ac`` (row sah_phase_margin); ``sah_hold``, full-scale step read at 16 ns
       against the end of a 200 ns hold (row sah_settling, slow and fast)
     - 73.9, 73.1 and 70.3 deg at tt, slow and fast (limit 60). Step error 0.0028 % at
       slow and 0.0038 % at fast (limit 0.2 %). The MDAC keeps 86.6, 85.8 and 85.6 deg;
       its settling error is 0.0134, 0.1268 and 0.0077 % in ``stage_settle``.
   * - D3
     - ``stage_settle`` took the final residue from three readings at 14, 15 and 16 ns
       and called it settled when they moved less than 20 uV/ns. A 0.24 V residue with
       a 0.8 mV tail of 60 ns is 0.255 % from final at 16 ns, and the script printed
       0.0000 %.
     - serious
     - Two full-scale steps (+0.49 V after -0.49 V and back) get an amplify phase held
       for 200 ns, and the error is the reading at 16 ns against the residue 5 ns before
       that phase ends. The 60 ns tail is a case of the script's tests.
     - ``stage_settle`` (row stage_settling); tests/test_settle.py
     - 0.0134, 0.1268 and 0.0077 % at tt, slow and fast with the OTA of D2 (limit 0.2 %).
       The test case reads 0.243 %, as its own 200 ns hold allows.
   * - D4
     - The margin was 180 deg plus the unwrapped phase, so a biased output printed
       432 deg at fast and passed.
     - serious
     - Every loop-gain bench takes the angle of -T at the last 0 dB crossing, wrapped
       into (-180, 180].
     - ``ota_ac`` at residues of -0.5 and +0.5 V (row ota_swing_phase_margin, at most
       180 deg), which prints the unwrapped value beside the margin
     - At +0.5 V on the fast corner the unwrapped value is 444.9 deg and the margin
       84.9 deg. The margins at +-0.5 V lie between 84.9 and 88.0 deg.
   * - D5
     - A power-up with PD low leaves the release synchroniser, the window and VALID
       counters and the bias kick latch in whatever state they wake in.
     - serious
     - The datasheet states the power-up sequence: PD high until the supplies are within
       range. PD resets every one of those registers. No power-on reset is added.
     - ``powerup``: supplies, references and input ramp from zero in 500 ns with PD
       following the supply, released at 700 ns (rows powerup and powerup_valid_codes)
     - 630.50, 630.87 and 630.50 ns at tt, slow and fast from release to every later code
       within 1 LSB, and no code with VALID high outside 1 LSB (settled code 192), in the
       clean-clone CI run of 8bdbdf5.
   * - D6
     - The clock port allows a duty cycle of 45 to 55 %, and every bench ran at 50 %.
     - moderate
     - The benches take the duty cycle as a parameter (duty); ``make crossings`` runs
       stage_settle and wake at 45 % and 55 % at slow.
     - ``signoff sim benches/crossings.toml stage_settle wake --corner slow --at
       duty=0.45,0.55``
     - Both met, so no row is kept: settling error 0.1268 and 0.1269 % (limit 0.2 %),
       memory at most 0.247 mV, wake 608.84 and 612.84 ns with no bad code while VALID
       is high, with the drawn cells extracted (Crossings of the operating ranges).
   * - D7
     - The sleep figure averaged from 200 to 600 ns after a uic start, while the 14 pF of
       ladder-tap decoupling was still charging from VREFP (1.6 uA of the 6.04 uA).
     - moderate
     - The record runs to 3 us and the figure is the mean of the last ten clocks; the
       ten before must agree within 2 %.
     - ``sleep`` at fast (rows sleep_current and sleep_settled)
     - 5.38 uA (limit 10 uA), 1.00 % from the clocks before, in the clean-clone CI run of
       8bdbdf5 with the routed logic (3.85 uA and 1.40 % in that of b4eefb5, before it).
   * - D8
     - The switched transient of ``ota_ac`` found its operating point only by ngspice's
       transient fallback at the slow corner, as did ``ota_step`` at tt and slow.
     - serious
     - The transient starts inside the wake window, where every node has a DC path; the
       AC runs take DC paths set from the transient; ``optran 1 1 1 0 1u 0`` turns the
       fallback off, so an unreachable point stops the run.
     - ``ota_ac``, ``sah_ac`` and ``ota_step`` at every corner, logs read for
       "Transient op"
     - No run takes the fallback (no log of the CI run holds "Transient op"). The AC
       operating point holds the differential output of the transient within 0.33 mV at
       tt, slow and fast (run of the first fix). The output common mode was left free
       and lay 10 to 75 mV off the transient's in the CI run of commit a147832 (23 mV at
       ff, 85 C, 1.08 V, -0.37 V, extracted OTA); the
       control node's DC path now corrects it, and rows ota_op_common_mode,
       ota_op_common_mode_low_supply and sah_op_common_mode hold it within 1 mV (0.14 mV
       at most in ``signoff sim signoff/dunpac.toml ota_ac sah_ac``, drawn cells
       extracted).

The same reading noted three cases below the serious level.

* The bias start-up bench loads vbp with about six times the macro's mirror gates, so
  its ready time is longer than the macro's. Not changed: the whole-converter benches
  carry the real load, and there the codes are good 630.5 to 630.9 ns after release
  (clean-clone CI run of 8bdbdf5).
* The comparator offset fixture has one comparator on its threshold taps, where six
  share each tap in the converter, about 10 mV more kickback by estimate. Not yet
  covered: the fixture keeps one comparator, and the offset of 21.2 mV (mean minus 3 sigma,
  extracted, at tt and at slow in the CI run) leaves 38.8 mV of the 60 mV limit.
* The wake figures assumed a four-clock output latency of the correction logic, which was
  not built then. Covered: D[7:0] now comes from the logic in the wake benches, 4.5 clocks
  after the sampling edge (Review of the correction logic, below).

Review of the correction logic
------------------------------

The correction logic changed the plan in four ways: it runs on the gated clock (a buffer
after the clock gate) and is reset by PD, it captures stages 1, 3, 5 and the flash on the
falling edge and the others on the rising edge, the code leaves its output register 4.5
clocks after the sampling edge, and VALID still comes from the clock generator. A reviewer
who had no part in it read the specification, the plan and the change, and worked cases
at slow and fast with duty cycles of 45 and 55 % and PD released 0.4 ns before a clock
edge, with scratch copies of the wake bench (570 to 620 s each) and short leakage and line
benches. The fixes were then run as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - L1
     - The wake post script read VALID only beside the codes of samples taken after the
       wake window, which it finds from the falling edges of the early phase. A VALID
       that rose early over codes from the window was never read. With VALID moved 80 ns
       early in the saved tt record, D held 128 with VALID high for a clock and the
       script still printed no bad code.
     - serious
     - D and VALID are read a quarter clock after every rising CLK edge from the release
       to the end of the record, every code with VALID high is held to the settled code,
       and the rise of VALID is the first edge that reads it high.
     - unit tests with VALID two clocks early and with the clock column missing;
       rows wake_valid_codes, wake_third_valid_codes and powerup_valid_codes
     - The early case counts six bad codes (three from the window, three bad samples),
       where the old reading counted three. Figures of the benches are in the README's
       table.
   * - L2
     - The sleep and power benches held the Yosys netlist of the logic (81 cells), not the
       routed one (156 cells with the clock tree and the repair buffers). At ff, 85 C,
       1.32 V the logic alone leaks 0.966 uA as synthesised and 1.433 uA as routed.
     - minor
     - The benches hold the flow's routed netlist.
     - ``sleep`` at fast, ``power`` at tt
     - In the clean-clone CI run of 8bdbdf5, sleep at fast: 5.38 uA, of which 1.43 uA
       from VDDD; power at tt: 6.15 mW, of which 0.057 mW from VDDD (transistors).
   * - L3
     - The logic's inputs come from VDDA cells without a level shifter. With VDDA at
       1.08 V and VDDD at 1.32 V the reset input inverter is held partly on in power-down
       (0.68 uA more). The d_cosim bridges cannot show this.
     - minor
     - VDDD and VDDA are one supply, on separate pins for noise, as the datasheet states.
     - datasheet, operating conditions
     - Every bench holds them equal.
   * - L4
     - The fifteen decision lines that cross the macro to the logic carried only the
       logic's 5 fF, where the other lines that cross the macro carry 100 fF. With 100 fF
       on the register output, the decision reaches its line 1.22 ns after the deadline
       at slow instead of 0.25 ns, and the same node selects the DAC.
     - minor
     - A kit buffer (sg13g2_buf_1) at each register drives its line, which carries
       100 fF, so the DAC path keeps its load.
     - every whole-converter bench; flow input window of 8 ns after the edge
     - The bits reached the logic 4.0 ns after its clock at slow and 1.8 ns at fast in the
       reviewer's runs without the line; the flow's window bounds them with room for the
       buffer and the line.
   * - L5
     - The datasheet, README and design review still gave the wake-up time, VALID time,
       power and power-down current from before the logic, and called the correction a
       Python function.
     - minor
     - All three are written from the clean-clone CI run with the logic.
     - README's table
     - README, datasheet and this review give the figures of the clean-clone CI run of
       8bdbdf5: wake-up 630.5 to 630.9 ns, VALID at 670.5 ns, 6.15 mW, 5.38 uA.

Claims checked and dropped:

* Setup at slow. The bits changed 3.99 to 4.05 ns after the launching edge of the logic
  clock and the flash 4.23 to 4.39 ns, which leaves at least 13.85 ns to the capture edge
  at 45 % duty.
* Hold at fast. The earliest change is 1.81 ns after the launching edge, and the edge it
  could disturb lies half a period before it.
* Reset release. PD's release reaches the logic 80.2 ns (fast) to 109.9 ns (slow) before
  the first edge of the logic clock.
* First code with VALID. VALID rises six clocks after the window edge and first flags the
  code of the first sample after the window, which is already good. No sample from the
  window is flagged, and one clock of the wake-up is left unused.
* PD asserted with VALID high. VALID falls 0.63 ns after PD and D is reset 1.22 ns after
  it (tt, clock generator and routed logic at transistor level).
* Power-up with PD held high. PD holds the logic in reset while VDDA ramps, so D reads 0
  and VALID stays low.

Not shown by the review: coupling from the logic's edges through the supplies and the
substrate into the sampling instant, because the benches tie VSSD and VSSA to one ground.

Review of the drawn cells
-------------------------

A review read the layout, the extracted netlists and the benches of the drawn cells, and
ran short block benches. Each case below was given a run and a row of the project's own
configuration. Figures are from the extracted layout, run one bench at one corner on
this machine at the commit named; the whole of CI has not been run since (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - E1
     - ``mdac_ratio`` drove both sides of the array in phase, so couplings between the
       sides added where in the converter they subtract. The p-side tabs crossed the topn
       bus and the dummy ring floated. Driven in antiphase, the p side read +0.136 % at tt
       and 0.151 % at fast (limit 0.15 %).
     - serious
     - Array split by side, Cs Cf Cf Cs in each half, top plates towards their own bus and
       bottom plates away from it, so no wire crosses the other side; dummies one net on a
       vss pin. The bench drives the n side in antiphase and prints each side's signed
       error.
     - ``signoff run signoff/mdac_caps.toml`` (row mdac_ratio, every corner) and
       ``signoff sim benches/crossings.toml mdac_ratio`` at the four crossings, commit
       cc36dfe
     - -0.066 % at tt, -0.060 % at slow, -0.074 % at fast on both sides, -0.060 to
       -0.074 % at the crossings. SIGNOFF PASS, the planted track short caught by LVS.
   * - E2
     - The gain row stopped at +-0.37 V, but the threshold budget lets residues reach
       +-0.42 V, where the OTA gave 58.71 dB at ff, 85 C, 1.08 V. The high-side PMOS
       source had 0.33 V across it and 111 uS of output conductance.
     - serious
     - First-stage loads 11u in place of 8u, so the second stage runs at about 230 uA a
       side; sources 120u/0.75u and replica 15u/0.75u (same gate area); cascode foot
       12 kOhm.
     - ``signoff sim signoff/dunpac.toml ota_ac`` at tt, slow and fast and ``signoff sim
       benches/crossings.toml ota_ac --corner ff_low``, commit 521f0a5 (rows
       ota_swing_gain_budget and ota_swing_gain_budget_low_supply)
     - 67.52, 67.84 and 63.49 dB, and 61.84 dB at ff, 85 C, 1.08 V (limit 60). S/H phase
       margin 63.35 deg at fast (limit 60), active power 4.516 mW at tt. Failure note
       "OTA gain at the largest residue".
   * - E3
     - The finger merge read fast: comparator_speed at ss, 85 C, 1.08 V gave 0.766 ns on
       the merged netlist against 0.794 ns on Magic's.
     - serious
     - The kit gives an instance of ng fingers one finger's outer fringe, so the merge now
       writes parallel fingers as one instance with m = count at the finger's width.
       ``make merge-check`` holds the merged netlists against Magic's fingers within 1 %.
     - ``make merge-check`` (comparator_speed at ss, 85 C, 1.08 V, ota_ac at ff_low,
       tgate_ron at slow), commit 69ff5b2; row comparator_decision_hot
     - Every figure within 0.3 % (0.75252 against 0.75253 ns). With the SR latch's pmos at
       vdd at L = 0.13 um the decision took 0.7525 ns with the schematic decoder, and
       0.808 ns with the first drawn decoder's register wiring on the comparator's
       output. With the register redrawn compactly (held nodes 4.1 and 4.2 fF of
       wiring, commit 24cbfdd) it takes 0.7882 ns (``signoff sim
       benches/crossings.toml comparator_speed --corner ss_hot``, merged netlist), met.
   * - E4
     - Resistor bodies came out of the extraction as floating nets, 97.1 fF of the OTA's
       444 fF of wiring.
     - serious
     - ``layout/merge_fingers.py`` ties each body to its resistor, its coupling capacitors
       split onto the two heads; its capacitance to the substrate is dropped, since the
       kit's rppd model holds it.
     - ``signoff sim signoff/dunpac.toml ota_ac`` at tt, slow, fast and ff_low, and
       ``stage_settle --corner slow``, commit cee127f
     - Phase margin 1.4 to 1.7 deg lower and crossover 2 to 3 % lower, every row met;
       stage_settle 0.1173 % at slow (limit 0.2).

Cases below the serious level:

* The comparator's clock couples 0.92 fF to latchl and 0.82 fF to latchr, and its inputs
  load unequally (1.97 fF on inp, 2.92 fF on inn). Not changed; comparator_balance, which
  holds the trip point with no mismatch within 10 mV, includes both (-2.67 to -2.96 mV).
* The OTA's gate-to-drain wiring differs by side (1.006 against 0.793 fF) and loadgate
  couples 0.137 fF to phrb. Not changed; every extracted bench carries both.
* The input pair's well, tied to the tail, has no capacitance to the substrate in the
  extracted netlist (about 24 fF by the kit's diode model at 0.65 V). Not yet covered: no
  bench was run with it added.
* ``first_mdac.inc`` added a 4 fF top-plate estimate on top of the extracted array. The
  drawn stage's extraction gives 21.8 fF on topp against 15.4 fF in the array and the OTA
  alone, so the estimate is now 6.4 fF (6.5 fF on topn), taken from that extraction.
* The array put the p side on the outer units and the n side on the inner ones. Covered:
  the split array makes the sides mirror images, so a gradient symmetric about the centre
  moves both alike.
* The antenna rules are not run by signoff. Not yet covered.
* The S/H input switch's well, tied to its input, is forward-biased in hold at full scale
  and 85 C: the held side stands up to 0.549 V above the input at fast, where the drawn
  switch draws 503 nA. Covered by sah_settling and sah_linearity at fast, met at
  0.0038 % and 0.0825 mV (``signoff sim signoff/dunpac.toml sah_hold --corner fast``).
