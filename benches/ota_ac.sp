* OTA loop gain: first MDAC in its amplify phase, loaded by the next stage
.option reltol=1e-4 method=gear
.include $ROOT/benches/first_mdac.inc

* CLOCKS
* Every line starts in the amplify phase, with the wake window open until 60 ns, and its
* dc value is that level. The transient then starts from an operating point with a DC
* path on every node, and the AC runs take the amplify phase with the window closed.
vphi1 phi1raw 0 dc {vdd} pulse({vdd} 0 19.4n 0.2n 0.2n 20.7n 40n)
vphi1b phi1braw 0 dc 0 pulse(0 {vdd} 19.4n 0.2n 0.2n 20.7n 40n)
vphi1e phi1eraw 0 dc {vdd} pulse({vdd} 0 19.0n 0.2n 0.2n 21.1n 40n)
vphi2 phi2raw 0 dc 0 pulse(0 {vdd} 20.3n 0.2n 0.2n 18.9n 40n)
vphi2b phi2braw 0 dc {vdd} pulse({vdd} 0 20.3n 0.2n 0.2n 18.9n 40n)
vphi2e phi2eraw 0 dc 0 pulse(0 {vdd} 20.3n 0.2n 0.2n 18.5n 40n)
vwake wakeraw 0 dc {vdd} pwl(0 {vdd} 60n {vdd} 60.2n 0)
vwakeb wakebraw 0 dc 0 pwl(0 0 60n 0 60.2n {vdd})
vpd pdraw 0 0
vpdb pdbraw 0 {vdd}

* INPUT, D = 0
* residue is the differential output that the amplify phase settles to
.param residue=0
vinp inpsource 0 {0.55 + residue/4}
vinn innsource 0 {0.55 - residue/4}
vdacp dacp vcm 0
vdacn dacn vcm 0

* DC PATHS FOR THE AC OPERATING POINT, OPEN ABOVE A FEW HERTZ
* The summing nodes and the CMFB control node have no DC path in the amplify phase.
* Inductors, not resistors, because the leakage of the open switches on these
* nodes would move them through any resistor large enough to stay out of the loop.
* Each summing node sits at vcmi plus half the output's departure from the value that
* the transient settled to, which closes the differential loop at DC whatever the offset,
* holds the output where the switched circuit put it and leaves the common mode at vcmi.
* The series resistors keep the paths open in the transient and are shorted for AC.
* The control node is then set to the value that the switched transient reached.
* The inductors are 1 uH in the transient and 1e12 H only in the AC runs: a 1e12 H
* inductor carrying the node shunt's picoamperes puts L/dt = 1e25 ohm into the matrix
* at the first time step, which stopped the transient (timestep too small at vcm).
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
save v(xdut.ctrl) v(outp) v(outn) i(vmeasure)
tran 20p 300n
meas tran ctrl_settled find v(xdut.ctrl) at=299n > /dev/null
meas tran outp_settled find v(outp) at=299n > /dev/null
meas tran outn_settled find v(outn) at=299n > /dev/null
meas tran idd_average avg i(vmeasure) from=259.5n to=299.5n > /dev/null
let idd_ua = 1e6*idd_average
let output_cm = (outp_settled + outn_settled)/2
echo "output common mode at the end of the amplify phase: $&output_cm V"
let out_settled = outp_settled - outn_settled
alter vctrlref dc = $&ctrl_settled
alter vcmset dc = $&output_cm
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
delete all
save v(outp) v(outn) v(gatep) v(gaten) v(sump) i(vprobep) v(xdut.ctrl)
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

* COMMON-MODE LOOP, CURRENT INJECTION AT THE CONTROL NODE AND THE OUTPUTS
* The CMFB loop closes inside the cell, where no series probe fits, so its loop
* gain is -z12*z21/(z11*z22) of the 2x2 impedance matrix at these two nodes.
alter @iprobectrl[acmag] = 1
ac dec 20 10 10g
alter @iprobectrl[acmag] = 0
alter @iprobeoutp[acmag] = 0.5
alter @iprobeoutn[acmag] = 0.5
ac dec 20 10 10g

* FIGURES
* The crossover is the last fall through 0 dB. At 85 C the leakage of the open switches
* on the summing nodes undoes the capacitive feedback below a few kilohertz, so the loop
* gain starts near 0 dB and the first fall can lie at tens of hertz.
* Each margin is the angle of -T at crossover, wrapped into (-180, 180], so an unwrapped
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
let z11 = ac3.v(xdut.ctrl)
let z21 = (ac3.v(outp) + ac3.v(outn))/2
let z12 = ac4.v(xdut.ctrl)
let z22 = (ac4.v(outp) + ac4.v(outn))/2
let cmloop = -z12*z21/(z11*z22)
let gain_db = db(gain)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let cmloop_db = db(cmloop)
let cmloop_phase = 180/pi*cph(cmloop)
meas ac ugbw when gain_db=0 fall=1 > /dev/null
meas ac crossover when loop_db=0 fall=last > /dev/null
meas ac loop_phase_at find loop_phase at=crossover > /dev/null
meas ac cm_crossover when cmloop_db=0 fall=last > /dev/null
meas ac cmloop_phase_at find cmloop_phase at=cm_crossover > /dev/null
let dc_gain_db = gain_db[0]
let ugbw_mhz = ugbw/1e6
let crossover_mhz = crossover/1e6
let unwrapped_margin_deg = 180 + loop_phase_at
let phase_margin_deg = unwrapped_margin_deg - 360*ceil((unwrapped_margin_deg - 180)/360)
let cm_unwrapped_margin = 180 + cmloop_phase_at
let cm_phase_margin_deg = cm_unwrapped_margin - 360*ceil((cm_unwrapped_margin - 180)/360)
let idd_ua = tran1.idd_ua
let residue_v = tran1.out_settled
let op_shift_mv = 1e3*op1.op_shift
let op_cm_shift_mv = 1e3*op1.op_cm_shift
print dc_gain_db phase_margin_deg unwrapped_margin_deg crossover_mhz cm_phase_margin_deg ugbw_mhz idd_ua residue_v op_shift_mv op_cm_shift_mv
.endc
.end
