Layout failures
===============

Comparator offset from unequal pair-drain wiring
------------------------------------------------
The first comparator that passed DRC and LVS had -27.7 mV of offset at tt with no
mismatch (comparator_offset, extracted), against -2.0 mV for the schematic, and the
stage_settle case at +0.120 V came out as D = +1. Removing groups of extracted
capacitors in copies of the run showed that the pair drains caused it. The inner fingers
of the input row drain to drainl and the outer ones to drainr, so drainr had the longer
track, which also ran 0.6 um above the refp track (1.4 fF to refp against 0.48 fF from
drainl to refn). The lighter drainl discharged first and the left branch won early.

We moved the drain tracks 1 um clear of the gate tracks, ordered the gate tracks so that
the risers beside each drain riser add up to the same length on both branches, and let
the two drain nets swap tracks at the centre line (one crosses on M4, the other on M2),
so each has the mirror image of the other's neighbours. The offset at tt is now -2.7 mV
with no mismatch.

Comparator decision slowed by single-finger input devices
---------------------------------------------------------
The input pairs were first drawn as eight separate one-finger devices, which doubles the
drain junction of the schematic's shared-drain pairs, and the clock track lay next to
the latchr track only (1.26 fF against 0.57 fF to latchl). The decision at 10 mV took
0.840 ns at slow against 0.8 ns. One eight-finger device with shared drains, and the
clock track midway between the latch tracks at 1 um from each, brought it to 0.787 ns, and balancing the pair drains (above) to 0.784 ns.

Capacitor ratio error from short buses
--------------------------------------
The first array ran each top-plate bus only from the first to the last stub of its side.
The outer units then had half the bus length beside their bottom plate, and one n unit's
bottom-plate tab did not cross the topn bus while the other three did. The Cs/Cf error
was 0.16 to 0.20 % over the corners against 0.15 %. Both buses now span the whole row,
and the error is 0.032 to 0.039 %.

TopMetal1 notch between bus and top plates
------------------------------------------
A top-plate bus 0.6 um from the MIM edge lies 0.9 um from the top plates, which sit 0.3 um
inside the MIM, and the bus, stubs and plates form one polygon. DRC flagged TM1.b (1.64 um
space or notch). The buses now keep 1.34 um from the MIM edge, on both sides of the bus.

Off-grid halves of a unit
-------------------------
Centring 0.42 um TopVia1 and 1.64 um TopMetal1 stubs on half of an 8.165 um unit put the
centre off the 5 nm grid, and snapping each edge gave 0.415 um vias and 1.635 um stubs
(TV1.a, TM1.a). Centres are now taken on the grid first.

Via pads below minimum area
---------------------------
A lone via stack left 0.29 um square pads on M4, under the 0.144 um2 of M4.d. Stretching
every pad then pushed the M3 end pads into the next bottom-plate track (M3.b), so only the
inner pads of a stack are stretched now.

pSD gaps between PCells
-----------------------
Each pmos PCell draws its own pSD, 0.18 um beyond its active area. Devices placed 0.45 um
apart left pSD gaps under the 0.31 um of pSD.b, and the latch pmos row and the SR-latch
pmos row were 0.2 um apart in pSD. One pSD rectangle now covers the latch pmos row, and
the SR-latch row sits 0.4 um higher.

Drawn cell judged on the schematic
----------------------------------
``tgate_ron`` held both the MDAC switch and the S/H switch. Since the S/H switch is not
drawn, signoff judged the MDAC switch's row on the schematic. The bench was split into
``tgate_ron`` and ``tgate_sh_ron``. ``comparator_speed`` has the same trap with its
decision register, which stays, because the bench must load the comparator with its next
stage, so that row is listed in ``signoff/pending`` until the register is drawn.

PCell library outside KLayout
-----------------------------
The kit's PCell library imports psutil to read the process chain, and without it fails
with an AttributeError on pya.Logger, which the klayout module lacks. psutil is in
``requirements.txt``. The library also writes preprocessed modules into the temporary
folder, so the script points that at its own build folder.

