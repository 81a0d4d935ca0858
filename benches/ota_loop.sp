* OTA loop gain alone: flip-around MDAC in its amplify phase from kit capacitors and the drawn switches
.option reltol=1e-4 method=gear

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vmeasure vdd vddota 0
vcmsource cmsource 0 0.55
rcm cmsource vcm 20
vcmisource cmisource 0 0.25
rcmi cmisource vcmi 20

* BIAS FROM THE BENCH
* Four units (40 uA) into a diode of the bias cell's vbp line, with its 1 pF, in place of
* the bias cell, so that the bench holds the OTA and kit cells only.
ibias feed 0 dc 40u
rbias vbp feed 1k
xdiode vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.120p ad=1.520p ps=14.12u pd=9.52u
xcvbp vbp vdd cap_cmim w=25.8u l=25.8u
rvbn vbn 0 1meg

* CLOCKS THROUGH 50 OHM
* Every line starts in the amplify phase, with the wake window open until 60 ns, and its
* dc value is that level, as in ota_ac.
vphi1 phi1raw 0 dc {vdd} pulse({vdd} 0 19.4n 0.2n 0.2n 20.7n 40n)
vphi1b phi1braw 0 dc 0 pulse(0 {vdd} 19.4n 0.2n 0.2n 20.7n 40n)
vphi1e phi1eraw 0 dc {vdd} pulse({vdd} 0 19.0n 0.2n 0.2n 21.1n 40n)
vphi2 phi2raw 0 dc 0 pulse(0 {vdd} 20.3n 0.2n 0.2n 18.9n 40n)
vphi2b phi2braw 0 dc {vdd} pulse({vdd} 0 20.3n 0.2n 0.2n 18.9n 40n)
vphi2e phi2eraw 0 dc 0 pulse(0 {vdd} 20.3n 0.2n 0.2n 18.5n 40n)
vwake wakeraw 0 dc {vdd} pwl(0 {vdd} 60n {vdd} 60.2n 0)
vwakeb wakebraw 0 dc 0 pwl(0 0 60n 0 60.2n {vdd})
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
vpd pd 0 0
vpdb pdb 0 {vdd}

* INPUT THROUGH 50 OHM, D = 0
vinp inpsource 0 0.55
vinn innsource 0 0.55
rinp inpsource vinp 50
rinn innsource vinn 50

* FLIP-AROUND STAGE
* Cs = Cf = 200 fF a side as kit cap_cmim, top plates on the summing nodes
xcsp sump csp cap_cmim w=11.55u l=11.55u
xcfp sump cfp cap_cmim w=11.55u l=11.55u
xcsn sumn csn cap_cmim w=11.55u l=11.55u
xcfn sumn cfn cap_cmim w=11.55u l=11.55u
xholdp sump vcmi hold 0 nswitch
xholdn sumn vcmi hold 0 nswitch
xsamplecsp csp vinp phi2 phi2b vdd 0 tgate
xsamplecfp cfp vinp phi2 phi2b vdd 0 tgate
xsamplecsn csn vinn phi2 phi2b vdd 0 tgate
xsamplecfn cfn vinn phi2 phi2b vdd 0 tgate
xflipp cfp outp phi1 phi1b vdd 0 tgate
xflipn cfn outn phi1 phi1b vdd 0 tgate
xdacp csp vcm phi1 phi1b vdd 0 tgate
xdacn csn vcm phi1 phi1b vdd 0 tgate

* LOOP-GAIN PROBES, ZERO AT DC
* Cf of the positive output returns to sump, so sump drives the inverting input.
vprobep gaten sump dc 0 ac 0
vproben gatep sumn dc 0 ac 0
iprobep 0 gaten dc 0 ac 0
iproben 0 gatep dc 0 ac 0

* OTA
xdut gatep gaten outp outn vcm vbp vbn phi1 phi1b phi2 phi2b rst rstb wake wakeb pd pdb vddota 0 ota

