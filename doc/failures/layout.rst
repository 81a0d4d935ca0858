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