OTA common mode upset by clock coupling onto loadgate
-----------------------------------------------------
The first OTA that passed DRC and LVS gave 51.5 dB of DC gain at tt in ota_ac (68.5 dB
on the schematic), with an output common mode 414 mV off in the AC operating point. In
the switched transient the output common mode swung between 0.46 V and 0.59 V each phase,
the summing nodes fell to 0.20 V and the supply current rose by 57 uA. Deleting all
extracted capacitors restored the schematic's behaviour, and so did deleting only the
4.6 fF between loadgate and the clocks. loadgate sets the first-stage load current and
sits behind 150 kOhm, so each clock edge kicked the first-stage common mode, which then
took longer than a phase to settle. The rst spine that fed the equaliser ran beside the
two loadgate spines through the input pair (2.2 fF), and the CMFB PMOS gate risers ran
beside the common-mode resistor's loadgate riser (1.4 fF to phab).

The clocks now cross the cell in a bundle of their own along the bottom edge, reach the
CMFB switches on M4 at the inner side of each block, and the equaliser takes rst from
below. loadgate has 0.35 fF to all clocks together, and ota_ac gives 68.8 dB at tt.

Derived buried layer against the well ties
------------------------------------------
The kit's deck derives nBuLay from every NWell at least 3 um wide, shrunk by 1 um. The
ntap1 ties on the rail above the PMOS current sources carry their own nBuLay, 0.72 um
from the derived one (NBL.b, 1.5 um). Each half's NWell now runs up over the ties, so the
derived layer covers them. A tie placed 0.54 um beside the tail's derived layer made a
notch of the same rule and was moved over it.

Ties against the PCells' pSD
----------------------------
The extra deck flagged an ntap1 whose active area began 0.01 um inside a PMOS PCell's
pSD as an abutted tie (pSD.e), and LVS found a pnpMPA there. The vdd rails were moved up
so that each tie's active area keeps 0.03 um from the pSD (pSD.d1). The same deck also
flagged pSD, EXTBlock and SalBlock gaps under 0.31 um between the common-mode resistor
array and the nulling resistor beside it; the nulling resistor now lies 0.5 um further out.

Capacitor ratio error with the sides driven in antiphase
--------------------------------------------------------
mdac_ratio first drove both sides of the array in phase, where it read 0.035 to
0.039 % of Cs/Cf error. In the converter the n side moves against the p side, so a
coupling from one side's bottom plates to the other side's top plate subtracts. The
interleaved row (csp cfp cfn csn csn cfn cfp csp) took every bottom-plate tab down across
the topn bus, which gave csp 0.96 fF and cfp 1.15 fF to topn, and the floating dummy ring
bridged the sides. With the n side driven in antiphase the p side read +0.136 % at tt and
0.151 % at fast, over the 0.15 % row.

The array is now split by side (p half on the left, n half on the right, Cs Cf Cf Cs each),
every top plate leaves towards its own bus and every bottom plate away from it, and the
dummies are one net on a vss pin. mdac_ratio drives the sides in antiphase and prints
each side's signed error: -0.066 % at tt, -0.060 % at slow and -0.074 % at fast on both
sides (`signoff run signoff/mdac_caps.toml`, extracted), and -0.060 to -0.074 % at the
four crossings of benches/crossings.toml. What is left is the edge coupling of the outer
(Cs) units to the dummies, which their inner (Cf) neighbours have to a unit of their own.

Stage wiring slips caught by LVS
--------------------------------
The first stage drawn whole had the p output lane placed at +57 um instead of -57 um, a
sign taken twice, so the p output's M3 line ran across the OTA and shorted both outputs.
The next cut reached the decoder's supply rails at their left ends, where the decoder's
own vss spine runs on M2, and the via stack on the vdd rail shorted vdd to vss. LVS
through signoff/stage.toml reported both as shorted ports. The lanes now take the
magnitude of their x, and the rails are reached at the decoder's right end.

