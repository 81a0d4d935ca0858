DUNPAC datasheet
================

DUNPAC is an 8-bit, 25 MS/s pipelined ADC hard macro in IHP SG13G2 (sg13_lv devices). It
converts a 1.0 Vpp differential input from one 1.08 to 1.32 V supply over -40 to 85 C,
sleeps between bursts with its clock running, and gives valid codes within 1 us of
power-down release. References and the clock come from the host, and the bias is made
inside. A bottom-plate sample-and-hold feeds six 1.5-bit stages and a 2-bit flash, and
the correction logic on VDDD forms the output code with a latency of 4.5 clocks.

Every figure below names the bench that made it and says whether it comes from the
transistors or from the model. Transistor figures are from the schematic of the whole
converter, in which every stage is the extraction of the drawn first stage and the S/H's
drawn cells (OTA, capacitor array, input, flip and summing-node switches) are their
extracted netlists. The bias, clock generator, 0.25 V line, ladder and flash register are
schematics. Model figures are from the Python model of the pipeline, whose parameters
come from block runs of the same netlists at the same corner. Unless a row says otherwise,
all figures are from the run of ``.ci/run`` on a clean clone of commit ba4c470 on
2026-12-24, whose full table is in the README.

Corners: tt (1.2 V, 27 C), slow (ss devices, worst-case passives, 1.08 V, -40 C) and fast
(ff devices, best-case passives, 1.32 V, 85 C).

General
-------

.. list-table::
   :header-rows: 0

   * - resolution
     - 8 bits, offset binary
   * - sample rate
     - 25 MS/s, one clock a sample
   * - input range
     - 1.0 Vpp differential (Vr = VREFP - VREFN = 0.5 V), 1 LSB = 3.906 mV
   * - pipeline latency
     - 4.5 clocks (180 ns) from the sampling edge to D[7:0]
   * - supply
     - VDDA = VDDD, 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10 24

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source (bench)
   * - SNDR, 12.49 MHz at -0.5 dBFS, noise estimate from .noise on, dB
     - 48.87
     - 48.57
     - 48.45
     - 45 (stretch 47)
     - model, nominal devices (model, row model_sndr_corners)
   * - SNDR over five mismatch samples, same tone, dB
     -
     - 48.13 to 48.34
     -
     - 45 at slow (stretch 47)
     - model (model, rows model_sndr and model_sndr_stretch)
   * - SNDR with the noise term off, dB
     - 49.37
     - 48.78
     - 49.25
     -
     - model (model)
   * - ENOB, bits
     - 7.83
     - 7.78
     - 7.76
     -
     - model, from the SNDR with noise (model)
   * - input-referred noise, estimate from .noise, uV rms
     - 413
     - 322
     - 499
     -
     - model (model)
   * - largest DNL, LSB
     - 0.18
     - 0.16
     - 0.22
     -
     - model, sine histogram of 2^18 samples (model)
   * - largest INL, LSB
     - 0.20
     - 0.18
     - 0.26
     -
     - model, same histogram (model)
   * - SNDR of a 64-sample near-Nyquist record, transistors against model with noise off, dB
     - 48.42 against 49.95, difference 1.54 (missed, signoff/pending)
     -
     -
     - 1.5 (difference)
     - schematic with the drawn cells extracted, and model (agreement, row model_agreement)
   * - ramp across both first-stage thresholds
     - monotonic, 95 codes
     - monotonic, 95 codes
     - monotonic, 95 codes
     - no reversal, 90 to 102 codes
     - schematic, drawn cells extracted (convert)
   * - active power at 25 MS/s, every supply and reference pin, mW
     - 4.64
     -
     -
     - 9 at tt
     - schematic, drawn cells extracted (power)
   * - power-down current, clock running, every supply and reference pin, uA
     -
     -
     - 5.45
     - 10 at fast
     - schematic, drawn cells extracted (sleep)
   * - wake-up, DC input at three-quarter scale, ns
     - 630.5
     - 631.4
     - 630.5
     - 1000 (stretch 400, missed)
     - schematic, drawn cells extracted (wake)
   * - wake-up, DC input at +Vr/3, ns
     - 630.5
     - 631.4
     - 630.5
     - 1000
     - schematic, drawn cells extracted (wake_third)
   * - wake-up after power-up, ns
     - 630.5
     - 631.4
     - 630.5
     - 1000
     - schematic, drawn cells extracted (powerup)
   * - VALID rise after release, ns
     - 670.5
     - 670.5
     - 670.5
     - no code with VALID high more than 1 LSB off (0 found)
     - schematic, drawn cells extracted (wake, wake_third, powerup)
   * - bias start-up to within 2 % of final, ns
     - 130.9
     - 167.0
     - 110.1
     - 500
     - schematic of the bias and the 0.25 V line (bias_startup)

