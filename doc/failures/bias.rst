Bias, vcmi and ladder: design failures
======================================

Ready comparator never tripped
------------------------------
The first ready flag compared a replica of the vbp line with 98.5 % of the core
current, using plain l=1u current sources on one node. The output resistance of
those devices is too low, so the node settled at 0.41 V (and its vbn twin at
0.63 V) and neither crossed the logic threshold. A 1u x 1u unit also has several
percent of current mismatch, so a threshold that close to 100 % could deadlock
the flag or fire it early. We moved the trip point to 80 % and let a settling
guard cover the rest.

Kick shut-off disturbed the core
--------------------------------
The kick feeds had their gates on the core nodes nb and pg. When the kick was
cut, their drains collapsed, the devices entered triode and dumped channel
charge into nb and pg. The core current stepped by about 10 % and took 50 ns to
recover, after ready had already risen. The kick feeds, comparator references
and guard now sit on separate gate nodes (kgn, kgp) behind passes that open
three gate delays before the clamps switch the devices off.

Guard node idled at mid-supply
------------------------------
Once the guard current source was switched off, its capacitor stayed at about
0.63 V, at the threshold of the inverter that reads it. The inverter drew
10 uA of crossing current for good. A weak keeper now pulls the node to the
rail once the inverter has switched.

Kick pass too resistive at the slow corner
------------------------------------------
The pass that joins the kick branch to vbp was a 4u minimum-length tgate. At
ss, 1.08 V and -40 C both of its devices are nearly off around 0.6 V, so the
kick feed pulled its own node down and the kick diode supplied the feed instead
of the line. The vbp slew took 80 ns instead of 40 ns. The pass is now 8u/16u
at l=0.3u, where the thresholds are lower.

Replica edge on vbn after the kick
----------------------------------
At the end of the kick the vbn replica of the comparator went from saturation
to triode and moved about 1 fC onto vbn, a 1.7 % current step at the slow
corner, just after the flag. The replica was reduced to one unit and vbn got
1 pF of local decoupling.

Kick equilibrium differed from the line driver under mismatch
-------------------------------------------------------------
The kick branch (16 units) and the line driver (2 units) settle to different
currents once mismatch is drawn. With the kick held until ready, the line
drifted by up to 4 % after the kick was cut, and the flag rose early in about
half of ten mismatch samples at tt. The kick now ends at the 80 % comparison,
the vbp driver was doubled to four units so that it finishes the last 20 %
alone, and the guard waits for it.

Guard delay did not track the line
----------------------------------
A guard made of a unit current into a capacitor scales as 1/I, which spans more
than 2x over the corners, while the line time constant stays nearly constant
because the core holds gm near 1/R. The flag margin was 8 ns at the fast corner
and 137 ns at the slow one. The guard is now an rppd times cap_cmim delay, which
tracks the core resistor.

Kick feed leaked in power-down
------------------------------
The 16u, l=1u kick feed sat with its drain near vdd in power-down. At ff, 85 C
and 1.32 V an l=1u NMOS leaks about 12 nA per um (a 0.13u one about 2 nA per
um), so the bias drew 260 nA. Series switches in the kick feed and in the vbn
replica and a shorter start-up injector brought it to 85 nA.

Start-up released too early
---------------------------
The start-up detector released the injection at about 10 % of the final
current, and the core then crept up on its own loop gain for 50 ns. A weaker
detector (a fifth of a unit) now holds the injection to about half the final
current, and the injector moved to l=0.3u, where its threshold is lower at the
slow corner.

Unit mirror read 15 % high in the bench
---------------------------------------
The first bench biased the vbn unit mirror with its drain at the supply. At
l=1u the output conductance made it read 15 % above the vbp mirror. Both unit
mirrors now sit at 0.6 V, near the drain voltage of a real mirror.

Bias current follows the supply
-------------------------------
At tt the unit-mirror current on vbp is 8.97 uA at 1.08 V and 10.85 uA at
1.32 V, and at the slow corner it rises from 5.78 uA to 7.28 uA when the supply
is raised to 1.32 V. The beta multiplier multiplies the mirror error that the
drain voltages set, by about 3 at its operating point. Doubling the length of
the core and its copies to l=2u only brought this to 9.10 to 10.68 uA and made
the start slower (244 ns at 1.08 V), so it was not kept. Cascoded mirrors are
the next step. This one is still open.
