* OTA settling: first MDAC residue after a full-scale step, loaded by the next stage
.option reltol=1e-4 method=gear
.include $ROOT/benches/first_mdac.inc

* CLOCKS
* Wake window, then sample and amplify twice, then a sample and an amplify phase
* held long enough to give the final value. The measured phase starts at 120.4 ns.
* The window is open at time zero, so the operating point has a DC path on every node.
vphi1 phi1raw 0 pwl(0n 0 40.3n 0 40.5n {vdd} 59.4n {vdd} 59.6n 0 80.3n 0 80.5n {vdd} 99.4n {vdd} 99.6n 0 120.3n 0 120.5n {vdd})
vphi1b phi1braw 0 pwl(0n {vdd} 40.3n {vdd} 40.5n 0 59.4n 0 59.6n {vdd} 80.3n {vdd} 80.5n 0 99.4n 0 99.6n {vdd} 120.3n {vdd} 120.5n 0)
vphi1e phi1eraw 0 pwl(0n 0 40.3n 0 40.5n {vdd} 59.0n {vdd} 59.2n 0 80.3n 0 80.5n {vdd} 99.0n {vdd} 99.2n 0 120.3n 0 120.5n {vdd})
vphi2 phi2raw 0 pwl(0n 0 0.5n 0 0.7n {vdd} 39.4n {vdd} 39.6n 0 60.3n 0 60.5n {vdd} 79.4n {vdd} 79.6n 0 100.3n 0 100.5n {vdd} 119.4n {vdd} 119.6n 0)
vphi2b phi2braw 0 pwl(0n {vdd} 0.5n {vdd} 0.7n 0 39.4n 0 39.6n {vdd} 60.3n {vdd} 60.5n 0 79.4n 0 79.6n {vdd} 100.3n {vdd} 100.5n 0 119.4n 0 119.6n {vdd})
vphi2e phi2eraw 0 pwl(0n 0 0.5n 0 0.7n {vdd} 39.0n {vdd} 39.2n 0 60.3n 0 60.5n {vdd} 79.0n {vdd} 79.2n 0 100.3n 0 100.5n {vdd} 119.0n {vdd} 119.2n 0)
vwake wakeraw 0 pwl(0n {vdd} 30n {vdd} 30.2n 0)
vwakeb wakebraw 0 pwl(0n 0 30n 0 30.2n {vdd})
vpd pdraw 0 0
vpdb pdbraw 0 {vdd}

* FULL-SCALE INPUT, D = +1, RESIDUE +0.5 V
vinp inpsource 0 0.80
vinn innsource 0 0.30
vdacp dacp vrefp 0
vdacn dacn vrefn 0

.control
set num_threads=1
* no transient fallback for the operating point, as in ota_ac
optran 1 1 1 0 1u 0
save v(outp) v(outn)
tran 10p 220n
let residue = v(outp) - v(outn)
meas tran residue_16ns find residue at=136.4n > /dev/null
meas tran residue_final find residue at=219n > /dev/null
let settle_error_pct = 100*abs(residue_16ns - residue_final)/abs(residue_final)
print settle_error_pct
.endc
.end
