* sleep: power-down current from every supply and reference source, clock running
.include $ROOT/benches/converter.inc
.include $ROOT/build/logic/correction.spice

vpd pds 0 {vdd}
rpd pds pd 50
vinp inps 0 0.55
vinn inns 0 0.55

.control
set num_threads=1
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch
tran 1n 3000n uic

* LEAKAGE, NOT CHARGING
* The ladder-tap decoupling and the cut lines charge for several hundred nanoseconds
* after the uic start, so the current is averaged over the last ten clocks, and the ten
* before them show how far it still moves.
let isum = -i(vdda) - i(vddd) + abs(i(vrefp)) + abs(i(vrefn)) + abs(i(vcm))
meas tran earlier avg isum from=2200n to=2600n > /dev/null
meas tran idda avg i(vdda) from=2600n to=3000n
meas tran iddd avg i(vddd) from=2600n to=3000n
meas tran irefp avg i(vrefp) from=2600n to=3000n
meas tran irefn avg i(vrefn) from=2600n to=3000n
meas tran icm avg i(vcm) from=2600n to=3000n
let vdda_ua = -1e6*idda
let vddd_ua = -1e6*iddd
let vrefp_ua = 1e6*abs(irefp)
let vrefn_ua = 1e6*abs(irefn)
let vcm_ua = 1e6*abs(icm)
let idd_ua = abs(vdda_ua) + abs(vddd_ua) + vrefp_ua + vrefn_ua + vcm_ua
let change_pct = 100*abs(idd_ua/(1e6*earlier) - 1)
print idd_ua vdda_ua vddd_ua vrefp_ua vrefn_ua vcm_ua change_pct
.endc
.end
