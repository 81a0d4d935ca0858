Layout of the first stage
=========================

Each drawn cell of the first stage has a gdstk script of its own under ``layout/``
(``layout/ota.py`` draws the OTA), with the shared helpers in ``layout/parts.py``, and
``layout/draw.py`` writes the cells named on its command line. The kit's PCells
(nmos, pmos, cmim, ptap1, ntap1) are made through the klayout module one at a time and
read into gdstk, which places them and draws every wire, tie and label. ``make layout``
writes ``build/gds/{cell}.gds``, and ``make pictures`` renders the small views in this
folder through KLayout's LayoutView. GDS is never committed.

The leaf cells ``nswitch``, ``tgate``, ``tgate_sh``, ``mdac_caps``, ``comparator``,
``ota`` and ``stage_decoder`` are drawn, and the first stage is put together from them.
Each is held to DRC, LVS and one specification row of its own in ``signoff/{cell}.toml``.
``signoff/dunpac.toml`` simulates the stage's own extraction in stage_settle and every
converter bench, and the leaf cells' extractions wherever a bench holds them alone (the
S/H and the block benches).

Conventions
-----------
Every cell is drawn with the same helpers, so the rules are collected here.

* A ``Mos`` is placed by the lower left corner of its active area, optionally mirrored
  left to right. It knows its S/D strips and gates, so wiring is written against them.
* Gates are joined by a contacted poly bar above or below the device (``gate_bar``), or
  contacted one by one where fingers belong to different nets (``gate_pad``).
* Strips of one net are joined by an M1 bar beyond the active area on the other side
  (``strap``), and a single strip is taken up to M2 through a via column
  (``drain_via``).
* Local nets run on horizontal M3 tracks between device rows. Terminals reach them on
  vertical M2 risers at hand-picked x, and every pair of risers closer than 0.5 um must
  lie in different y ranges.
* Supplies run as M1 rails along the rows, with ptap1 and ntap1 ties on them. Ports are
  labelled on the pin purpose of their metal (8/2, 10/2, 30/2, 126/2) in the top cell.
* Coordinates are kept on the 5 nm grid before a shape is centred on them. Half of an odd
  width (such as half a cap_cmim unit) must be snapped first.
* A long rppd is drawn as straight segments of the PCell joined head to head on M1, which
  LVS merges into the schematic's one resistor. One pSD and one EXTBlock rectangle cover
  the whole array, and a row of separate PMOS PCells gets one pSD rectangle.
* Clock lines keep away from high-impedance bias nodes (see ``ota``).

Cells
-----

nswitch
~~~~~~~
One two-finger nmos, the drain (a) on the shared middle strip and the source (b) on the
two outer strips, as the schematic's junction areas assume. A ptap1 beside it ties vss.

tgate
~~~~~
The nmos and pmos sit side by side, both with two fingers of 6u and 9u at L = 0.3u. The
middle strips (a) are joined on M2 and the outer strips (b) by an M1 bar under both
devices. The pmos has its own NWell with an ntap1 tied to vdd.

mdac_caps
~~~~~~~~~
Each side has one half of the row, the p side on the left and the n side on the right,
in the order csp cfp cfp csp | csn cfn cfn csn, so Cs and Cf of one side share a centroid
and a linear gradient cancels in the ratio. The halves are mirror images about a dummy
column in the middle. A dummy column at each end and a dummy row above complete the
ring, so every unit has the same neighbours at the same distances (1.8 um along the row,
3.3 um above). Every dummy has its top plate tied to its bottom plate, and all of them
are one net on M5 that the vss pin ties down, so no dummy floats between the sides.

Every top plate leaves downwards through a TopMetal1 stub to its side's bus, and every
bottom plate leaves upwards through an M5 tab to its side's M3 track. No wire of one side
passes the other side, and no top-plate wire crosses a bottom-plate wire. The tabs sit at
the outer corners of each half's units, mirrored within the half, so csp and cfp see the
same tab geometry. What is left is the edge coupling of each unit to its neighbours: the
outer units (Cs) have a dummy on one side where the inner ones (Cf) have a unit of their
own side, so Cs reads about 0.13 fF (0.07 %) short of Cf on both sides.

