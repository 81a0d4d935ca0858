* sleep: power-down current from every supply and reference source, clock running
.include $ROOT/benches/converter.inc

vpd pds 0 {vdd}
rpd pds pd 50
vinp inps 0 0.55
vinn inns 0 0.55

.control
set num_threads=1
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch
tran 1n 600n uic

* AVERAGE OVER TEN CLOCKS, AFTER THE START-UP OF THE TRANSIENT
meas tran idda avg i(vdda) from=200n to=600n
meas tran iddd avg i(vddd) from=200n to=600n
meas tran irefp avg i(vrefp) from=200n to=600n
meas tran irefn avg i(vrefn) from=200n to=600n
meas tran icm avg i(vcm) from=200n to=600n
let vdda_ua = -1e6*idda
let vddd_ua = -1e6*iddd
let vrefp_ua = 1e6*abs(irefp)
let vrefn_ua = 1e6*abs(irefn)
let vcm_ua = 1e6*abs(icm)
let idd_ua = abs(vdda_ua) + abs(vddd_ua) + vrefp_ua + vrefn_ua + vcm_ua
print idd_ua vdda_ua vddd_ua vrefp_ua vrefn_ua vcm_ua
.endc
.end
