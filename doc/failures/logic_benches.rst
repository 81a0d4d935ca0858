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
