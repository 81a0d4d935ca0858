Crossings of the operating ranges
=================================

The tt, slow and fast corners of sign-off move process, supply, temperature and passives
together. We ran each block's shortest bench once more where they pull apart, outside CI,
with ``make crossings``. The corners are in benches/crossings.toml:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply, V
     - Temperature, C
     - Resistors, capacitors, HBT
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs

Each block bench ran as ``signoff sim benches/crossings.toml BENCH --corner
ss_hot,ff_low,ff_cold_wcs,ss_cold_bcs -j 4 --samples 0``, and the stage and wake benches
at both ends of the clock's duty cycle as ``signoff sim benches/crossings.toml BENCH
--corner slow --at duty=0.45,0.55 -j 2``. The drawn cells (switches, capacitor array,
comparator, OTA) are their extracted netlists. The bias, clock generator, vcmi_gen,
ladder and stage decoder are schematics, so signoff labels the rows "on the schematic".
All figures are from the run of 2026-12-23 on the circuit of this change, with nominal
devices (no mismatch).

Rows and figures
----------------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_hot
     - ff_low
     - ff_cold_wcs
     - ss_cold_bcs
   * - tgate_ron, worst on-resistance, ohm
     - 2000
     - 894
     - 476
     - 247
     - 1355
   * - tgate_sh_ron, spread over the input range, ohm
     - 220
     - 131
     - 67
     - 35
     - 192
   * - nswitch_ron, on-resistance, ohm
     -
     - 488
     - 348
     - 188
     - 511
   * - mdac_ratio, Cs/Cf error, %
     - 0.15
     - 0.032
     - 0.039
     - 0.032
     - 0.039
   * - comparator_speed, decision at 10 mV, ns
     - 0.8
     - 0.766
     - 0.493
     - 0.341
     - 0.751
   * - ota_ac, DC gain at zero output, dB
     - 60
     - 65.11
     - 63.85
     - 72.59
     - 68.01
   * - ota_ac, DC gain at +-0.37 V output, dB
     - 60
     - 62.44
     - 60.42
     - 71.92
     - 66.41
   * - ota_ac, phase margin at zero and +-0.5 V output, deg
     - 60
     - 81.4 or more at every crossing
     -
     -
     -
   * - ota_ac, common-mode phase margin, deg
     - 45
     - 79.8 or more at every crossing
     -
     -
     -
   * - ota_ac, output common mode of the AC operating point against the transient's, mV
     - 1
     - 0.15 or less at every crossing
     -
     -
     -
   * - ota_step, error at 16 ns, %
     -
     - 0.059
     - 0.007
     - 0.031
     - 0.006
   * - sah_ac, phase margin, deg
     - 60
     - 73.5
     - 68.3
     - 78.6
     - 65.4
   * - sah_hold, step error at 16 ns, %
     - 0.2
     - 0.0014
     - 0.0008
     - 0.0020
     - 0.0001
   * - sah_hold, held output from its line, mV
     - 1
     - 0.033
     - 0.158
     - 0.013
     - 0.028
   * - bias_startup, ready, ns
     - 500
     - 166.8
     - 129.1
     - 107.1
     - 149.2
   * - bias_startup, ready flags before the currents, count
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias_startup, summing line, V
     - 0.24 to 0.26
     - 0.2491
     - 0.2490
     - 0.2488
     - 0.2489
   * - vcmi_load, summing-line step under a full-scale sample, mV
     -
     - 3.29
     - 3.57
     - 3.73
     - 3.44
   * - ladder_taps, worst tap error, mV
     -
     - 0.52
     - 0.31
     - 0.33
     - 1.00
   * - clockgen_timing, phase 1 fall to phase 2 rise, ns
     -
     - 1.08
     - 0.65
     - 0.54
     - 1.01
   * - clockgen_timing, early lead of phase 1, ns
     -
     - 0.96
     - 0.58
     - 0.47
     - 0.91
   * - clockgen_timing, amplify start to DAC deadline (phase 1), ns
     -
     - 0.79
     - 0.51
     - 0.66
     - 0.61
   * - stage_decoder, decode errors, count
     -
     - 0
     - 0
     - 0
     - 0
   * - stage_decoder, worst glitch on an idle select, mV
     -
     - 11.3
     - 8.9
     - 9.1
     - 10.7
   * - stage_settle, residue error at 16 ns, %
     - 0.2
     - 0.057
     - 0.013
     - 0.027
     - 0.010
   * - stage_settle, residues off the registered decision, count
     - 0
     - 0
     - 0
     - 0
     - 0
   * - stage_settle, memory, mV
     - 1
     - 0.001 to 0.227 over the four, worst at ss_cold_bcs
     -
     -
     -

Every crossing met every row. The stage OTA's gain at a residue of -0.37 V is lowest at
ff_low, 60.42 dB, the case of row ota_swing_gain_low_supply (the fast corner at 1.08 V is
the same point). The first crossing run read 59.90 dB there, at an operating point whose
output common mode lay 23 mV off the switched transient's; ota_ac and sah_ac were run
again at the four crossings after the benches held it (failure note "Operating point
with the output common mode off"), and their figures above are from that run. The
comparator's decision at ss_hot (0.766 ns) comes within 5 % of its limit and is the
slowest of all corners, since the slow corner is cold; its row is judged at the three
corners of sign-off only.

Duty cycle
----------

.. list-table:: slow corner, ``--at duty=0.45,0.55``
   :header-rows: 1

   * - Bench, figure
     - Limit
     - 45 %
     - 55 %
   * - stage_settle, residue error at 16 ns, %
     - 0.2
     - 0.1268
     - 0.1269
   * - stage_settle, memory, mV
     - 1
     - 0.113 to 0.247 over both
     -
   * - stage_settle, residues off the registered decision, count
     - 0
     - 0
     - 0
   * - wake, release to every later code within 1 LSB, ns
     - 1000
     - 608.84
     - 612.84
   * - wake, codes outside 1 LSB with VALID high
     - 0
     - 0
     - 0

Both ends of the duty cycle meet their rows, so no duty-cycle row is kept. The wake
figure moves with the length of the high phase (2 ns either way of the 610.87 ns at 50 %),
since the window closes inside phase 1.

What the first run found
------------------------

The first run of ``make crossings`` stopped at the stage decoder bench, whose glitch loop
compared node vectors where it meant names (failure note "Bench: glitch figure compared
line names"). The bench was mended and the run repeated. On this machine the run
then stopped twice more. signoff refuses corners that set a supply for the capacitor
array's bench, which has none, so its crossing row in benches/crossings.toml says so, as
its own configuration does. And the make target stopped at the first bench that missed a
row (ota_ac, at ff_low), so the later benches never ran; it now runs every bench, prints
every row and fails at the end if any missed.