tgate_sh
~~~~~~~~
The S/H input switch is the tgate drawn larger: an eight-finger nmos (48u) and an
eight-finger pmos (64u) at L = 0.3u side by side. The odd strips (a) of both devices rise
on via columns to one 0.6 um M2 bus, and the even strips (b) are joined by an M1 bar
under both devices, so a has the four inner strips and b the five outer ones, as the
schematic's junction areas assume. The pmos sits in an NWell of its own whose ntap1 is
wired to the a bus, not to vdd. The cell has no vdd port. It is 16.4 um by 9.0 um.

Because the well sits on the input, the held side (b, on the OTA output through the flip
switch) forward-biases the pmos drain junction whenever it stands above the input in
hold. In a copy of the sah_hold deck at the fast corner (ff, 1.32 V, 85 C, drawn switch
extracted) b stood at most 0.549 V above a, on the full-scale step of the bench. With the
switch off, the drawn switch draws 0.7 nA at 0.2 V, 160 nA at 0.50 V and 503 nA at
0.55 V from b at the same corner (a DC sweep of b with a at 0.30 V). That current is
supplied by the OTA through the flip switch while the input moves, and the held result
is covered by rows sah_settling and sah_linearity at fast: 0.0038 % and 0.0825 mV
(``signoff sim signoff/dunpac.toml sah_hold --corner fast``, both met).

stage_decoder
~~~~~~~~~~~~~
The decoder is drawn from single PCells and chains of fingers, one chain for each series
stack or parallel group of the schematic, with the schematic's sizes. It has two pairs of
rows. The lower pair holds the register, nmos above the bottom vss rail and pmos just
above them. The upper pair holds the select drivers and the sleep header, pmos above
the vdd rail and nmos below the top vss rail. Between the rows of each pair runs a
channel of horizontal M3 tracks.

* Every strip that leaves its chain rises on M2 to its net's track, and every gate is
  contacted in the channel at its net's track, on its own x, over a free strip beside it
  or just past the chain's end. The script picks the place that constrains the track
  order least and then assigns the tracks bottom up (a left-edge pass with the vertical
  constraints of the risers and poly lines), one net a track unless two nets' spans part.
* The register's channel carries only its local nets. Its gates on dl, dlb, pd and pdb
  are contacted on the track next to their own row, clear of the risers, and reach M5
  lines over that row by M3 jogs (pd, dlb, dl and pdb over the nmos row, those four and
  enp, enz and enn over the pmos row). The drivers of pd, dlb and the enables also reach
  their lines on M2 from the strip. This leaves six tracks, the outer two 0.55 um from
  the rows, so the pmos row sits just above them and its vdd strips run up to the rail.
* In the drivers' channel, dl and dlb have gates in both rows, so each has one track for
  the lower row and one for the upper row, joined at its driving column. The channel
  keeps nine tracks, so the selects and the top rail stay where the stage reaches them.
* Strips of one net at the touching ends of two neighbouring chains are joined by an M1
  jumper beyond their rail-side ends, so only one of them rises. Stack nodes inside a
  chain are joined by an M1 strap on the rail side where no supply strip lies between,
  and otherwise take a track of their own.
* The ports pdb and dl and the net pd run on M2 columns at the left edge, where neither
  pair has devices, and meet their lines there. Each enable drops on M4 from its line
  onto its drivers' track, at the end of the drivers nearest its inverter. The two vss
  rails are joined by an M2 column at the right edge.
* The stage drops pdb on M4 across the cell at x = 23.38 um, so no M4 of the cell comes
  within 0.5 um of it.
* The register is ordered slave P, master P, enp, master N, enz, enn, slave N, so the
  held and master nodes stay within a few chains. The nand2 nmos of each select has
  the output at both ends and dl on the outer gates, so that the dl contacts can sit
  past the chain.

The cell is 48.4 um by 29.7 um, over the 40 um aimed at, and uses metal up to Metal5.
Its ports are on M2 at the cell's edges: above, below, dl, pdb, bpos and bneg on the
bottom edge, the six selects on the top edge, and vdd and vss on the 0.6 um M1 rails.