Wake-up is counted from the fall of PD to the first code after which every code lies
within 1 LSB of the settled code, for a DC input at three-quarter scale (+0.252 V, wake)
and at +Vr/3 (wake_third). VALID rises one clock after the first good code and stays high
until PD is asserted. No code read with VALID high was
outside 1 LSB of the settled code in any of the wake, wake_third and powerup runs.

Power-down current is the mean over the last ten clocks of a 3 us record with PD high and
the 25 MHz clock running, from every supply and reference pin (sleep bench). Over those
ten clocks it moved 0.26 % from the ten before (row sleep_settled), so the figure is
leakage, not charging. Of the 5.45 uA, 3.88 uA flows from VDDA, 1.43 uA from VDDD (the
routed correction logic, held in reset with its clock stopped), 0.12 uA from VCM,
0.02 uA from VREFN and 0.01 uA from VREFP.

Active power is the mean over ten clocks of conversion at tt of a 3.125 MHz sine of
0.48 V differential amplitude (power bench): 4.52 mW from VDDA, 0.058 mW from VDDD and
0.054 mW from the references.

Area
----

The first stage is drawn whole (OTA, capacitor array, twelve transmission gates, two
summing-node switches, two comparators and the stage decoder) and takes 17807 um2
(125.1 um by 142.3 um), the layout area that its own sign-off configuration printed in the
CI run above. The other five stages are the same cell.

The macro is not drawn whole, so its area is an estimate, about 0.26 mm2 (260081 um2),
printed by ``python3 -m tools.area_estimate --logic-um2 7887`` from the same run's cell
reports. It counts:

- each drawn cell at its layout area (six stages, and the S/H's OTA, capacitor array, two
  input switches, two transmission gates and two summing-node switches, and the flash's
  three comparators);
- each other cell at twice the drawn area of its devices (the 30 pF decoupling of the
  0.25 V line, 40092 um2, and the ladder, 19197 um2, are the largest);
- the correction logic at its routed core from the flow, 7887 um2;
- the sum of the cells, 200062 um2, times 1.3 for the wiring between them.

The six stages alone are 106842 um2, 41 % of the estimate.
Both factors, 2.0 and 1.3, are assumptions and not results of a layout.

Timing
------

.. image:: datasheet_timing.png
   :alt: PD, D[7:0] and VALID after power-down release at tt

The figure is drawn by ``tools/datasheet_plots.py`` from the wake run at tt of the CI run
above (transistors, with the correction logic in Icarus beside them). PD falls at 100 ns.
D[7:0] reads 0 while the logic is held in reset, then the codes of the wake window, and
the settled code from 630.5 ns after release on. VALID rises 670.5 ns after release.

.. list-table::
   :header-rows: 1

   * - Event
     - Timing
   * - sampling instant of sample n
     - falling CLK edge t_n
   * - D[7:0] of sample n
     - changes after the rising CLK edge at t_n + 4.5 clocks and holds for one clock
   * - host capture of D[7:0]
     - on the next rising CLK edge; the logic's flow constrains D to leave at least 20 ns
       of that clock for the host's wiring and setup
   * - first CLK edge that the macro uses after PD falls
     - PD's fall passes two synchroniser flops on CLK, the clock gate then opens, and the
       wake window starts on the next phase 1
   * - wake window
     - ends at the later of eight gated clocks and a twice-synchronised bias-ready
   * - VALID
     - rises six clocks after the window ends and falls within 1 ns of PD rising (0.63 ns
       at tt, review of the correction logic)

