DUNPAC datasheet
================

8-bit, 25 MS/s pipelined ADC hard macro in IHP SG13G2 (sg13_lv devices), 1.0 Vpp
differential input, supply 1.08 to 1.32 V, -40 to 85 C. Every figure below is from the
schematic at transistor level, from the bench and corner named (``signoff sim
signoff/dunpac.toml BENCH --corner C``). No block is drawn yet.

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Bench, corner
   * - wake-up, power-down release to every later code within 1 LSB, input +0.252 V
     - 590.5 ns (tt), 591.3 ns (slow), 590.5 ns (fast)
     - 1000 ns
     - wake, each corner
   * - wake-up, input +Vr/3
     - WAKE_THIRD
     - 1000 ns
     - wake_third, each corner
   * - VALID after release
     - 670.5 ns (tt)
     - after the first good code
     - wake, tt
   * - active power, 25 MS/s, every supply and reference pin
     - POWER_MW
     - 9 mW
     - power, tt
   * - power-down current, clock running, every supply and reference pin
     - SLEEP_UA
     - 10 uA
     - sleep, fast
   * - area
     - not known until the layout is drawn
     -
     -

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
