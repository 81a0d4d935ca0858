* OTA power-down current: bias lines clamped, every switch open
.option reltol=1e-4 method=gear
.include $ROOT/benches/first_mdac.inc

* POWER-DOWN STATE
* The bias block clamps vbp to vdd and vbn to vss, and every switch line is off.
vphi1 phi1raw 0 0
vphi1b phi1braw 0 {vdd}
vphi1e phi1eraw 0 0
vphi2 phi2raw 0 0
vphi2b phi2braw 0 {vdd}
vphi2e phi2eraw 0 0
vwake wakeraw 0 0
vwakeb wakebraw 0 {vdd}
vpd pdraw 0 {vdd}
vpdb pdbraw 0 0

vinp inpsource 0 0.55
vinn innsource 0 0.55
vdacp dacp vcm 0
vdacn dacn vcm 0

.control
set num_threads=1
save i(vmeasure) i(vmeasurecm)
tran 1n 200n
meas tran supply_average avg i(vmeasure) from=100n to=200n > /dev/null
meas tran cm_average avg i(vmeasurecm) from=100n to=200n > /dev/null
let idd_pd_ua = 1e6*(supply_average + cm_average)
print idd_pd_ua
.endc
.end
