* model mdac: first MDAC, residue steps, loop gain and amplify-phase noise
.option reltol=1e-4 method=gear
.include $ROOT/benches/first_mdac.inc

* DC PATHS FOR THE AC OPERATING POINT, OPEN ABOVE A FEW HERTZ
* As in the ota_ac bench: the summing nodes and the CMFB control node have no DC path in
* the amplify phase, so each gets one through an inductor that is 1 uH in the transient
* and 1e12 H in the AC and noise runs, behind a resistor that is 1e15 ohm in the
* transient and 1 ohm after it. They hold the output and its common mode where the
* switched transient left them.
bsumdcp sumsourcep 0 v = v(vcmi) + (v(outp) - v(outn) - v(outset))/2
lsumdcp sumsourcep sumdcp 1u
rsumdcp sumdcp sump 1e15
bsumdcn sumsourcen 0 v = v(vcmi) - (v(outp) - v(outn) - v(outset))/2
lsumdcn sumsourcen sumdcn 1u
rsumdcn sumdcn sumn 1e15
voutset outset 0 0
lctrldc xdut.ctrl ctrldc 1u
rctrldc ctrldc ctrlset 1e15
vctrlref ctrlref 0 0.6
vcmset cmset 0 0.55
bctrlset ctrlset 0 v = v(ctrlref) + 10*((v(outp) + v(outn))/2 - v(cmset))

* NEXT STAGE'S SAMPLED CHARGE
* the differential voltage across its capacitors, which its top plates freeze, so .noise
* reads the OTA noise through the next stage's tracking bandwidth, with its kT/C
bnextsampled nextsampled 0 v = v(nextp) - v(nextsump) - v(nextn) + v(nextsumn)