Merged fingers simulated fast
-----------------------------
The converter's benches simulated each drawn cell with the fingers that Magic extracts one
by one merged into one instance of the summed width with ng set to the count. With the
same wiring capacitors, comparator_speed at ss, 85 C, 1.08 V gave 0.766 ns and 17.2 fF of
clk input charge on that netlist, against 0.794 ns and 18.5 fF on Magic's, and ota_ac at
ff, 85 C, 1.08 V and -0.37 V crossed over at 109.8 MHz against 107.0 MHz.

The kit's sg13_lv_nmos and sg13_lv_pmos pass ng to PSP as nf and m as mult, and their
model cards set the outer fringe capacitance to cfrw = 2e-16/ng (nmos) and 1e-16/ng
(pmos). PSP applies cfrw to every one of its nf fingers, so an instance of ng fingers
carries one finger's outer fringe, while ng one-finger instances carry ng of them. A
single-device deck (run outside signoff, not kept) at ss, 85 C with two 2.5u/0.13u nmos fingers (the comparator's tail)
gave 7.73 fF of gate capacitance as one instance with ng=2, and 8.73 fF both as two
instances and as one instance with m=2, at Vgs = Vds = 1.08 V. At zero bias the figures
are 5.35 and 6.34 fF, so the difference is the fixed fringe term.

layout/merge_fingers.py now writes each group of parallel fingers of one width as one
instance with the finger's width and m set to the count, with the junction areas and
perimeters averaged over the group. m scales every current and charge of the instance,
so it simulates as Magic's separate fingers do. The kit's mismatch library scales its
sigma with sqrt(m l w), so the spread is that of the summed device as before.
``make merge-check`` runs comparator_speed (ss, 85 C, 1.08 V), ota_ac (ff_low, -0.37 V)
and tgate_ron (slow) on the merged netlists and on Magic's fingers with the same resistor
ties (``CELL.tied.spice``), and fails where a listed figure is missing or differs by more
than 1 %.

.. list-table:: merged against Magic's fingers, drawn cells extracted (make merge-check)
   :header-rows: 1

   * - Figure (bench, corner)
     - Magic's fingers
     - merged
   * - decision at 10 mV, ns (comparator_speed, ss, 85 C, 1.08 V)
     - 0.75253
     - 0.75252
   * - decision at 1 mV, ns (comparator_speed, ss, 85 C, 1.08 V)
     - 0.92397
     - 0.92660
   * - clk input charge, fF (comparator_speed, ss, 85 C, 1.08 V)
     - 18.487
     - 18.442
   * - crossover, MHz (ota_ac, ff_low, -0.37 V)
     - 106.76
     - 106.76
   * - phase margin, deg (ota_ac, ff_low, -0.37 V)
     - 81.268
     - 81.268
   * - CMFB phase margin, deg (ota_ac, ff_low, -0.37 V)
     - 86.935
     - 86.935
   * - on-resistance, ohm (tgate_ron, slow)
     - 1355.2
     - 1355.2

The figures are from ``make merge-check`` on commit 69ff5b2, with the comparator as it now
stands (see below).

Resistor bodies left floating
-----------------------------
Magic writes the body of every rppd segment as a net of its own that only capacitors
reach, and signoff holds each with a 1e15 ohm Rfloat. On the drawn OTA 97.1 fF of its
444 fF of wiring sat on the 47 body nets, so a segment's coupling to its neighbours and to
the nets around it reached the resistor's heads only in series through the body.

The step that writes ``build/extracted/CELL.merged.spice`` now ties each body to its
resistor. A body is recognised by its coupling to both heads of one resistor. The short
segments of the bias resistor also couple to a neighbour's far head, so every body must
get a resistor of its own, and where there is more than one way to do that, the one whose
weaker head couplings add up to the most is taken. A tie is refused. Each capacitor of
the body is then split in halves onto the two heads, which is the pi model of the
segment. The body's capacitance to the resistor's own bulk (60.3 fF on the OTA) is
dropped, because the kit's rppd model already carries that capacitance itself (1.48 fF
for a 14.5u x 0.5u segment from an AC deck, against 1.14 fF that Magic gives its body to
vss). The resistors stay whole, so LVS and their resistance are unchanged. The OTA keeps
383.6 fF of its 444.0 fF.

