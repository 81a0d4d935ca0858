Decision register and DAC decoder failures
==========================================

Complement select too slow
--------------------------
The complement lines were driven through a nand2 and two inverters, three stages from
dl. They reached half swing 0.31 ns after dl at the slow corner, against 0.3 ns. Each
complement now has a wide nand2 of its own, one stage from dl, which takes 0.21 ns.

Power-down leakage of the drivers
---------------------------------
With plain drivers the register drew 194 nA in power-down at the fast corner, mostly
through the off pmos of the select drivers. The select pull-ups now run from a sleep
header at l=0.3u, enz is forced low by pd so that every nand has two off devices in
series, and the enable pmos are at l=0.2u and 0.3u. The current is now 49 nA.

Slow release at the end of dl
-----------------------------
With a 1u driver nmos and 1u nand pmos the select took 0.83 ns to turn off after dl
fell at the slow corner, longer than the non-overlap gap. A 3u driver nmos and 4u nand
pmos bring this to 0.33 ns.

Dip on the D = 0 complement
---------------------------
With decisions arriving 0.5 ns before dl at the slow corner, daczb dipped by 100 mV
when dl rose, because enz came through the enable inverter and was still falling. enz
is now a nor3 of the held nodes, one stage sooner, and the dip is gone (10 mV of
coupling is left). With 1.5u pmos that nor3 loaded the held nodes, and through the open
master gate the comparator output, enough to slow the comparator from 0.63 ns to 0.68 ns;
at 0.5u the decision takes 0.65 ns.

Bench: power-down current read too high
---------------------------------------
Measured 8 ns after pdb fell, the power-down current read 336 nA at the fast corner. The
header's virtual supply and the stack nodes settle over about 400 ns. The bench now
takes the current from 700 to 800 ns in a second, coarse run.

Bench: glitch figure compared line names
----------------------------------------
The stage_decoder bench printed a glitch of 1107 mV at the slow corner (and at ss, -40 C
with bcs passives), against 10 mV at tt. The deck chose each line's intended state with
``if $select eq dacp``, and ngspice compares the node vectors of the two names there, not
the strings. At some corners that test marked the wrong line as the selected one and
measured a line that was meant to be off as if it had to stay on. The loop now runs over
the decisions (1, 0, -1) and sets the line name from them. The selected line is judged up
to 0.5 ns before dl starts to fall. The figure is now 10.6 mV at slow, 10.0 mV at tt and
9.0 mV at fast (``signoff sim signoff/dunpac.toml stage_decoder --corner C``, schematic).
