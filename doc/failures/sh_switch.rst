Sample-and-hold input switch
============================

On-resistance spread over the input range
-----------------------------------------
The input switch must vary by no more than 220 ohm over 0.30 to 0.80 V at ss, 1.08 V and
-40 C (row sh_switch_spread, ``tgate_sh_ron`` at slow), because the tracking lag that the held
sample freezes follows Ron(v). The first cut was a 48u/64u transmission gate at L = 0.3u
with the pmos well on vdd, which gave 331 ohm. Ron peaks at 0.65 V (372 ohm), where the
nmos is nearly off and the pmos carries the sample with 0.43 V of source-to-well bias.

We tried two remedies in a sweep of the same devices at the slow corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Switch
     - Spread at slow, ohm
   * - 1
     - 48u/64u, pmos well on vdd
     - 331
   * - 2
     - 48u/64u, pmos in a well of its own tied to the input side
     - 192

Widening alone would need about 1.5 times the gate area (72u/96u) and the same again on
the phase lines, so we kept the size and took the body effect away. The pmos well now sits
on the input, which is driven by the host through 50 ohm, and its junction to the
substrate (about 25 fF, an estimate in the sample-and-hold until it is drawn) loads the
source side only. In the hold phase the bottom plate can sit up to 0.5 V above the input,
which biases the pmos drain junction forward into its well. That current is drawn from
the OTA output, not from the summing node, so it loads the amplifier and leaves the held
charge alone.

Loop-gain bench left on the old port list
-----------------------------------------
When the switch's PMOS well moved to the input side, ``tgate_sh`` lost its vdd port, but
``sah_ac`` still passed six nodes, so ngspice stopped every run with too many parameters
for the subcircuit and the sah_phase_margin row had no value. The bench now passes the
five ports that ``circuits/sah.spice`` passes.