The extraction of commit 24cbfdd (``signoff extract signoff/stage_decoder.toml
stage_decoder``) gives 4.1 fF on heldp, 4.2 fF on heldn, 5.2 fF on masterpb and 6.0 fF on
masternb, from 6.6, 5.9, 8.7 and 7.8 fF with the 13-track channel. At the slow corner the
selects come 0.2967 ns after dl (limit 0.3 ns), the N select being the slower, and the
comparator decides in 0.788 ns at ss, 85 C, 1.08 V (limit 0.8 ns). The attempts are in
the failure notes ("Stage decoder wiring slows the selects").

comparator
~~~~~~~~~~
Six rows from the bottom: the tail, the input pairs, the latch nmos, the latch and reset
pmos, and the two rows of the SR latch. The two branches are mirror images about the
centre line.

* The signal pair (inp, inn) and the threshold pair (refn, refp) form one eight-finger
  device, each finger on its own gate net, in the order inn refp inp refn refn inp refp
  inn. Each device has its two fingers mirrored about the centre, one in each
  orientation, and neighbouring fingers of one branch share a drain, so the drain
  junction is the schematic's. A dummy finger tied to vss closes each end of the row.
* The latch nmos and pmos pairs are placed as mirror images. Each nmos drain rises on one
  M2 line to its pmos drain, and each nmos gate on one line to its pmos gate.
* The clock track lies midway between the two latch-node tracks, 1 um from each, so the
  clock kicks both latch nodes alike.
* The pair drains (drainl, drainr) swap tracks at the centre line, so each has the mirror
  image of the other's neighbours. The gate tracks are ordered so that the gate risers
  beside the drain risers add up to the same length on both branches.

ota
~~~
The two halves are mirror images about the centre line: the p half (firstp, outp) on the
left. From the bottom lie the clock bundle, the vss rail, the NMOS row, the tracks of the
second stage, the PMOS current sources beside the input pair, the tail, a bundle of
analog tracks, and the common-mode resistors with the Miller capacitors over them. The
CMFB of each half sits outside its second stage, and the bias and replica above the tail.
The cell is 78.8 um by 50.1 um.

* The input pair (xinp, xinn) is one 18-finger device in a well of its own tied to the
  tail. The inner sixteen fingers form four pairs of each device, each pair around its own
  drain, in the order A B A B B A B A, so both devices have their centroid on the centre
  line and a linear gradient cancels. A dummy finger tied to the tail closes each end.
* The drains are joined by two M3 bars across the pair. Each bar runs from the outer
  drain on the far side to its own riser, so the two bars are mirror images.
* The loads and load cascodes, the drivers, cascodes and PMOS current sources, the Miller
  capacitors, the nulling and common-mode resistors, the bypass capacitors and the CMFB
  capacitors and switches are mirrored pairs, wiring included. The extraction gives
  27.3 fF of wiring on firstp against 27.6 fF on firstn, and 37.0 fF on each output.
* Each half's 230 uA flows through a solid M1 block into the vss rail and from the vdd
  rail through another, and through 0.6 um M3 bars for cascp and the output.
* Each 150 kOhm common-mode resistor is 20 segments of 14.5 um in series, firstp at the
  inner end, and the 384 fF Miller capacitor lies over it with its bottom plate on firstp.
  The nulling resistor sits beside it, outp at its lower head and millerp at its upper
  head under a TopMetal1 stub of the top plate.
* The CMFB switches are transmission gates with the NMOS below and the PMOS above on the
  same M2 columns. The analog nets that cross the cell (loadgate, ctrl, vbp, cascbias,
  replica, vcm) share a bundle above the tail, and the clocks a bundle of their own along
  the bottom edge, so that no clock line runs beside loadgate (see the failure notes).

stage
~~~~~
The first stage is put together by ``layout/stage.py`` from the drawn cells: the OTA, two
summing switches, the capacitor array, twelve transmission gates, two comparators and
the stage decoder. It is mirror-symmetric about the centre line, p side on the left, and
is 125 um wide and 142 um high. From the bottom:

* The OTA, with its clock bundle along the bottom edge. Its clocks leave to the left, and
  phs, phsb, pha and phab rise on M4 lanes beside the array to the gates' channel.
