* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vmeasure vdd vddota 0
vrefpsource refpsource 0 0.80
rrefp refpsource vrefp 20
vrefnsource refnsource 0 0.30
rrefn refnsource vrefn 20
vcmsource cmsource 0 0.55
rcm cmsource vcm 20
vcmisource cmisource 0 0.25
rcmi cmisource vcmi 20
* the OTA's vcm pin through an ammeter
vmeasurecm vcm vcmota 0
* the macro's own bias, so the current follows the corner as it does in the converter
xbias vbp vbn ready pd pdb vdd 0 bias

* CLOCK AND CONTROL LINES THROUGH 50 OHM
rphi1 phi1raw phi1 50
rphi1b phi1braw phi1b 50
rphi1e phi1eraw phi1e 50
rphi2 phi2raw phi2 50
rphi2b phi2braw phi2b 50
brst rstraw 0 v = max(v(phi2raw), v(wakeraw))
brstb rstbraw 0 v = {vdd} - max(v(phi2raw), v(wakeraw))
bhold holdraw 0 v = max(v(phi2eraw), v(wakeraw))
rrst rstraw rst 50
rrstb rstbraw rstb 50
rhold holdraw hold 50
rwake wakeraw wake 50
rwakeb wakebraw wakeb 50
rpd pdraw pd 50
rpdb pdbraw pdb 50

* INPUT THROUGH 50 OHM
rinp inpsource vinp 50
rinn innsource vinn 50

* FIRST MDAC
xcaps sump csp cfp sumn csn cfn 0 mdac_caps
xholdp sump vcmi hold 0 nswitch
xholdn sumn vcmi hold 0 nswitch
xsamplecsp csp vinp phi2 phi2b vdd 0 tgate
xsamplecfp cfp vinp phi2 phi2b vdd 0 tgate
xsamplecsn csn vinn phi2 phi2b vdd 0 tgate
xsamplecfn cfn vinn phi2 phi2b vdd 0 tgate
xflipp cfp outp phi1 phi1b vdd 0 tgate
xflipn cfn outn phi1 phi1b vdd 0 tgate
xdacp csp dacp phi1 phi1b vdd 0 tgate
xdacn csn dacn phi1 phi1b vdd 0 tgate
* summing-node wiring outside the array and the OTA, from the drawn stage's extraction
* (21.8 and 22.0 fF on topp and topn, against 15.4 and 15.5 fF in the two cells alone)
ctopp sump 0 6.4f
ctopn sumn 0 6.5f

* LOOP-GAIN PROBES, ZERO AT DC
* Cf of the positive output returns to sump, so sump drives the inverting input.
vprobep gaten sump dc 0 ac 0
vproben gatep sumn dc 0 ac 0
iprobep 0 gaten dc 0 ac 0
iproben 0 gatep dc 0 ac 0
iprobectrl 0 xdut.ctrl dc 0 ac 0
iprobeoutp 0 outp dc 0 ac 0
iprobeoutn 0 outn dc 0 ac 0

* OTA
xdut gatep gaten outp outn vcmota vbp vbn phi1 phi1b phi2 phi2b rst rstb wake wakeb pd pdb vddota 0 ota

* NEXT STAGE SAMPLING
xnextp outp nextp phi1 phi1b vdd 0 tgate
xnextn outn nextn phi1 phi1b vdd 0 tgate
xnextcaps nextsump nextp nextp nextsumn nextn nextn 0 mdac_caps
xnextholdp nextsump vcmi phi1e 0 nswitch
xnextholdn nextsumn vcmi phi1e 0 nswitch
* two comparator gates and wiring per output, estimated
cwirep outp 0 40f
cwiren outn 0 40f
