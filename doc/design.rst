DUNPAC design notes
===================

DUNPAC is a 1.5 bit a stage pipeline: a bottom-plate sample-and-hold, six identical
flip-around MDAC stages and a 2-bit flash, on sg13_lv devices at 1.08 to 1.32 V. Full
scale is 1.0 Vpp differential (Vr = VREFP - VREFN = 0.5 V, 1 LSB = 3.906 mV). Each stage
has Cs = Cf = 200 fF a side, comparators at +-Vr/4, and a residue of 2Vin - D Vr with
D in {-1, 0, +1}. The corrected code is

    D[7:0] = sum over k = 1..6 of (D_k + 1) 2^(7-k), plus the flash count (0 to 3).

Ports
-----

The top level (``circuits/dunpac.spice``) has the architecture's ports. The stage and
flash bits are inner nets between the decision registers and the correction logic, which
the benches probe as ``xdut.b1p`` and so on.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - analog input, common mode VCM, +-0.25 V a side
   * - vrefp, vrefn
     - in
     - DAC and ladder references, 0.80 V and 0.30 V
   * - vcm
     - in
     - 0.55 V, signal and output common mode; CMFB reference
   * - clk
     - in
     - 25 MHz sample clock
   * - pd
     - in
     - power-down, active high, asynchronous
   * - valid
     - out
     - high six clocks after the wake window ends
   * - d7 ... d0
     - out
     - corrected code, offset binary (0 at -Vr, 255 at +Vr), from the output register
       of the correction logic on VDDD
   * - vdda, vssa
     - supply
     - every analog block and the clock generator
   * - vddd, vssd
     - supply
     - the correction logic

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - ota
     - two-stage Miller OTA, PMOS input pair (40u/0.3u) on 76 uA, cascoded NMOS second
       stage at 230 uA a side, 384 fF Miller capacitors with 1.6 kOhm nulling resistors.
       First-stage common mode by 150 kOhm rppd resistors to the load gates. The
       switched-capacitor CMFB acts on the second-stage PMOS sources and is referred to a
       one-eighth replica of a second-stage half. In the idle phase the outputs are tied
       to VCM and the first-stage outputs are shorted together.
   * - comparator
     - StrongARM with a signal pair and a threshold pair (3u/0.8u each), cross-coupled NOR
       SR latch; both outputs low in reset and while unresolved.
   * - stage_decoder
     - master-slave register clocked by the DAC deadline, holding the decision for one
       clock; DAC selects are the deadline AND the register; D = +1 wins if both
       comparators are set.
   * - register
     - static master-slave flip-flop with an asynchronous clear and clocked feedback in
       both latches (24 MOS), for the clock generator and the flash.
   * - tgate, tgate_sh, nswitch
     - MDAC switches (12u/18u at L = 0.3u), the sample-and-hold input switch (48u/64u at
       L = 0.3u, its PMOS in a well of its own tied to the input side) and the
       summing-node switch (NMOS 4u/0.13u).
   * - mdac_caps
     - eight 100 fF cap_cmim units: Cs and Cf of both sides.
   * - bias
     - beta-multiplier constant-gm bias (rppd, 10 uA a branch at tt), start-up kick on
       both mirror lines, power-down clamps, ready from a replica current comparison and
       an RC delay.
   * - vcmi_gen
     - the 0.25 V line, 5/6 of VREFN from six equal rppd units, 30 pF of decoupling, cut
       in power-down.
   * - ladder
     - eight 2 kOhm rppd segments between VREFP and VREFN, 2 pF on each tap, cut at the
       VREFN end in power-down.
   * - top level
     - the blocks above, and 2 pF of cap_cmim on each reference pin (VREFP, VREFN, VCM),
       which takes the DAC charge locally.
   * - clockgen
     - clock receiver, release synchroniser, glitch-free clock gate, non-overlapping
       phases with early phases, comparator clocks, DAC deadlines, window counter,
       bias-ready synchroniser, window end, VALID, and the switch-line drivers.

Timing
------

Phase 1 is high while CLK is high, phase 2 while it is low. The sample-and-hold and the
even stages sample in phase 1; the odd stages and the flash in phase 2. Each phase has an
early version that falls first: it opens the summing-node switches, so the sample is
taken on the top plate and is signal independent, and its inverse clocks the comparators
that decide at that instant. The bottom-plate switches open with the late phase. The DAC
deadline of a stage rises about 0.5 ns into its amplify phase and falls with it. The
register captures there, and the DAC selects follow it.

Each decision register is a master-slave flip-flop on its stage's deadline, so it holds a
decision for a whole clock, until the stage's next deadline. The registers of stages 1, 3
and 5 and of the flash change after CLK rises, those of stages 2, 4 and 6 after CLK falls.
At tt they change 3.1 ns after the edge at the CLK pin, 2.5 ns after the logic's clock
(raw time points of a copy of the convert deck cut to 760 ns, schematic with the drawn
cells extracted). The correction logic takes each group on the opposite edge, half a
clock after the change.