* The summing nodes. Each bus of the array runs on to a TopMetal1 column 3.5 um from the
  centre line, which drops straight onto the OTA's input track (topp onto inn, topn onto
  inp). The summing switch sits under its column, its drain on the node through a via
  stack. Nothing else runs beside the columns: lines that leave the middle of the OTA
  (wake, wakeb, pdb) and the summing switches' vcmi and sums rise on M4 between the two
  columns, under the dummy column of the array.
* The capacitor array, buses facing the OTA and bottom-plate tracks facing the gates.
* Two rows of six transmission gates, each row over its own half of the array: flip,
  sample Cf, sample Cs and the three DAC gates from the outer end inwards. Each gate's
  bottom-plate terminal drops on M4 straight onto its track of the array, so the flip and
  DAC paths of the two sides are mirror images.
* The channel: 24 M3 tracks at 0.6 um pitch carry the inputs, references, clocks, the
  decoder's selects and the controls. vrefp and vrefn are neighbours of equal length,
  each with its DAC gates of both sides on it.
* The comparators, the high one on the left and the low one its mirror image on the
  right, and the decoder between them, flipped so that its selects face the channel. Its
  inputs and outputs meet the comparators' outputs on a few tracks above it.

Supplies run on M2 straps along both edges, fed from the OTA's rails, the gates' rails
below the rows, the comparators' rails and, over the comparators on M5, the decoder's.
Ports are labelled at the left ends of the tracks, the OTA's own at its bundle, and the
outputs at the lanes beside the array.

``signoff/stage.toml`` holds the stage to DRC, LVS and one row of its own,
stage_step_settling: the residue 16 ns into the amplify phase after a full-scale step,
at most 0.2 % from its final value at slow. Its bench, ``stage_alone``, drives the
extracted stage, loaded by a second extracted stage, from ideal clock lines with the
plan's mid-range timing (``tools/stage_alone_lines.py``), ideal references and
thresholds, and the bias cell's two output diodes fed at the currents that the bias
cell gives at each corner. It read 0.0458 % at slow with 0 DAC mismatches (``signoff sim
signoff/stage.toml stage_alone --corner slow``, commit 95ffb31, extracted stage with the
earlier decoder), and the same in the clean-clone CI run of ba4c470 with the compact one. Inside the macro, stage_settle holds the same stage to its real clocks
and bias.

.. image:: layout_stage.png
   :alt: the drawn first stage, OTA at the bottom, comparators and decoder at the top

.. image:: layout_stage_decoder.png
   :alt: the drawn stage decoder, register rows along the bottom and select drivers along the top

Results
-------
DRC (the kit's KLayout deck, density and antenna rules not run) and LVS (Magic and
netgen) from the clean-clone CI run of ba4c470 (2026-12-24, ``signoff run
signoff/{cell}.toml`` through ``make test``), each SIGNOFF PASS. The stage decoder's bench
loads each select with two drawn tgates, so ``signoff/stage_decoder.toml`` checks the
tgate as well. Wiring is the total capacitance
that the extraction adds. Row figures are from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Wiring, fF
     - DRC
     - LVS
     - Row (bench)
     - tt
     - slow
     - fast
   * - nswitch
     - 8.14
     - 1.34
     - clean
     - 1 device, 4 ports
     - on-resistance at 0.25 V, at most 1 kOhm (nswitch_ron)
     - 276.5 ohm
     - 511.4 ohm
     - 222.0 ohm
   * - tgate
     - 82.37
     - 7.21
     - clean
     - 2 devices, 6 ports
     - on-resistance over 0.30 to 0.80 V, at most 2 kOhm (tgate_ron)
     -
     - 1355 ohm
     -
   * - tgate_sh
     - 147.2
     - 21.5
     - clean
     - 2 devices, 5 ports
     - on-resistance spread over 0.30 to 0.80 V, at most 220 ohm (tgate_sh_ron)
     -
     - 192 ohm
     -
   * - stage_decoder
     - 1438.2
     - 199.1
     - clean
     - 87 devices, 14 ports
     - dl to select and complement at half swing, at most 0.3 ns (stage_decoder)
     - 0.160 ns
     - 0.297 ns
     - 0.117 ns
   * - mdac_caps
     - 2735.7
     - 71.0
     - clean
     - 8 devices, 7 ports
     - systematic Cs/Cf error of each side, antiphase drive, at most 0.15 % (mdac_ratio)
     - 0.066 %
     - 0.060 %
     - 0.074 %
   * - comparator
     - 660.4
     - 34.5
     - clean
     - 21 devices, 9 ports
     - trip point with no mismatch, within 10 mV (comparator_balance)
     - -2.67 mV
     - -2.96 mV
     - -2.73 mV
   * - ota
     - 4496.9
     - 453.4
     - clean
     - 59 devices, 19 ports
     - loop phase margin, at least 60 deg (ota_loop)
     - 79.7 deg
     - 86.3 deg
     - 73.9 deg
   * - stage
     - 17806.9
     - 1334
     - clean
     - 222 devices, 29 ports
     - residue 16 ns into the amplify phase after a full-scale step, at most 0.2 % (stage_alone)
     -
     - 0.0458 %
     -

