* power: converting a full-scale 3.1 MHz sine at 25 MS/s, every supply and reference source
.include $ROOT/benches/converter.inc
.include $ROOT/build/logic/correction.spice

vpd pds 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pds pd 50
vinp inps 0 sin(0.55 0.24 3.125meg 600n)
vinn inns 0 sin(0.55 -0.24 3.125meg 600n)

.control
set num_threads=1
save vdda vddd refps refns cms vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch
tran 1n 1000n uic

* AVERAGE OVER TEN CLOCKS AFTER THE WAKE WINDOW
let pdda = -v(vdda)*i(vdda)
let pddd = -v(vddd)*i(vddd)
let prefs = -v(refps)*i(vrefp) - v(refns)*i(vrefn) - v(cms)*i(vcm)
meas tran pdda_avg avg pdda from=600n to=1000n
meas tran pddd_avg avg pddd from=600n to=1000n
meas tran prefs_avg avg prefs from=600n to=1000n
let active_mw = 1000*(pdda_avg + pddd_avg + prefs_avg)
let vdda_mw = 1000*pdda_avg
let vddd_mw = 1000*pddd_avg
let references_mw = 1000*prefs_avg
print active_mw vdda_mw vddd_mw references_mw
.endc
.end