.. list-table::
   :header-rows: 1

   * - Interval (``clockgen_timing``)
     - tt
     - slow
     - fast
   * - phase 1 fall to phase 2 rise, ns
     - 0.71
     - 1.10
     - 0.50
   * - phase 2 fall to phase 1 rise, ns
     - 0.85
     - 1.28
     - 0.57
   * - early lead, phase 1, ns
     - 0.60
     - 0.97
     - 0.42
   * - amplify start to DAC deadline, ns
     - 0.60
     - 0.87
     - 0.48

The gap and the lead exceed the plan's 0.5 to 1.0 ns and 0.3 to 0.5 ns at the slow
corner, because the gate delays in the two paths change by a factor of 2.3 between the
corners. Settling is not affected: the residue is flat from 12 ns into the amplify phase.

Correction logic
----------------

The correction logic (``rtl/correction.sv``) delays the decisions of each sample into
alignment and adds them with one bit of overlap. It stores each stage's pair as the digit
D + 1 (0, 1 or 2, and D = +1 if both bits are set, as in the DAC decoder) and the flash
as its ones count, so a bubble costs one LSB at most. Its clock is ``dclk``, the gated
clock after a buffer, and its reset is ``pdl``, asynchronous and active high. In
power-down the logic is therefore held at zero with its clock stopped. On release
``pdl`` falls about three clocks before the first ``dclk`` edge (120 ns in the 760 ns run
at tt), so the reset never ends near a clock edge.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Edge
     - Holds sample n from
   * - stage1[0] ... stage1[3]
     - 4 x 2
     - falling
     - t_n + T, 2T, 3T, 4T
   * - stage2[0] ... stage2[2]
     - 3 x 2
     - rising
     - t_n + 3T/2, 5T/2, 7T/2
   * - stage3[0] ... stage3[2]
     - 3 x 2
     - falling
     - t_n + 2T, 3T, 4T
   * - stage4[0], stage4[1]
     - 2 x 2
     - rising
     - t_n + 5T/2, 7T/2
   * - stage5[0], stage5[1]
     - 2 x 2
     - falling
     - t_n + 3T, 4T
   * - stage6
     - 2
     - rising
     - t_n + 7T/2
   * - flash
     - 2
     - falling
     - t_n + 4T
   * - d
     - 8
     - rising
     - t_n + 9T/2

Here t_n is the falling CLK edge on which the sample-and-hold takes sample n, which the
benches read as the falling edge of ``sum1``. The falling-edge chains end at t_n + 4T and
the rising-edge chains at t_n + 7T/2, where they hold until t_n + 9T/2. The output
register then takes their sum, so the code of sample n leaves it at t_n + 9T/2, a
latency of 4.5 clocks (180 ns at 25 MHz), and holds for one clock. In the 760 ns run at
tt the register's edge fell within 10 ps of t_n + 9T/2, and D crossed half the supply
0.4 ns later. The benches read D, and VALID with it, a quarter clock after the edge.

Beside the transistors
~~~~~~~~~~~~~~~~~~~~~~

In the convert, wake, wake_third and powerup benches the RTL runs in Icarus through
XSPICE's d_cosim (``circuits/correction_cosim.spice``). ``make logic`` compiles it into
``build/logic/correction.vvp``, which the deck names through ``$ROOT``; signoff links it
into the run folder and fails a run without it. The sleep and power benches hold the
routed netlist of kit cells from the stock flow instead (``build/logic/correction.spice``,
written by ``make netlist``), with its clock tree and repair buffers.

- Inputs: adc_bridges at VDDD/2 with 1 ps of delay, behind load estimates of the
  synthesised netlist (150 fF on the clock, 20 fF on the reset, 5 fF on each bit). At the
  top level each decision line is driven by a kit buffer at its register and carries
  100 fF of wiring.
- Outputs: 0.3 ns from the clock edge, then dac_bridges at the VDDD levels with 0.15 ns
  edges. The benches load each D pin and VALID with 20 fF.
- Any XSPICE device makes ngspice tighten trtol from 7 to 1 for the whole circuit, which
  more than doubled the time points, so these decks set ``xtrtol=7``.

On a copy of the convert deck cut to 1000 ns, at tt (schematic with the drawn cells
extracted), the logic cost 0.3% more iterations, 0.4% more time points and 2.1% more
analysis time than a subcircuit of the same input loads alone (26066 iterations, 6172
points and 309.1 s against 25981, 6145 and 302.6 s). A second pair, run side by side,
took 362.1 s against 353.6 s (2.4% more). The convert deck runs 40 ns longer than before,
so that the code of its last sample can be read.

Verification
~~~~~~~~~~~~

Each whole-converter post script reads the code of every sample on D[7:0] and counts the
codes that differ from the Python correction of the stage bits in the same record
(``dunpac/correction.py``). Rows convert_logic_codes, wake_logic_codes,
wake_third_logic_codes and powerup_logic_codes hold that count at zero.