The comparator's own row loads it with one kit
inverter on each output in place of its decision register, which is not drawn, so that
the bench holds drawn cells only. In the converter's configuration the comparator_speed
row keeps the real register (schematic) and gave 0.523, 0.784 and 0.417 ns at tt, slow
and fast from Magic's netlist, and 0.506, 0.751 and 0.403 ns from the merged netlist in
the CI run. Against the schematic comparator (0.429, 0.653 and 0.342 ns) the drawn one
is 15 to 22 % slower, and its clk input charge at tt grows from 12.0 fF to
18.7 fF, most of it the clock track from the column at the cell's left edge.

The comparator's trip point at tt with no mismatch is -2.7 mV from the threshold,
against -2.0 mV for the schematic (comparator_offset, ``--samples 0``). Over 40 mismatch
samples at tt Magic's extracted comparator gave -22.0 mV and +20.4 mV for mean -3 sigma
and mean +3 sigma (sigma 7.1 mV), within the +-60 mV row. In the CI run that the README
gives, with the merged netlist, they are -21.18 and +18.61 mV at tt and -21.15 and
+17.26 mV at slow.

The OTA's own row comes from ``ota_loop``, which holds the OTA, the drawn switches and
kit devices only. It is a flip-around stage of 200 fF cap_cmim in its amplify phase,
loaded by the next stage's 400 fF a side, with vbp from a diode that the bench feeds
with 40 uA through 1 kOhm in place of the bias cell. In ``signoff/dunpac.toml`` the
blocks' benches then simulate the extracted OTA with the schematic bias. The figures
below are from ``signoff sim signoff/dunpac.toml BENCH`` at each corner on the extracted
OTA, against the same benches with the schematic OTA.

.. list-table:: OTA figures with its first 60u/1u PMOS sources, extracted against schematic (tt / slow / fast)
   :header-rows: 1

   * - Figure (bench)
     - Extracted
     - Schematic
   * - DC gain, dB (ota_ac)
     - 68.82 / 69.39 / 65.78
     - 68.46 / 68.94 / 65.95
   * - phase margin, deg (ota_ac)
     - 85.9 / 86.3 / 84.4
     - 86.5 / 86.6 / 85.2
   * - CMFB phase margin, deg (ota_ac)
     - 82.2 / 82.1 / 82.9
     - 88.0 / 87.0 / 88.9
   * - DC gain at -0.37 V and +0.37 V, dB (ota_ac)
     - 66.77 / 68.02 / 61.30
     - 66.84 / 67.42 / 62.32
   * - DC gain at +-0.37 V, ff, 85 C, 1.08 V, dB (ota_ac)
     - 58.67
     - 58.75
   * - phase margin at +-0.5 V, deg (ota_ac)
     - 84.9 / 85.7 / 83.0
     -
   * - phase margin, deg (sah_ac)
     - 72.7 / 74.2 / 68.2
     - 73.0 / 74.6 / 68.4
   * - settling error, % (stage_settle)
     - 0.0178 / 0.1181 / 0.0108
     - 0.0154 at tt
   * - memory, mV (stage_settle)
     - 0.009 / 0.25 / 0.014
     - 0.006 at tt

