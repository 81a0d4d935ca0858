* clock generator: phase gap, early lead, DAC deadline and wake sequence
.option method=gear

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 19.8n 40n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pds pd 50
vready readys 0 pwl(0 0 300n 0 300.2n {vdd})
rready readys ready 50

xdut clk pd ready ph1 ph1b ph2 ph2b sum1 sum2 rst1 rst1b rst2 rst2b cmp1 cmp2 dl1 dl2
+ wake wakeb valid dclk pdl pdbl vdd 0 clockgen

* LINE LOADS
* switch gates per line and about 0.1 pF of wiring on each long line
cph1 ph1 0 1.0p
cph1b ph1b 0 1.3p
cph2 ph2 0 0.75p
cph2b ph2b 0 1.1p
ccmp1 cmp1 0 0.25p
ccmp2 cmp2 0 0.35p
csum1 sum1 0 0.1p
csum2 sum2 0 0.1p
crst1 rst1 0 0.1p
crst2 rst2 0 0.1p
crst1b rst1b 0 0.1p
crst2b rst2b 0 0.1p
cdl1 dl1 0 0.1p
cdl2 dl2 0 0.1p
cwake wake 0 0.15p
cwakeb wakeb 0 0.15p
cpdl pdl 0 0.3p
cpdbl pdbl 0 0.3p

.control
set num_threads=1
save vdd ph1 ph2 sum1 sum2 cmp1 dl1 dl2 wake valid
tran 1n 1000n
let h = v(vdd)[0]/2

* EDGES AFTER THE WINDOW
meas tran gap12 trig v(ph1) val=$&h fall=1 td=800n targ v(ph2) val=$&h rise=1 td=800n
meas tran ph2_fall when v(ph2)=$&h fall=1 td=800n
meas tran ph1_rise when v(ph1)=$&h rise=1 td=$&ph2_fall
let gap21 = ph1_rise - ph2_fall
meas tran lead1 trig v(sum1) val=$&h fall=1 td=800n targ v(ph1) val=$&h fall=1 td=800n
meas tran lead2 trig v(sum2) val=$&h fall=1 td=800n targ v(ph2) val=$&h fall=1 td=800n
meas tran skew trig v(sum1) val=$&h fall=1 td=800n targ v(cmp1) val=$&h rise=1 td=800n
meas tran deadline1 trig v(ph2) val=$&h rise=1 td=800n targ v(dl1) val=$&h rise=1 td=800n
meas tran deadline2 trig v(ph1) val=$&h rise=1 td=800n targ v(dl2) val=$&h rise=1 td=800n

* WAKE SEQUENCE, FROM RELEASE AT 100 NS
meas tran wake_start when v(wake)=$&h rise=1
meas tran wake_end when v(wake)=$&h fall=1
meas tran valid_rise when v(valid)=$&h rise=1

let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let lead1_ns = lead1*1e9
let lead2_ns = lead2*1e9
let comparator_skew_ns = skew*1e9
let deadline1_ns = deadline1*1e9
let deadline2_ns = deadline2*1e9
let wake_start_ns = wake_start*1e9 - 100
let wake_end_ns = wake_end*1e9 - 100
let valid_ns = valid_rise*1e9 - 100
print gap12_ns gap21_ns lead1_ns lead2_ns comparator_skew_ns deadline1_ns deadline2_ns
print wake_start_ns wake_end_ns valid_ns
.endc
.end
