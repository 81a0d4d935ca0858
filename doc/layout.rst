Layout of the first stage
=========================

The leaf cells of the first stage are drawn by one Python script,
``layout/first_stage.py``, with its helpers in ``layout/parts.py``. The kit's PCells
(nmos, pmos, cmim, ptap1, ntap1) are made through the klayout module one at a time and
read into gdstk, which places them and draws every wire, tie and label. ``make layout``
writes ``build/gds/{cell}.gds``, and ``make pictures`` renders the small views in this
folder through KLayout's LayoutView. GDS is never committed.

Four cells are drawn so far: ``nswitch``, ``tgate``, ``mdac_caps`` and ``comparator``.
Each is held to DRC, LVS and one specification row of its own in
``signoff/{cell}.toml``, and ``signoff/dunpac.toml`` simulates its extracted netlist
wherever a bench holds it. The OTA, the decision register and the S/H switch are still
schematics.

Conventions
-----------
The OTA is to be drawn with the same script and helpers, so the rules are collected here.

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

Results
-------
DRC (the kit's KLayout deck, density and antenna rules not run) and LVS (Magic and
netgen) from ``signoff run signoff/{cell}.toml``. Wiring is the total capacitance that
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

The extracted Cs is 205.4 fF on the p side and 206.2 fF on the n side at tt (mdac_ratio);
the n side carries the tab crossings under its bus. The comparator's own row loads it with one kit
inverter on each output in place of its decision register, which is not drawn, so that
the bench holds drawn cells only. In the converter's configuration the comparator_speed
row keeps the real register (schematic) and gives 0.523, 0.784 and 0.417 ns at tt, slow
and fast. Against the schematic comparator (0.429, 0.653 and 0.342 ns) the drawn one is
20 to 22 % slower, and its clk input charge at tt grows from 12.0 fF to
18.7 fF, most of it the clock track from the column at the cell's left edge.

The comparator's trip point at tt with no mismatch is -2.7 mV from the threshold,
against -2.0 mV for the schematic (comparator_offset, ``--samples 0``). Over 40 mismatch
samples at tt the extracted comparator gives -22.0 mV and +20.4 mV for mean -3 sigma and
mean +3 sigma (sigma 7.1 mV), within the +-60 mV row.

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

Once ``mdac_caps`` was drawn, the 5 fF bottom-plate estimates of each unit were taken out
of ``circuits/stage.spice`` and ``circuits/sah.spice``. The estimates between cells (top
plates, outputs) stay until a whole stage is drawn.
