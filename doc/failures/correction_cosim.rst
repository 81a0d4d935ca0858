Correction logic beside the transistors
=======================================

Time step tightened by the XSPICE devices
-----------------------------------------
The first whole-converter run with the d_cosim logic took twice the work of the same deck
without it. A copy of the convert deck cut to 1000 ns, at tt, needed 49602 iterations and
13745 time points against 25981 and 6145 with a subcircuit of bare input loads in place
of the logic.

Cause: ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an
XSPICE device, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices").

Fix: the convert, wake, wake_third and powerup decks set the control variable
``xtrtol=7``, which keeps the default. The same 1000 ns copy then needed 26066
iterations and 6172 time points, and 309.1 s of analysis time against 302.6 s without the
logic (2.1% more, and 2.4% in a second pair run side by side).

Top-level ports left over in the powerup deck
---------------------------------------------
The powerup deck still instantiated the top level with the stage and flash bits as ports
after they had become inner nets, so it could not run. It now uses D[7:0] like the other
whole-converter decks and loads each D pin with 20 fF.

Missing vvp file
----------------
ngspice run alone on a deck whose d_cosim names a vvp file that is not there prints
"Unable to open input file" from Icarus and then hangs. The deck names the file as
``$ROOT/build/logic/correction.vvp``, which signoff replaces by a link in the run folder
and refuses to run without, so a missing ``make logic`` fails the bench at once.