The rows all hold. ota_ac before and after, with Magic's fingers merged as before and
now, drawn cells extracted (``signoff sim signoff/dunpac.toml ota_ac --corner
tt,slow,fast`` and ``signoff sim benches/crossings.toml ota_ac --corner ff_low``, the
merge of commit dfbf61d before and of cee127f after):

.. list-table:: ota_ac with bodies floating and ng merge (before) against bodies tied and m merge (after)
   :header-rows: 1

   * - Corner
     - Phase margin, deg
     - Crossover, MHz
     - CMFB phase margin, deg
     - DC gain, dB
   * - tt
     - 86.55 / 85.02
     - 97.77 / 95.57
     - 82.69 / 81.91
     - 68.62 / 68.62
   * - slow
     - 85.82 / 84.44
     - 72.10 / 70.55
     - 82.00 / 81.53
     - 68.99 / 68.99
   * - fast
     - 85.62 / 83.92
     - 127.79 / 124.41
     - 82.97 / 81.90
     - 66.15 / 66.15
   * - ff_low
     - 83.33 / 81.74
     - 109.98 / 107.19
     - 82.03 / 81.10
     - 63.85 / 63.86

At ff_low and -0.37 V the finger merge alone accounts for the crossover (109.83 MHz before,
106.78 MHz on Magic's fingers with floating bodies, 106.76 MHz after), and the ties for
the CMFB margin (88.04 deg on Magic's netlist, 86.94 deg after). The lowest swing margin
is now 82.80 deg (fast, +0.5 V) against 84.93 deg before, and the gain at the residue
extremes did not move.
stage_settle at slow (``signoff sim signoff/dunpac.toml stage_settle --corner slow``, with
the comparator of commit 69ff5b2 in both runs) gave 0.1258 % of settling error and
0.171 mV of memory before, and 0.1173 % and 0.257 mV after.

Comparator decision at ss, 85 C, 1.08 V
---------------------------------------
Held to Magic's fingers, the comparator decided in 0.794 ns at ss, 85 C, 1.08 V, against
0.8 ns. That corner had no row, and it is now row comparator_decision_hot in
signoff/dunpac.toml (the slow corner at 85 C, which is the ss_hot crossing). A probe deck
(run outside signoff, not kept) on a copy of the extracted netlist at 125 mV +- 10 mV showed the pair drains at half
supply 0.19 ns after the clock edge, the falling latch node at half supply after 0.39 to
0.41 ns, and the output after 0.77 to 0.82 ns, so the SR latch took half of the time.
One change at a time was made in the copy (wider devices by m):

* latch nmos 1.5 times wider: 16 ps slower, since their gates load the latch nodes.
* tail 1.5 and 2 times wider: 22 and 34 ps faster, for 50 % and 100 % more clock load.
* all four SR pmos 1.5 times wider: 47 ps faster, but the losing output rose to 0.26 V
  at tt 50 uV from the trip point, against 0.155 V.
* the SR pmos at vdd (gate on the other output) at l=0.13u in place of 0.2u: 41 ps
  faster. The losing output rose to 0.218 V at tt (0.155 V before), 0.193 V at ss, 85 C
  (0.163 V) and 0.095 V at ff, 85 C, 1.32 V (0.080 V).

We took the last one. That pmos is on whenever the other output is low, so it sets no
leakage path (the latch-node pmos in series with it stays at l=0.2u), and the shorter
gate takes a third off the load on the other output. The shorter device left a pSD notch
beside its partner (pSD.b), so one pSD rectangle now covers each pair. signoff run
signoff/comparator.toml ends SIGNOFF PASS, with comparator_balance from -2.67 to
-2.96 mV.

.. list-table:: comparator with the short SR pmos at vdd, merged netlists of commit 69ff5b2 (signoff sim signoff/dunpac.toml)
   :header-rows: 1

   * - Row (bench)
     - Figure
   * - comparator_decision (comparator_speed), tt / slow / fast
     - 0.492 / 0.751 / 0.387 ns
   * - comparator_decision_hot (comparator_speed), ss, 85 C, 1.08 V
     - 0.753 ns
   * - comparator_offset_slow (comparator_offset, 40 samples)
     - -21.11 and +18.08 mV (sigma 6.53 mV)
   * - stage_settling (stage_settle), slow
     - 0.1173 %
   * - stage_memory (stage_settle), slow
     - 0.257 mV

Two smaller imbalances stay. The clock couples 0.92 fF to latchl and 0.82 fF to latchr,
and inn carries 2.92 fF of wiring against 1.97 fF on inp, because the interleaved input
row puts the inn fingers at its ends and its track is the longer. Both are systematic,
and comparator_balance, which holds the drawn cell's trip point with no mismatch within
10 mV, includes them. In the stage both comparators take vinp on inp, so vinn carries
1.9 fF more than vinp. Connecting the low comparator the other way round (inputs,
thresholds and outputs swapped) would balance the inputs and unbalance the thresholds by
as much. It has not been tried.
Kit latches too slow for the decision register
----------------------------------------------
We first meant to build the register from the kit's latches (sg13g2_dllrq_1 for the
masters, sg13g2_dlhrq_1 for the slaves, sg13g2_nor2b_1 and sg13g2_nor3_1 for the N clear
and enz) and to draw only the header and the select drivers. In the schematic, with
``signoff sim signoff/dunpac.toml stage_decoder --corner slow,tt,fast``, the selects
came 0.631 ns after dl at slow (0.225 ns with the drawn-transistor register) and a line
that must stay off moved by 795 mV, because an enable set 0.5 ns before dl through a
latch and its output load was still moving when dl rose. The register stays in
transistors, as in the schematic.

Stage decoder wiring slows the selects
--------------------------------------
The drawn decoder's selects came later than the 0.3 ns of row decoder_select at the slow
corner, and its held nodes loaded the comparator enough that comparator_decision_hot
missed 0.8 ns. Removing groups of extracted capacitors in copies of the slow run of
``signoff run signoff/stage_decoder.toml`` showed the cause. Without any wire capacitor
the selects came after 0.211 ns, without those on masterpb and masternb after 0.257 ns
(first placement) and 0.293 ns (third), and without those on heldp and heldn after
0.332 ns and 0.396 ns. The master nand gates are 0.5 um wide and the held nodes are
driven by the comparator through a 0.5 um transmission gate, so a few fF of wiring is
already more than their gate load.

The row is met by the fourth attempt, which takes the clock, power-down and enable nets
out of the register's channel. The register's gates on dl, dlb, pd and pdb are contacted
on the track next to their own row and reach M5 lines over that row, the channel keeps
only the local nets (six tracks instead of 13), the pmos row moves down to it, and the
enables drop on M4 from the register straight onto their drivers' tracks. The selects
now come 0.2967 ns after dl at slow, and the comparator decides in 0.788 ns at ss, 85 C.

* First placement, one row pair for the register in schematic order and 0.72 um tracks:
  heldp 9.2 fF, masterpb 11.7 fF, selects after 0.584 ns at slow with a 514 mV glitch
  (Magic's netlist), comparator_decision 0.813 ns at slow (merged netlist).
* Register reordered so that the held and master nodes stay within a few chains, gates
  of one net aligned between the rows, M1 jumpers between neighbouring chains and
  0.62 um tracks with square M2 pads on the gate contacts: heldp 6.6 fF, masterpb 8.7 fF,
  selects after 0.497 ns (Magic's netlist) and 0.468 ns (merged netlist, ``signoff sim
  signoff/dunpac.toml stage_decoder --corner slow``) with a 143 mV glitch, and
  comparator_decision 0.802 ns (``signoff sim signoff/dunpac.toml comparator_speed
  --corner slow``).
* Both master nands at twice their width, tried on a copy of the extracted netlist of the
  second placement only (not drawn): selects after 0.324 ns with a 15 mV glitch. This
  adds gate load to the held nodes, which the comparator already cannot afford.
* Global nets out of the register's channel (branch decoder4). The gates on dl, dlb, pd
  and pdb get their contact on the track next to their row, placed clear of the risers,
  and an M3 jog over the row to an M5 line (four over the nmos row, seven over the pmos
  row). The drivers of pd, dlb and the enables reach their lines on M2 from the strip.
  The channel holds the local nets on four tracks between the two contact tracks, 0.55 um
  from the rows, and the pmos row sits right above it, its vdd strips running up to the
  rail, which stays where the stage reaches it. In steps, all at slow on Magic's netlist
  from ``signoff sim signoff/stage_decoder.toml stage_decoder --corner slow``: lines
  alone, 0.421 ns (69 mV glitch); enables dropped on M4 from the register to their
  drivers instead of by the spine, 0.321 ns; the tracks 0.55 um from the rows and the
  enable lines 1 um apart, 0.3075 ns; master N put before enz, enz mirrored and master N's
  pmos drains turned toward masternb's other gates, 0.2967 ns. The extraction of commit
  24cbfdd (``signoff extract signoff/stage_decoder.toml stage_decoder``, every extracted
  capacitor on the net) gives heldp 4.09 fF, heldn 4.17 fF, masterpb 5.21 fF and masternb
  5.99 fF, against 6.58, 5.93, 8.71 and 7.76 fF on commit 59d37ec, and enp, enz and enn
  7.5, 7.1 and 6.5 fF against 14.8, 17.6 and 18.3 fF. ``signoff run
  signoff/stage_decoder.toml`` on 24cbfdd passes DRC, LVS and extraction, with the selects
  after 0.160, 0.2967 and 0.117 ns at tt, slow and fast and an 11 mV glitch at slow. The
  merged netlist gives 0.2976 ns and 11.6 mV (``signoff sim signoff/dunpac.toml
  stage_decoder --corner slow``), and ``signoff sim signoff/dunpac.toml comparator_speed
  --corner slow`` gives comparator_decision 0.782 ns and comparator_decision_hot
  0.788 ns. The margin is small: the N select (nand3 master) is now the slower one.

Decoder's global lines shorted to the stage's pdb drop
------------------------------------------------------
The first drawing of the decoder's global lines put them on M4. The decoder alone passed
DRC and LVS, but ``signoff run signoff/stage.toml --only drc,lvs`` found dl and pdb
shorted, because the stage drops pdb on M4 straight across the decoder (decoder x
23.38 um) from the track above it to the channel below. The lines moved to M5, the
enable drops and every via stack that has an M4 pad keep 0.5 um from that x, and the
stage passes DRC and LVS again.

Stage row held cells with no layout
-----------------------------------
The first row of ``signoff/stage.toml`` ran the stage_settle deck, which feeds the stage
from the macro's bias, 0.25 V line, ladder and clock generator. None of these is drawn,
so signoff failed the row as met on the schematic only (CI run of 59d37ec). The row now
runs the stage_alone bench, which holds only the drawn stage and its drawn load. Its
bias lines come from the bias cell's two output diodes at the currents that the bias
cell gives at each corner (bench bias_outputs), and its clocks from ideal lines with the
plan's mid-range timing, each through 50 ohm with 0.2 ns edges. The macro's own
stage_settle still holds the stage to the real bias and clocks.

Planted S/H fault no longer reached the simulation
--------------------------------------------------
``tests/faults/sah_switch_length.patch`` changed the S/H switch's schematic only. Once
the benches took the drawn switch's extraction, the patched schematic was no longer
simulated, so model_sndr could not move, and the CI run of 59d37ec reported the fault as
unable to fail its row. The patch now draws the same slip in ``layout/tgate_sh.py`` as
well, and its entry rebuilds the layout and extractions (``make layout extracted``).
