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
The drawn decoder passes DRC and LVS (87 devices, 14 ports), but at the slow corner its
selects come later than the 0.3 ns of row decoder_select, and its held nodes load the
comparator enough that comparator_decision misses 0.8 ns. Removing groups of extracted
capacitors in copies of the slow run of ``signoff run signoff/stage_decoder.toml`` showed
the cause. Without any wire capacitor the selects came after 0.211 ns, without those on
masterpb and masternb after 0.257 ns (first placement) and 0.293 ns (third), and without
those on heldp and heldn after 0.332 ns and 0.396 ns. The master nand gates are 0.5 um
wide and the held nodes are driven by the comparator through a 0.5 um transmission gate,
so a few fF of wiring is already more than their gate load.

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

The register channel holds 13 tracks, most of them for nets that span the row (dl and dlb
twice, pd, pdb, enp, enz, enn), so every connection between an nmos and a pmos of the
register crosses about 9.6 um. A register drawn as compact gates with the nmos and pmos
of each gate a few um apart, and the global nets kept out of that region, should bring
the held and master nodes near the schematic's load; that has not been tried.
