Bias, vcmi line and threshold ladder
====================================

Three cells make the references of the macro: ``bias`` drives the mirror-gate
lines vbp and vbn, ``vcmi_gen`` makes the 0.25 V summing-node line, and
``ladder`` makes the comparator thresholds. All three are cut in power-down.

Bias
----
The core is a beta multiplier. A unit NMOS diode (w=1u l=1u) and a K = 4 device
with a 46-square rppd resistor (11.9 kOhm) in its source set 10 uA a branch at
tt, mirrored by unit PMOS devices (w=2u l=1u). The current follows 1/(mu R^2),
so it is 5.8 uA at the slow corner and 15.6 uA at the fast one while gm stays
near 1/R.

Each line is a diode of the convention units, fed by copies of the core. vbp
has four PMOS units (40 uA at tt) and vbn two NMOS units (20 uA). Both lines
get 1 pF of cap_cmim inside the cell, vbp to vdd and vbn to vss.

On release a start-up device injects current from pg into nb until the core is
at about half its final current. At the same time a kick branch is joined to
each line: 16 PMOS diode units with 16 NMOS feed units on vbp, four of each on
vbn. Because the kick has its own diode it pulls the line towards the same
voltage as the main driver and cannot overshoot.

Two replica comparisons end the kick. A two-unit PMOS on vbp is compared with
80 % of two core units, and a one-unit NMOS on vbn with 80 % of one core unit.
When both lines pass 80 % the kick latch sets, the kick branches are cut, and
an rppd-cap_cmim delay (about 140 ns at tt) starts. ready rises at the end of
that delay. The 80 % point keeps the comparison clear of the several percent of
mismatch that single units have, and the delay covers the main driver finishing
the last 20 %. An rppd time constant tracks the line time constant, since the
core holds gm near 1/R.

Only the kick feeds and the comparison references hang on kgn and kgp,
which follow nb and pg through passes. When the kick ends the passes open three
gate delays before the clamps turn those devices off, so their channel charge
never reaches the core.

In power-down vbp is clamped to vdd, vbn to vss, nb to vss and pg to vdd. The
resistor branch, the vbp feed, the kick feed and the vbn replica have series
cuts, because an l=1u NMOS leaks about 12 nA per um at the fast corner.

.. list-table:: bias ports
   :header-rows: 1

   * - Port
     - Meaning
   * - vbp
     - PMOS mirror-gate line, a w=2u l=1u PMOS from vdd carries 10 uA at tt, clamped to vdd in power-down
   * - vbn
     - NMOS mirror-gate line, a w=1u l=1u NMOS to vss carries 10 uA at tt, clamped to vss in power-down
   * - ready
     - high once the lines are settled, low in power-down, asynchronous
   * - pd, pdb
     - power-down, active high, and its complement
   * - vdd, vss
     - analog supply

vcmi line
---------
No threshold or current times resistance holds 0.25 V within 10 mV over the
corners, so the line is taken from the host reference. Six equal 720 ohm rppd
units divide VREFN by 5/6, the lowest unit being shortened by the 62 ohm of the
NMOS cut switch. The output resistance is 600 ohm, the divider draws 69 uA from
VREFN, and 30 pF of cap_cmim holds the step of a sampling phase. In power-down
the cut opens and vcmi rests at VREFN, 50 mV from its working value.

The cell therefore has a vrefn port and no bias, supply or pd port. Its port
list is ``vcmi_gen vcmi vrefn pdb vss``.

.. list-table:: vcmi_gen ports
   :header-rows: 1

   * - Port
     - Meaning
   * - vcmi
     - 0.25 V line to the summing-node switches
   * - vrefn
     - VREFN from the host (0.30 V)
   * - pdb
     - low in power-down
   * - vss
     - analog ground

Ladder
------
Eight 2 kOhm rppd segments run from VREFP to VREFN, 31 uA at tt. The cut switch
(w=40u l=0.13u) sits at the VREFN end, where its gate is 0.3 V below its source
in power-down. The lowest segment is shortened by its on-resistance at tt
(29 ohm). Each tap has 2 pF of cap_cmim to vss. The vdd port is not used.

Results
-------
All figures are from schematic simulation with ``signoff sim`` at one corner
each, nominal devices unless noted.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - slow
     - fast
     - Target
   * - bias_startup.ready_ns
     - 130.9
     - 167.3
     - 110.1
     - 500 (locked), 300 aimed
   * - bias_startup.flag_ns
     - 198.5
     - 262.0
     - 156.3
     - after ready_ns
   * - bias_startup.flag_early
     - 0
     - 0
     - 0
     - 0
   * - bias_startup.iref_ua
     - 9.96
     - 5.78
     - 15.63
     - 10 at tt
   * - bias_startup.idd_ua
     - 81.8
     - 49.2
     - 126.6
     -
   * - bias_startup.vcmi_v
     - 0.2489
     - 0.2490
     - 0.2488
     - 0.25 +- 0.01
   * - bias_startup.vcmi_ns
     - 37.2
     - 44.3
     - 30.6
     - 300
   * - bias_sleep.idd_pd_ua
     - 0.002
     - 0.0001
     - 0.096
     - bias 0.3, vcmi 0.2 at fast
   * - vcmi_load.vcmi_step_mv
     - 3.90
     - 3.51
     - 4.33
     - 5
   * - vcmi_load.vcmi_train_mv
     - 4.99
     - 5.11
     - 4.82
     -
   * - ladder_taps.tap_error_mv
     - 0.015
     - 0.67
     - 0.13
     - 1 at tt
   * - ladder_taps.ladder_ns
     - 153
     - 183
     - 125
     -

At fast the power-down current splits into 85 nA of bias, 11 nA through the
vcmi cut and 0.1 nA through the ladder cut. With ten mismatch samples at each
corner, flag_early stayed 0 and ready_ns reached at most 190 ns (slow).

The load in bias_startup is 4.2 mA worth of l=1u PMOS mirrors on vbp (7.4 pF)
and 0.7 mA of NMOS mirrors on vbn (0.6 pF). vcmi_load assumes that every
summing node returns from its amplify phase 25 mV above vcmi, all in the same
direction. vcmi_step_mv is one sampling phase, and vcmi_train_mv a train of
them, which that assumption turns into a steady 4.4 uA load.

Area
----
The cap_cmim area is 2660 um2 in bias (4 pF), 19980 um2 in vcmi_gen (30 pF)
and 9330 um2 in the ladder (14 pF). The transistors and resistors add little
to that.

Open points
-----------
- The bias current rises by about 20 % from 1.08 V to 1.32 V at tt.
- Comparator kickback on the taps is not simulated.
- The vcmi_gen port list differs from the plan and must be wired to VREFN.
