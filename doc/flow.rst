Correction logic through the OpenROAD flow
==========================================

The correction logic (rtl/correction.sv) goes through the stock OpenROAD flow of
the kit's ihp-sg13g2 platform, and the routed design is then timed by OpenSTA at
the slow and the fast Liberty corner, one corner at a time. The command bench
``flow`` of signoff/dunpac.toml (``python3 -m dunpac.flow``) does both in its own
run folder, and ``make flow`` runs it. It prints the figures of rows
flow_violations, flow_slack_slow and flow_slack_fast.

The same RTL is also synthesised on its own into kit standard cells for the sleep
and power benches (``make netlist``), so that the logic's leakage and switching
count in the VDDD current of the whole converter.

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
``make netlist`` runs Yosys (flow/netlist.tcl) on rtl/correction.sv with the
kit's typical Liberty, ties any constant to the kit's tie cells as the flow does
(this RTL has none) and leaves out the cells that the flow does not use. dunpac.logic_netlist then writes
build/logic/correction.spice, the subcircuit ``correction`` in the port order of
the top level, with each kit cell in the port order of the kit's SPICE. signoff
supplies every sg13g2 cell at transistor level. The netlist has 81 cells
(40 sg13g2_dfrbpq_1, 2360.5 um2) and 1534 MOS devices. It has no clock tree or
repair buffers, so the rst and clock inverters drive 40 and 20 pins.

The netlist was checked once by hand in ngspice at tt, alone, with fixed stage
bits (digits 2 0 2 1 0 2 and a flash count of 2). Eight clocks after reset D read 174,
the code that the RTL gives. That deck is not part of the project.

Both benches include the file (a missing file stops the run), load each D
output with 20 fF, and hold the logic on VDDD.

.. list-table:: sleep and power with the logic (schematic, drawn cells extracted)
   :header-rows: 1

   * - Figure
     - With the logic
     - Without it
   * - sleep idd_ua at fast
     - 4.826
     - 3.860
   * - of which VDDD, uA
     - 0.965 (20.0 %)
     - 0.000
   * - power active_mw at tt
     - 6.118
     - 6.077
   * - of which VDDD, mW
     - 0.037 (0.6 %)
     - 0.000
   * - sleep run time, s
     - 504
     - 270
   * - power run time, s
     - 615
     - 334

Runs: ``signoff sim signoff/dunpac.toml sleep --corner fast -j 1`` and
``signoff sim signoff/dunpac.toml power --corner tt -j 1``, once each, side by
side, with other simulations on the machine. The figures without the logic come
from a copy of the same tree in which ``correction`` holds only a 1 GOhm resistor
on each output, run side by side in the same way. The earlier CI run
(commit b4eefb5) took 376 s and 484 s for the two benches, without the logic.

The logic's power-down leakage at 85 C on the fast corner is 0.97 uA, against
1.0 uA planned for it in the power-down budget, and its switching at tt costs
37 uW, against 0.3 mW planned. The time cost is large. The power run has nearly the same time points with and
without the logic (4598 and 4556), so the 1.84 times longer run (1.87 times for
sleep) comes from evaluating the logic's 1534 devices beside the converter's
1948 at every point.