In power-down the logic is held in reset, so D[7:0] reads 0 and VALID is low.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog in
     - differential input, common mode VCM, +-0.25 V a side, 1.0 Vpp differential full
       scale
   * - VREFP, VREFN
     - analog in
     - references, 0.80 V and 0.30 V (Vr = VREFP - VREFN = 0.5 V), each decoupled by
       2 pF inside
   * - VCM
     - analog in
     - 0.55 V, input and output common mode of every stage, decoupled by 2 pF inside
   * - CLK
     - in
     - 25 MHz sample clock, 45 to 55 % duty cycle; the input is sampled on the falling
       edge
   * - PD
     - in
     - power-down, active high, asynchronous; resets the logic and the registers
   * - VALID
     - out
     - high while D[7:0] carries good codes after release
   * - D7 ... D0
     - out
     - output code, offset binary (0 at -Vr, 255 at +Vr), on VDDD levels
   * - VDDA, VSSA
     - supply
     - analog blocks and the clock generator
   * - VDDD, VSSD
     - supply
     - the correction logic and its output register

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - VDDA, VDDD
     - 1.08 to 1.32 V, one supply brought to separate pins, joined outside the macro.
       The decision lines and the reset cross from VDDA to VDDD without a level shifter.
       With VDDA at 1.08 V and VDDD at 1.32 V the logic's reset inverter is held partly
       on in power-down (0.68 uA more, review of the correction logic), so VDDD must not
       be a supply of its own. Every bench holds the two equal.
   * - temperature
     - -40 to 85 C
   * - VREFP, VREFN, VCM
     - 0.80 V, 0.30 V and 0.55 V from the host, each through up to 20 ohm
   * - input source
     - up to 50 ohm a side
   * - clock
     - 25 MHz, edges of 200 ps (as in every bench), 45 to 55 % duty cycle (stage and
       wake benches run at both ends at slow, design note "Crossings of the operating
       ranges")
   * - D[7:0] load
     - 20 fF a pin in every bench

Power-up sequence
-----------------

PD must be held high while VDDA, VDDD and the references ramp, and released only once
the supplies are within their range. PD high resets the release synchroniser, the window
and VALID counters, the decision registers, the correction logic and the bias start-up
latch, so the macro leaves power-down in the same state after power-up as after any sleep.
With PD low during the ramp those registers wake in an unknown state, and a window can be
skipped or VALID can rise over unsettled codes. The macro has no power-on reset of its own.

The powerup bench ramps every supply, reference and input from zero in 500 ns with PD
following the supply, and releases PD 200 ns after the ramp. Its wake-up is counted from
that release (rows powerup and powerup_valid_codes). Every code lay within 1 LSB of the
settled code from 630.5 ns (tt, fast) and 631.4 ns (slow) on, and no code read with VALID
high was bad.

Curves
------

Each plot is drawn by ``python3 -m tools.datasheet_plots build/signoff/dunpac`` (``make
datasheet-plots``) from the run folder of the CI run above.

.. image:: datasheet_wake.png
   :alt: output code against time after power-down release at each corner

Output code against time after power-down release, DC input at three-quarter scale, at
each corner (transistors, wake bench), read a quarter clock after every rising CLK edge.
Filled markers are codes read with VALID high. The codes before 630 ns are those of the
wake window, with VALID low.

.. image:: datasheet_sndr.png
   :alt: model SNDR against input frequency at each corner

Model SNDR against input frequency at -0.5 dBFS, with the noise estimate from .noise at
each corner and without it at fast, nominal devices (model bench).

.. image:: datasheet_linearity.png
   :alt: model DNL and INL against code at tt

Model DNL and INL from a sine-wave histogram of 2^18 samples at tt, noise estimate on
(model bench).

Layout
------

The first stage and its drawn cells, from ``layout/pictures.py`` (``make pictures``), drawn
from the GDS that the layout scripts write. Each passed DRC and LVS in its own sign-off
configuration in the CI run above. The macro is not put together yet, so it has no layout
of its own.

.. image:: layout_stage.png
   :alt: the first stage, OTA at the bottom, capacitor array and gates in the middle, comparators and decoder at the top

.. image:: layout_mdac_caps.png
   :alt: capacitor array of one stage

.. image:: layout_ota.png
   :alt: first-stage OTA

.. image:: layout_comparator.png
   :alt: comparator
