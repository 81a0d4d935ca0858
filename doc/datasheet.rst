DUNPAC datasheet
================

8-bit, 25 MS/s pipelined ADC hard macro in IHP SG13G2 (sg13_lv devices), 1.0 Vpp
differential input, supply 1.08 to 1.32 V, -40 to 85 C. Every figure below is at
transistor level, from the bench and corner named, in the run of ``signoff run
signoff/dunpac.toml`` on a clean clone of 2026-12-23 that the README's table gives. In
that run the drawn cells of the first stage (OTA, comparator, capacitor array, MDAC and
summing-node switches) are their extracted netlists, and the other cells are schematics.

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Bench, corner
   * - wake-up, power-down release to every later code within 1 LSB, input +0.252 V
     - 610.50 ns (tt), 610.84 ns (slow), 610.50 ns (fast)
     - 1000 ns
     - wake, each corner
   * - wake-up, input +Vr/3
     - 610.50 ns (tt), 610.84 ns (slow), 610.50 ns (fast)
     - 1000 ns
     - wake_third, each corner
   * - VALID after release
     - 690.50 ns (tt), 690.85 ns (slow), 690.50 ns (fast)
     - after the first good code
     - wake, each corner
   * - active power, 25 MS/s, every supply and reference pin
     - 6.08 mW (tt): 6.01 mW from VDDA, 0.064 mW from the references
     - 9 mW
     - power, tt
   * - power-down current, clock running, every supply and reference pin, mean of the last
       ten clocks of a 3 us record
     - 3.85 uA (fast): 3.46 uA from VDDA, 0.07 uA from VREFP, 0.06 uA from VREFN,
       0.25 uA from VCM
     - 10 uA
     - sleep, fast
   * - area
     - not known until the whole macro is drawn; the drawn cells of one stage add up to
       10613.4 um2 (extracted layout, without the stage decoder and the wiring between
       cells)
     -
     - signoff/CELL.toml of each drawn cell

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - VDDA
     - 1.08 to 1.32 V
   * - VREFP, VREFN, VCM
     - 0.80 V, 0.30 V, 0.55 V from the host, each through up to 20 ohm
   * - input
     - common mode VCM, +-0.25 V a side, through up to 50 ohm a side
   * - clock
     - 25 MHz, 200 ps edges
   * - pipeline latency
     - 4 clocks from the sampling instant to the last stage bit; VALID rises 6 clocks
       after the wake window ends

Power-up sequence
-----------------

PD must be held high while VDDA, VDDD and the references ramp, and released only once
the supplies are within their range. PD high resets the release synchroniser, the window
and VALID counters, the decision registers and the bias start-up latch, so the macro
leaves power-down in the same state after power-up as after any sleep. With PD low during
the ramp those registers wake in an unknown state, and a window can be skipped or VALID
can rise over unsettled codes. The macro has no power-on reset of its own.

The powerup bench ramps every supply, reference and input from zero in 500 ns with PD
following the supply, and releases PD 200 ns after the ramp. Its wake-up is counted from
that release (rows powerup and powerup_valid_codes).
