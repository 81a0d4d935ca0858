Comparator trip point with no mismatch, loaded by kit gates in place of its register
.option reltol=1e-4 method=gear trtol=1
.include $ROOT/benches/comparator_fixture.inc

* LOAD
* one kit inverter on each output, about the gate and junction load of the register's
* master, so this bench holds the drawn comparator and kit cells only
xloadabove aboveb above vdd 0 sg13g2_inv_1
xloadbelow belowb below vdd 0 sg13g2_inv_1

.save v(vdd) v(above)

.include $ROOT/benches/comparator_trip.inc
.end
