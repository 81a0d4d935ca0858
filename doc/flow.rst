Correction logic through the OpenROAD flow
==========================================

The correction logic (rtl/correction.sv) goes through the stock OpenROAD flow of
the kit's ihp-sg13g2 platform, and the routed design is then timed by OpenSTA at
the slow and the fast Liberty corner, one corner at a time. The command bench
``flow`` of signoff/dunpac.toml (``python3 -m dunpac.flow``) does both in its own
run folder, and ``make flow`` runs it. It prints the figures of rows
flow_violations, flow_slack_slow and flow_slack_fast.

``make netlist`` runs the same flow once more and turns its routed netlist into
the SPICE subcircuit that the sleep and power benches hold, so that the leakage
and switching of the routed logic count in the VDDD current of the whole
converter.

Constraints
-----------
The constraints are in flow/correction.sdc. Every stage input is timed against
the clock edge on which it is captured, and the code output against the host's
next rising edge.

.. list-table:: port constraints
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 40 ns period, 2 ns uncertainty between opposite edges (setup and hold)
     - 25 MHz with a duty cycle of 45 to 55 %, so a half-period path may get 18 ns
   * - b1p b1n b3p b3n b5p b5n f1 f2 f3
     - input delay 0.3 to 8 ns after the rising edge
     - stages 1, 3, 5 and the flash change after the rising edge and are captured on the falling one
   * - b2p b2n b4p b4n b6p b6n
     - input delay 0.3 to 8 ns after the falling edge
     - stages 2, 4 and 6 change after the falling edge and are captured on the rising one
   * - d[7:0]
     - output delay 20 ns (max) and 0 ns (min) against the rising edge, 20 fF load
     - the host takes D on the next rising edge and keeps half a period for its wiring and setup
   * - rst
     - at most 20 ns to every register, no removal check
     - power-down is released while the logic clock is stopped, and the first edge comes two clocks later

Input delays count from the edge at the clk port, with the clock tree's latency
on the capture side. In the convert bench at tt the decision registers change 2.5 ns
after the logic clock, at the end of the phase and deadline chain of the clock
generator, which is 2.3 times longer at slow (design notes, Timing), so 8 ns bounds
them at every corner. Inputs are driven by sg13g2_buf_2 (rst by sg13g2_inv_4, as
in the clock generator). The SDC also holds the 5 % derate
(``set_timing_derate -early 0.95 -late 1.05``), so the flow repairs against the
same timing that the bench judges.

Flow settings
-------------
flow/config.mk sets the following on top of the platform's defaults.

.. list-table:: flow settings
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, the kit's 1.08 V 125 C and 1.32 V -40 C Liberty
     - the stock flow repairs one corner otherwise
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair with some margin at both corners
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - flow/tracks.tcl, 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - flow/fastroute.tcl, layer adjustment 0.3
     - set together with the tracks above
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - no decap cells
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.65
     - room for the clock tree and the repair buffers

The flow runs with NUM_CORES=2 and ends with its ``finish`` step, which writes
the routed netlist and the parasitics that OpenRCX extracts with the platform's
rules.

Sign-off timing
---------------
After the flow the bench starts OpenSTA (flow/sta.tcl) once for each corner. Each
session loads one Liberty file, the routed netlist, flow/correction.sdc and the
routed SPEF, with the clocks propagated. The bench fails if check_setup reports
anything, if a driver lacks parasitics (the clock tree's dummy loads drive no net
and are passed), or if a report is missing or unreadable. The figure of each
corner is the worse of its setup and hold slack.

The platform has one set of extraction rules, so both corners use the same
nominal parasitics. The 5 % derate on nets stands in for the RC spread.

The route figure is the count of detailed-route markers in the router's DRC
report, which must agree with the router's own final count.

Results
-------
Run: ``signoff sim signoff/dunpac.toml flow --corner tt`` with the 8 ns input window,
52 s on this machine. The figures are of the routed layout with its extracted
parasitics.

.. list-table:: flow results
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - setup slack, ns
     - 9.645
     - 9.865
   * - hold slack, ns
     - 0.261
     - 0.111
   * - worst slack (row figure), ns
     - 0.261
     - 0.111
   * - detailed-route markers
     - 0
     -

At both corners the worst setup path runs from f3 to the flash register, which
the falling edge captures. The worst hold path at both corners is in the stage 3 delay chain,
from one falling-edge register to the next. The rst bound holds with 18.7 ns to
spare at slow.

