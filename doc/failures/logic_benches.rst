Flow bench and logic netlist failures
=====================================

Sleep and power benches without the logic
-----------------------------------------
Once the top level held the instance xlogic of ``correction``, the power bench
stopped at tt with ``unknown subckt: xdut.xlogic ...``, because its deck included
no definition of the logic. The sleep bench had the same cause. Both decks now
include build/logic/correction.spice, which ``make netlist`` writes and the test
target builds before signoff runs. Without the file signoff stops the bench
before ngspice starts (exit 2).

Bench: unknown OpenSTA command
------------------------------
The first OpenSTA script asked for ``report_annotated_parasitics``, which OpenSTA
does not have, so each corner's session stopped with exit 1 and the bench gave no
figure. The command is ``report_parasitic_annotation``, and its list of
unannotated drivers is now checked against the routed netlist.

Sleep and power benches without the routed logic
------------------------------------------------
The sleep and power benches held the Yosys netlist of the correction logic (81
cells), while the design that is built is the routed one from the stock flow (156
cells, with a clock tree of 35 cells and 29 repair and port buffers). Alone at ff,
85 C and 1.32 V, with the clock stopped and reset held, the logic leaked 0.980 uA
as the Yosys netlist and 1.449 uA as the routed one, so the power-down figure
under-reported the logic by about a third. ``make netlist`` now runs the stock
flow in build/logic and converts its final netlist, and flow/netlist.tcl is gone.

Routed netlist: open outputs of the dummy loads
-----------------------------------------------
The converter of the Yosys netlist stopped on the routed netlist with ``input X of
clkload0 is not connected``. It knew a pin's direction only from Yosys's JSON, so
the X output of the clock tree's dummy loads (clkload0 to clkload5, sg13g2_buf_1),
which drives nothing, looked like an open input. The converter now reads the
routed Verilog and takes the directions from the platform's LEF. An unconnected
output gets a node of its own, so the dummy loads stay in the netlist with their
input load and their leakage.
