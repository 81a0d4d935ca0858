* Sample-and-hold loop gain: both capacitors flipped around the OTA, loaded by stage 1 sampling
.option reltol=1e-4 method=gear

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vmeasure vdd vddota 0
vcmsource cmsource 0 0.55
rcm cmsource vcm 20
vcmisource cmisource 0 0.25
rcmi cmisource vcmi 20
xbias vbp vbn ready pd pdb vdd 0 bias

* CLOCKS
* Every line starts in the hold phase, with the wake window open until 60 ns, and its dc
* value is that level, so the transient starts from an operating point with a DC path on
* every node. The AC runs take the hold phase with the window closed.
vsample sampleraw 0 dc 0 pulse(0 {vdd} 20.3n 0.2n 0.2n 18.9n 40n)
vsampleb samplebraw 0 dc {vdd} pulse({vdd} 0 20.3n 0.2n 0.2n 18.9n 40n)
vsamplee sampleeraw 0 dc 0 pulse(0 {vdd} 20.3n 0.2n 0.2n 18.5n 40n)
vhold holdraw 0 dc {vdd} pulse({vdd} 0 19.4n 0.2n 0.2n 20.7n 40n)
vholdb holdbraw 0 dc 0 pulse(0 {vdd} 19.4n 0.2n 0.2n 20.7n 40n)
vholde holderaw 0 dc {vdd} pulse({vdd} 0 19.0n 0.2n 0.2n 21.1n 40n)
vwake wakeraw 0 dc {vdd} pwl(0 {vdd} 60n {vdd} 60.2n 0)
vwakeb wakebraw 0 dc 0 pwl(0 0 60n 0 60.2n {vdd})
vpd pdraw 0 0
vpdb pdbraw 0 {vdd}

* CLOCK AND CONTROL LINES THROUGH 50 OHM
rsample sampleraw sample 50
rsampleb samplebraw sampleb 50
rhold holdraw hold 50
rholdb holdbraw holdb 50
rholde holderaw holde 50
bsum sumraw 0 v = max(v(sampleeraw), v(wakeraw))
brst rstraw 0 v = max(v(sampleraw), v(wakeraw))
brstb rstbraw 0 v = {vdd} - max(v(sampleraw), v(wakeraw))
rsum sumraw sum 50
rrst rstraw rst 50
rrstb rstbraw rstb 50
rwake wakeraw wake 50
rwakeb wakebraw wakeb 50
rpd pdraw pd 50
rpdb pdbraw pdb 50

* HELD INPUT THROUGH 50 OHM
.param held=0
vinp inpsource 0 {0.55 + held/2}
vinn innsource 0 {0.55 - held/2}
rinp inpsource vinp 50
rinn innsource vinn 50

* SAMPLE-AND-HOLD
* circuits/sah.spice with the OTA inputs brought out for the probes
xcap sump botp botp sumn botn botn 0 mdac_caps
xinswitchp vinp botp sample sampleb 0 tgate_sh
xinswitchn vinn botn sample sampleb 0 tgate_sh
xsumswitchp sump vcmi sum 0 nswitch
xsumswitchn sumn vcmi sum 0 nswitch
xflipp botp outp hold holdb vdd 0 tgate
xflipn botn outn hold holdb vdd 0 tgate
cbotp botp 0 20f
cbotn botn 0 20f
ctopp sump 0 3f
ctopn sumn 0 3f
coutp outp 0 20f
coutn outn 0 20f

* LOOP-GAIN PROBES, ZERO AT DC
* the capacitors of outp return to sump, so sump drives the inverting input
vprobep gaten sump dc 0 ac 0
vproben gatep sumn dc 0 ac 0
iprobep 0 gaten dc 0 ac 0
iproben 0 gatep dc 0 ac 0
iprobectrl 0 xdut.ctrl dc 0 ac 0
iprobeoutp 0 outp dc 0 ac 0
iprobeoutn 0 outn dc 0 ac 0

* OTA
xdut gatep gaten outp outn vcm vbp vbn hold holdb sample sampleb rst rstb wake wakeb pd pdb vddota 0 ota

* STAGE 1 SAMPLING
xnextsp outp nextsp hold holdb vdd 0 tgate
xnextfp outp nextfp hold holdb vdd 0 tgate
xnextsn outn nextsn hold holdb vdd 0 tgate
xnextfn outn nextfn hold holdb vdd 0 tgate
xnextcaps nextsump nextsp nextfp nextsumn nextsn nextfn 0 mdac_caps
xnextsump nextsump vcmi holde 0 nswitch
xnextsumn nextsumn vcmi holde 0 nswitch
cnextsp nextsp 0 10f
cnextfp nextfp 0 10f
cnextsn nextsn 0 10f
cnextfn nextfn 0 10f
cnexttopp nextsump 0 3f
cnexttopn nextsumn 0 3f
* two comparator gates and wiring per output, estimated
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
* resistance is so high that the bare control voltage let it move by 10 to 75 mV.
vctrlref ctrlref 0 0.6
vcmset cmset 0 0.55
bctrlset ctrlset 0 v = v(ctrlref) + 10*((v(outp) + v(outn))/2 - v(cmset))

.control
set num_threads=1
* Take no transient fallback for any operating point: a point that Newton, gmin or source
* stepping cannot reach stops the run instead of being read unsettled.
optran 1 1 1 0 1u 0

* SWITCHED OPERATING POINT
save v(xdut.ctrl) v(outp) v(outn) v(sump) v(sumn)
tran 20p 300n
meas tran ctrl_settled find v(xdut.ctrl) at=299n > /dev/null
meas tran outp_settled find v(outp) at=299n > /dev/null
meas tran outn_settled find v(outn) at=299n > /dev/null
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

* OPERATING POINT AGAINST THE TRANSIENT
op
let op_shift = abs(v(outp) - v(outn) - tran1.out_settled)
let op_cm_shift = abs((v(outp) + v(outn))/2 - (tran1.outp_settled + tran1.outn_settled)/2)

* DIFFERENTIAL LOOP, TIAN'S METHOD AT THE OTA INPUTS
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
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* FIGURES
* The crossover is the last fall through 0 dB. At 85 C the leakage of the open switches
* on the summing nodes undoes the capacitive feedback below a few kilohertz, so the loop
* gain starts near 0 dB and the first fall can lie at tens of hertz.
* The margin is the angle of -T at crossover, wrapped into (-180, 180], so an unwrapped
* phase that has drifted by 360 deg over the sweep cannot pass as a margin above 180 deg.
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
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=last > /dev/null
meas ac loop_phase_at find loop_phase at=crossover > /dev/null
let unwrapped_margin = 180 + loop_phase_at
let phase_margin_deg = unwrapped_margin - 360*ceil((unwrapped_margin - 180)/360)
let dc_gain_db = db(gain[0])
let crossover_mhz = crossover/1e6
let held_v = tran1.out_settled
let op_shift_mv = 1e3*op1.op_shift
let op_cm_shift_mv = 1e3*op1.op_cm_shift
print phase_margin_deg crossover_mhz dc_gain_db held_v op_shift_mv op_cm_shift_mv
.endc
.end