.. list-table:: routed design
   :header-rows: 1

   * - Item
     - Count
     - Area, um2
   * - flip-flops (sg13g2_dfrbpq_1)
     - 40
     - 1959.6
   * - logic cells
     - 52
     - 524.4
   * - clock buffers and the tree's clock inverters
     - 35
     - 283.0
   * - repair and port buffers
     - 29
     - 210.5
   * - all standard cells, without fill
     - 156
     - 2977.4

The core is 7887 um2 (38 % used) and the die 15899 um2 with the platform's
17.5 um margin for the power rings. The kit has no falling-edge flip-flop, so
each register of the falling-edge group gets its own clock inverter from the
tree.

Netlist for the sleep and power benches
---------------------------------------
``make netlist`` runs the stock flow in build/logic with the same flow/config.mk
and SDC and NUM_CORES=2, by the flow step of dunpac.flow. dunpac.logic_netlist
then converts the final netlist (6_final.v) into build/logic/correction.spice,
the subcircuit ``correction`` in the port order of the top level, with each kit
cell in the port order of the kit's SPICE. signoff supplies every sg13g2 cell at
transistor level. The flow bench runs the flow again in its own run folder, so
the benches and the netlist share no result.

The netlist is the routed design of the table above, with 156 cells and 1828 MOS
devices. It contains the clock tree with its six dummy loads (clkload0 to
clkload5), whose unconnected outputs are left open on nodes of their own, and the
repair and port buffers. The 1381 fill cells (56 sg13g2_fill_1 and 1325
sg13g2_fill_2) are left out because the kit's SPICE gives them no device, and the
file lists them in a comment. The flow's own netlist already omits its
physical-only cells, so the converter also counts the cells of the final DEF and
stops if a placed cell that holds devices (a decap, tap or antenna cell) is
missing. It also stops on an open input, a net without exactly one driver, a
constant on a pin, or two nets that SPICE would read as one node. Pin directions
come from the platform's LEF.

The netlist was checked in ngspice alone, outside the benches.

* At tt with fixed stage bits (digits 2 0 2 1 0 2 and a flash count of 2), D read
  174 nine clocks after reset, the code that the RTL gives.
* At ff, 85 C and 1.32 V, with the clock stopped and reset held, the routed logic
  leaks 1.449 uA. The Yosys netlist that the benches held before leaks 0.980 uA in
  the same deck, so the earlier power-down figure under-reported the logic by
  about a third.

Those decks are not part of the project. Both benches include the file (a missing
file stops the run), load each D output with 20 fF, and hold the logic on VDDD.

.. list-table:: sleep and power with the logic (schematic, drawn cells extracted)
   :header-rows: 1

   * - Figure
     - Routed netlist
     - Yosys netlist
     - Without the logic
   * - sleep idd_ua at fast
     - 5.294
     - 4.826
     - 3.860
   * - of which VDDD, uA
     - 1.434 (27.1 %)
     - 0.965 (20.0 %)
     - 0.000
   * - power active_mw at tt
     - 6.136
     - 6.118
     - 6.077
   * - of which VDDD, mW
     - 0.058 (0.9 %)
     - 0.037 (0.6 %)
     - 0.000
   * - sleep run time, s
     - 540
     - 504
     - 270
   * - power run time, s
     - 740
     - 615
     - 334

Runs of the routed netlist: ``signoff sim signoff/dunpac.toml sleep --corner fast``
and ``signoff sim signoff/dunpac.toml power --corner tt``, once each, side by side,
with other simulations on the machine. The sleep current rises by 0.468 uA and the
whole of that rise is on VDDD. The columns of the Yosys netlist and without the
logic are earlier runs of the same two benches (with ``-j 1``, side by side), the
latter from a copy of the tree in which ``correction`` held only a 1 GOhm resistor
on each output. The earlier CI run (commit b4eefb5) took 376 s and 484 s for the
two benches, without the logic.

In the clean-clone CI run of 8bdbdf5 the same two benches gave 5.383 uA at fast, of
which 1.434 uA from VDDD, and 6.146 mW at tt, of which 0.057 mW from VDDD, and the flow
bench gave the figures of the Results section above (62 s).

The routed logic's power-down leakage at 85 C on the fast corner is 1.43 uA, over
the 1.0 uA planned for it in the power-down budget, while the whole sleep current
stays at 5.29 uA against the specification's 10 uA. Its switching at tt costs
58 uW, against 0.3 mW planned. The routed netlist has 19 % more devices than the
Yosys one (1828 against 1534), and the two runs took 7 % (sleep) and 20 % (power)
longer than with the Yosys netlist, on a machine whose speed moves from run to run.