Every row holds. Row ota_swing_gain_low_supply first read 59.90 dB extracted and
60.15 dB on the schematic, at an operating point whose output common mode lay 23 mV off
the switched transient's; with the benches holding it there, the drawn OTA (90u/1u
sources as twelve fingers) gives 60.42 dB extracted and 60.28 dB on the schematic
(``signoff sim signoff/dunpac.toml ota_ac --corner fast --at vdd=1.08 --at
residue=-0.37,0.37``, with and without ``--schematic``); the README's table has the other
OTA figures of the present circuit from the CI run. In the first extracted run, read
before the operating point held the common mode, the CMFB margin lost about 6 deg to the
51 fF of wiring on ctrl, and the gain at the residue extremes at the fast corner 1 dB.

Extraction
----------
Magic extracts every finger as a device of its own with its share of the junctions, and
the match merges them again for LVS. The shorted dummy units of ``mdac_caps`` stay in the
extracted netlist, each on a floating net of capacitors alone, so the configurations
that simulate it carry ``rshunt``.

.. list-table:: devices in the schematic and in the extracted netlist
   :header-rows: 1

   * - Cell
     - Schematic
     - Extracted
   * - nswitch
     - 1
     - 2
   * - tgate
     - 2
     - 4
   * - mdac_caps
     - 8
     - 30 (22 shorted dummies)
   * - comparator
     - 21
     - 30 (two dummy fingers)
   * - ota
     - 59
     - 170 (two dummy fingers, 47 resistor segments)

Both short benches were run at tt once on the extracted cells and once with
``--schematic``, two at a time on the shared machine (load near 5 of 8 cores). Run time
is user CPU time of the signoff command.

.. list-table:: run time at tt
   :header-rows: 1

   * - Bench
     - Schematic
     - Extracted
     - Change
   * - comparator_speed
     - 28.0 s
     - 30.1 s
     - +7 %
   * - stage_settle
     - 236.1 s
     - 256.5 s
     - +9 %

In stage_settle the extracted run holds 140 more devices (70 a stage, 44 of them shorted
dummy capacitors) and 214 wire capacitors in the cell definitions, but it takes about the
same number of time points (12343 against 12620) and iterations (39036 against 39964),
so the cost is device evaluation alone. The residues agree within 0.33 mV.

The OTA was timed in the same way, at tt on the shared machine two runs at a time (load
near 2 of 8 cores), with every other drawn cell extracted in both runs. Each stage's
extracted OTA holds 115 MOS fingers, 47 resistor segments, 8 capacitors and 876 wire
capacitors, against 59 devices in the schematic. The fingers are the schematic's own and
the two dummies; the extra resistors are the series segments. stage_settle took 423.5 s
of user CPU time against 343.1 s with the schematic OTA (+23 %), for 17118 time points
and 50104 iterations against 17097 and 49920, so the cost is again device evaluation.
The residues agree within 0.14 mV.

The converter's benches simulate a reduced form of each extracted netlist, which
``make extracted`` writes with layout/merge_fingers.py after ``signoff extract``. Fingers
that share gate, bulk, width, length and both channel nets become one instance with the
finger's width and m set to their count, with the junction areas and perimeters averaged
over the group. ng would not do, because the kit's model gives an instance of ng fingers
the outer fringe capacitance of one finger. Dummies with all four terminals on one net and
capacitors with both plates on one net are dropped. Each rppd body, which Magic leaves as
a net of capacitors alone, is tied to its resistor: its capacitors are split in halves
onto the two heads, and its capacitance to the bulk, which the kit's model holds, is
dropped. The OTA goes from 124 MOS to 46 and keeps 383.6 of its 444.0 fF, and the
comparator goes from 30 devices to 21. signoff/dunpac.toml names these netlists in its
cells' ``extracted`` keys through its ``netlist`` variable, and signoff requires each to
match its schematic and to hold at least half of Magic's capacitance. ``make merge-check``
holds the merged netlists within 1 % of Magic's fingers (with the same ties) on
comparator_speed, ota_ac and tgate_ron. The failure notes give the figures.

Once ``mdac_caps`` was drawn, the 5 fF bottom-plate estimates of each unit were taken out
of ``circuits/stage.spice`` and ``circuits/sah.spice``. The estimates between cells (top
plates, outputs) stay until a whole stage is drawn. The OTA's schematic carries no
estimate of its own, and its cap_cmim (Miller, bypass and CMFB) now carry their
bottom-plate parasitics from the extraction.