The ``logic`` bench (``dunpac/logic_bench.py``, ``benches/logic/correction_tb.py``) runs
the RTL in Icarus under cocotb against the model's codes (``dunpac/model.py``, noise off)
for:

- 1600 random inputs over +-1.25 Vr, shared by ten parameter sets, the first ideal and
  the others with every comparator offset drawn within +-Vr/4;
- a coherent tone of 251 cycles in 512 samples at 0.99 Vr, ideal and with one set of
  offsets;
- one input at the centre of each of the 256 codes;
- 17 inputs at zero, the stage thresholds and full scale, and beyond full scale.

The bench stops unless every pair of decisions of neighbouring stages, and of stage 6 and
the flash count, appears. Each register is driven 0.5 to 6 ns after its clock edge, at a
delay drawn for each change, and each code on d is compared with the model's a quarter
clock after the output register's edge. A code with an X or Z bit counts as a mismatch.

The reset test asserts rst with every data input at X, first with the clock stopped and
then with it running, and counts the output bits that are X or Z at 18 points while reset
is held. Between the two assertions the logic runs out of reset on X inputs until d is X,
so the second one must clear real unknowns. A copy of the RTL without the reset of d gave
32 unknown bits (not committed).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Run
   * - logic_mismatches
     - 0 codes
     - ``signoff sim signoff/dunpac.toml logic``, RTL in Icarus 13.0 under cocotb 2.1.0
   * - logic_codes_checked
     - 2897 codes
     - same run
   * - logic_reset
     - 0 bits
     - same run
   * - convert_logic_codes
     - 0 of 151 codes
     - ``convert`` at tt, schematic with the drawn cells extracted
   * - wake_logic_codes
     - 0 of 19 codes
     - ``wake`` at tt, same netlists
   * - wake_third_logic_codes
     - 0 of 19 codes
     - ``wake_third`` at tt, same netlists
   * - powerup_logic_codes
     - 0 of 19 codes
     - ``powerup`` at tt, same netlists

The ramp of the convert run at tt read on D[7:0] rose from code 80 to 175 with no
reversal (span 95 codes). In the wake run at tt the first code after release was good,
630.5 ns after release, and VALID flagged the codes from 670.5 ns on, as in the
wake_third and powerup runs. No code with VALID high was bad in any of the three. The
first good code lies 20 ns later than the 610.5 ns of the CI run of b4eefb5, whose post
script assumed a latency of four clocks. The planted fault
(``tests/faults/logic_stage3_short.patch``, stage 3 delayed by two registers) gave 1836
mismatches of 2897 codes in a patched copy.

Wake
----

In power-down the clock gate after the receiver holds the internal clock low, every
switch line sits at its off level, the mirror lines are clamped to their rails, the
ladder and the 0.25 V divider are cut, and the registers are held at zero. The switch
drivers have a sleep device on the side that would leak; the other device and a small
keeper hold the line.

On release the bias starts at once with a kick on both mirror lines. PD is synchronised
by two flops on the pin clock; the gate then opens and the wake window begins at the
next phase 1. During the window every summing node is held at 0.25 V, every OTA output is
tied to VCM, and each CMFB control node is tied to its replica voltage, so the common-mode
loops start settled. The window ends at one registered edge, at the later of eight gated
clocks and a twice-synchronised bias-ready, and closes while phase 1 is high, so no line
glitches. Conversions start there and VALID rises six clocks later: the window counter,
stopped at eight, counts on to fourteen once the window has ended, and stops again.

Simulation
----------

Every simulation runs with ``rshunt = 1e12`` (signoff/dunpac.toml), which gives each
node 1 pA per volt to ground. Without it the operating point of the whole converter in
power-down does not converge, because many nodes have only capacitors and open switches
on them. The whole-converter benches start from zero with power-down asserted
(``uic``) and release it after 50 ns (200 ns in the wake benches), which avoids an
operating point that took minutes.

The loop-gain benches (``ota_ac``, ``sah_ac``) first run the switched circuit in its
amplify or hold phase, starting inside the wake window, where every node has a DC path.
The AC runs then take their operating point from DC paths that hold the summing nodes,
the output and the CMFB control node where the transient left them. ngspice's transient
fallback for the operating point (``optran``) is turned off in these benches and in
``ota_step``, so a point that Newton, gmin or source stepping cannot reach stops the run.
The model's S/H and MDAC runs keep the fallback for their small-signal point, bounded by
its 20 mV check, because one mismatch sample at slow needs it.
Each margin is the angle of -T at the last 0 dB crossing, wrapped into (-180, 180] deg.

The kit's cap_cmim model has no bottom-plate parasitic. In the MDAC and sample-and-hold
arrays and in the OTA it comes from the extraction of the drawn cells. Every other
cap_cmim of the macro (bias line and guard capacitors, the clock generator's lead and
deadline RCs, the 0.25 V line, the ladder taps and the reference decoupling) has its bottom
plate on VSSA, or on VDDA for the vbp line, so that parasitic lies between the rails and
loads no signal node. Those schematics therefore carry no estimate for it.