* NEXT STAGE SAMPLING
* its Cs and Cf (400 fF a side) behind one switch, and two comparator gates estimated
xnextp outp nextp phi1 phi1b vdd 0 tgate
xnextn outn nextn phi1 phi1b vdd 0 tgate
xnextcsp nextsump nextp cap_cmim w=11.55u l=11.55u
xnextcfp nextsump nextp cap_cmim w=11.55u l=11.55u
xnextcsn nextsumn nextn cap_cmim w=11.55u l=11.55u
xnextcfn nextsumn nextn cap_cmim w=11.55u l=11.55u
xnextholdp nextsump vcmi phi1e 0 nswitch
xnextholdn nextsumn vcmi phi1e 0 nswitch
cwirep outp 0 40f
cwiren outn 0 40f

* DC PATHS FOR THE AC OPERATING POINT
* As in ota_ac: open in the transient, and in the AC runs 1e12 H paths that hold each
* summing node at vcmi plus half the output error from the transient's held value, and
* the CMFB control node at its settled voltage.
bsumdcp sumsourcep 0 v = v(vcmi) + (v(outp) - v(outn) - v(outset))/2
lsumdcp sumsourcep sumdcp 1u
rsumdcp sumdcp sump 1e15
bsumdcn sumsourcen 0 v = v(vcmi) - (v(outp) - v(outn) - v(outset))/2
lsumdcn sumsourcen sumdcn 1u
rsumdcn sumdcn sumn 1e15
voutset outset 0 0
lctrldc xdut.ctrl ctrldc 1u
rctrldc ctrldc ctrlset 1e15
* The control node is held at the transient's settled value, corrected at DC so that the
* output common mode stays where the transient left it: the outputs' common-mode
* resistance is so high that the bare control voltage let it move by 10 to 75 mV in ota_ac
* and sah_ac. This bench prints no common-mode figure of its own.
vctrlref ctrlref 0 0.6
vcmset cmset 0 0.55
bctrlset ctrlset 0 v = v(ctrlref) + 10*((v(outp) + v(outn))/2 - v(cmset))

.control
set num_threads=1
* no transient fallback for any operating point, as in ota_ac
optran 1 1 1 0 1u 0

* SWITCHED OPERATING POINT
save v(xdut.ctrl) v(outp) v(outn) i(vmeasure)
tran 20p 300n
meas tran ctrl_settled find v(xdut.ctrl) at=299n > /dev/null
meas tran outp_settled find v(outp) at=299n > /dev/null
meas tran outn_settled find v(outn) at=299n > /dev/null
meas tran idd_average avg i(vmeasure) from=259.5n to=299.5n > /dev/null
let out_settled = outp_settled - outn_settled
let cm_settled = (outp_settled + outn_settled)/2
alter vctrlref dc = $&ctrl_settled
alter vcmset dc = $&cm_settled
alter voutset dc = $&out_settled
alter vwake dc = 0
let supply = @vsupply[dc]
alter vwakeb dc = $&supply
alter rsumdcp = 1
alter rsumdcn = 1
alter rctrldc = 1
alter lsumdcp = 1e12
alter lsumdcn = 1e12
alter lctrldc = 1e12

* DIFFERENTIAL LOOP, TIAN'S METHOD AT THE OTA INPUTS
delete all
save v(outp) v(outn) v(gatep) v(gaten) v(sump) i(vprobep)
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 20 10 10g
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 10 10g

* FIGURES
* crossover at the last fall through 0 dB, margin wrapped into (-180, 180], as in ota_ac
let gain = (ac1.v(outp) - ac1.v(outn))/(ac1.v(gatep) - ac1.v(gaten))
let vx1 = ac1.v(sump)
let vy1 = ac1.v(gaten)
let i1 = -ac1.i(vprobep)
let v2 = ac2.v(sump)
let i2 = -ac2.i(vprobep)
let forward = (vx1*i2 - v2*i1)/(vy1*i2 - v2*i1)
let zload = vy1/i1
let zsource = -v2*(1 - forward)/i2
let loop = -forward*zload/(zsource + zload)
let gain_db = db(gain)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=last > /dev/null
meas ac loop_phase_at find loop_phase at=crossover > /dev/null
let dc_gain_db = gain_db[0]
let crossover_mhz = crossover/1e6
let unwrapped_margin_deg = 180 + loop_phase_at
let phase_margin_deg = unwrapped_margin_deg - 360*ceil((unwrapped_margin_deg - 180)/360)
let idd_ua = 1e6*tran1.idd_average
print dc_gain_db phase_margin_deg crossover_mhz idd_ua
.endc
.end
