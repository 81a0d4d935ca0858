* model sah: sample-and-hold, held ramps and levels, then its hold-phase noise
.option reltol=1e-4 method=gear
.include $ROOT/circuits/sah.spice

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vcmsource cmsource 0 0.55
rcm cmsource vcm 20
vcmisource cmisource 0 0.25
rcmi cmisource vcmi 20
xbias vbp vbn ready pd pdb vdd 0 bias
* the bias cell's start-up latch (kq, kqn) and ready path have a second, unpowered state that
* Newton and source stepping fell into on the hold operating point of one mismatch sample at
* slow; the nodesets start every operating point from the released state the transient holds
.nodeset v(xbias.kq)={vdd} v(xbias.kqn)=0 v(xbias.gs)={vdd} v(xbias.gd)={vdd} v(xbias.ok)={vdd}

* CLOCK AND CONTROL LINES THROUGH 50 OHM
* the OTA reset follows the wake window, as the clock generator's line does
rsample sampleraw sample 50
rsampleb samplebraw sampleb 50
rhold holdraw hold 50
rholdb holdbraw holdb 50
rholde holderaw holde 50
brst rstraw 0 v = max(v(sampleraw), v(wakeraw))
brstb rstbraw 0 v = {vdd} - max(v(sampleraw), v(wakeraw))
rrst rstraw rst 50
rrstb rstbraw rstb 50
rwake wakeraw wake 50
rwakeb wakebraw wakeb 50
rpd pdraw pd 50
rpdb pdbraw pdb 50

* SUMMING-SWITCH LINE
* Driven as in the clock generator, by a kit nor2 of the early phase and the wake window
* and the small line driver, and loaded by the eight summing switches on the line. The
* sample is frozen as the switch gates fall, so the edge sets the lag: with a 0.2 ns edge
* from the bench the lag came out 19 ps longer than in the whole converter at tt.
rearly sampleeraw early 50
xsumgate sumn early wake vdd 0 sg13g2_nor2_1
xsumdriver sumn sum 0 vdd 0 drive_low_small
xsumload1 vcmi vcmi sum 0 nswitch
xsumload2 vcmi vcmi sum 0 nswitch
xsumload3 vcmi vcmi sum 0 nswitch
xsumload4 vcmi vcmi sum 0 nswitch
xsumload5 vcmi vcmi sum 0 nswitch
xsumload6 vcmi vcmi sum 0 nswitch

* INPUT THROUGH 50 OHM
rinp inpsource vinp 50
rinn innsource vinn 50

* SAMPLE-AND-HOLD
xsah vinp vinn outp outn vcm vcmi vbp vbn sample sampleb hold holdb sum rst rstb
+ wake wakeb pd pdb vdd 0 sah

* STAGE 1 SAMPLING IN THE HOLD PHASE
xnextp outp nextp hold holdb vdd 0 tgate
xnextn outn nextn hold holdb vdd 0 tgate
xnextcaps nextsump nextp nextp nextsumn nextn nextn 0 mdac_caps
xnextholdp nextsump vcmi holde 0 nswitch
xnextholdn nextsumn vcmi holde 0 nswitch
* two comparator gates and wiring per output, estimated
cwirep outp 0 40f
cwiren outn 0 40f

* DC PATHS FOR THE NOISE OPERATING POINT, OPEN ABOVE A FEW HERTZ
* as in the mdac deck: the summing nodes and the CMFB control node float in the hold
* phase, so each gets a path that is open in the transient
bsumdcp sumsourcep 0 v = v(vcmi) + (v(outp) - v(outn) - v(outset))/2
lsumdcp sumsourcep sumdcp 1u
rsumdcp sumdcp xsah.topp 1e15
bsumdcn sumsourcen 0 v = v(vcmi) - (v(outp) - v(outn) - v(outset))/2
lsumdcn sumsourcen sumdcn 1u
rsumdcn sumdcn xsah.topn 1e15
voutset outset 0 0
lctrldc xsah.xota.ctrl ctrldc 1u
rctrldc ctrldc ctrlset 1e15
vctrlref ctrlref 0 0.6
vcmset cmset 0 0.55
bctrlset ctrlset 0 v = v(ctrlref) + 10*((v(outp) + v(outn))/2 - v(cmset))

* STAGE 1'S SAMPLED CHARGE
* the differential voltage across its capacitors, which its top plates freeze, so .noise
* reads the OTA noise through stage 1's tracking bandwidth, with its kT/C
bnextsampled nextsampled 0 v = v(nextp) - v(nextsump) - v(nextn) + v(nextsumn)
