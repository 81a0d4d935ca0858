Layout of the first stage
=========================

Each drawn cell of the first stage has a gdstk script of its own under ``layout/``
(``layout/ota.py`` draws the OTA), with the shared helpers in ``layout/parts.py``, and
``layout/draw.py`` writes the cells named on its command line. The kit's PCells
(nmos, pmos, cmim, ptap1, ntap1) are made through the klayout module one at a time and
read into gdstk, which places them and draws every wire, tie and label. ``make layout``
writes ``build/gds/{cell}.gds``, and ``make pictures`` renders the small views in this
folder through KLayout's LayoutView. GDS is never committed.

Five cells are drawn so far: ``nswitch``, ``tgate``, ``mdac_caps``, ``comparator`` and
``ota``. Each is held to DRC, LVS and one specification row of its own in
``signoff/{cell}.toml``, and ``signoff/dunpac.toml`` simulates its extracted netlist
wherever a bench holds it. The decision register and the S/H switch are still schematics.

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
The eight 100 fF units lie in one row in the order csp cfp cfn csn csn cfn cfp csp, so
each capacitor has its two units mirrored about the centre and every capacitor has its
centroid there. A linear gradient along the row then cancels in each capacitor and in the
Cs/Cf ratio of each side. A ring of 22 dummy units surrounds the row, so every active
unit has the same neighbours at the same distances (1.8 um along the row, 4.32 um above,
6.3 um below). The dummies have their top plate tied to their own bottom plate through a
TopVia1, so LVS drops them.

The topp bus (TopMetal1) runs above the row and the topn bus below it, and both span
the whole row, so every unit of one side sees the same length of bus beside its bottom
plate. Each bottom plate leaves through an M5 tab at the left of its unit, down to an M3
track of its own below the topn bus. The p units take their top-plate stubs up and the n
units down, so the two sides differ slightly, but the units within a side do not.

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

Results
-------
DRC (the kit's KLayout deck, density and antenna rules not run) and LVS (Magic and
netgen) from ``signoff run signoff/{cell}.toml`` of 2026-12-23 on this machine, each
SIGNOFF PASS. Wiring is the total capacitance that
the extraction adds. Row figures are from the extracted layout.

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
     - 277 ohm
     - 511 ohm
     - 222 ohm
   * - tgate
     - 82.37
     - 7.21
     - clean
     - 2 devices, 6 ports
     - on-resistance over 0.30 to 0.80 V, at most 2 kOhm (tgate_ron)
     -
     - 1355 ohm
     -
   * - mdac_caps
     - 3955.7
     - 134.2
     - clean
     - 8 devices, 6 ports
     - systematic Cs/Cf error, at most 0.15 % (mdac_ratio)
     - 0.035 %
     - 0.032 %
     - 0.039 %
   * - comparator
     - 660.4
     - 34.5
     - clean
     - 21 devices, 9 ports
     - trip point with no mismatch, within 10 mV (comparator_balance)
     - -2.72 mV
     - -3.02 mV
     - -2.84 mV
   * - ota
     - 4496.9
     - 444.0
     - clean
     - 59 devices, 19 ports
     - loop phase margin, at least 60 deg (ota_loop)
     - 86.3 deg
     - 94.0 deg
     - 79.5 deg

The extracted Cs is 205.4 fF on the p side and 206.2 fF on the n side at tt (mdac_ratio);
the n side carries the tab crossings under its bus. The comparator's own row loads it with one kit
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
that share gate, bulk, length and both channel nets become one device with the summed
width, junction areas and perimeters and ng set to their count, as in the schematic.
Dummies with all four terminals on one net and capacitors with both plates on one net are
dropped, and every wire capacitor is kept. The OTA goes from 124 MOS to 46, the
comparator from 30 devices to 21. signoff/dunpac.toml names these netlists in its cells'
``extracted`` keys, and signoff requires each to match its schematic and to hold at least
half of Magic's capacitance. On a 25-clock start of the convert ramp at slow the reduced
netlists run as fast as the schematic. The comparator decides in 0.506 ns at tt from the
reduced netlist against 0.523 ns from Magic's, since one PSP device with ng fingers does
not carry the same edge effects as separate fingers.

Once ``mdac_caps`` was drawn, the 5 fF bottom-plate estimates of each unit were taken out
of ``circuits/stage.spice`` and ``circuits/sah.spice``. The estimates between cells (top
plates, outputs) stay until a whole stage is drawn. The OTA's schematic carries no
estimate of its own, and its cap_cmim (Miller, bypass and CMFB) now carry their
bottom-plate parasitics from the extraction.
