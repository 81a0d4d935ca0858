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

The top level (``circuits/dunpac.spice``) has the architecture's ports. Until the
correction logic is built, the stage bits and the flash bits are brought out in place of
D[7:0].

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
   * - b1p, b1n ... b6p, b6n
     - out
     - stage decisions (D = +1: bkp high, D = -1: bkn high), each held for one clock
       from its DAC deadline
   * - f1, f2, f3
     - out
     - flash thermometer bits (above -Vr/2, 0, +Vr/2), registered
   * - vdda, vssa
     - supply
     - every block at present
   * - vddd, vssd
     - supply
     - the correction logic, when built

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - ota
     - two-stage Miller OTA, PMOS input pair (40u/0.3u) on 76 uA, cascoded NMOS second
       stage at 275 uA a side, 384 fF Miller capacitors with 1.6 kOhm nulling resistors.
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
and 5 and of the flash change about 0.5 ns after CLK rises; those of stages 2, 4 and 6
about 0.5 ns after CLK falls. The correction logic, when it is built, is to capture the
first group on the falling CLK edge and the second on the rising edge, half a clock after
each change, with those inputs constrained in its flow and its RTL run on decision
waveforms recorded from the transistors. Until then the convert bench's post script reads
each register a quarter of a clock after its deadline.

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
Each margin is the angle of -T at the last 0 dB crossing, wrapped into (-180, 180] deg.
