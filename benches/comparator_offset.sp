Comparator trip point against its +Vr/4 threshold
* trtol=1: with the extracted comparator one mismatch sample stopped on a time step too
* small at the clock edge; the tighter truncation limit steps through it
.option reltol=1e-4 method=gear trtol=1
.include $ROOT/benches/comparator_fixture.inc
.include $ROOT/benches/comparator_register.inc

.save v(vdd) v(above)

.include $ROOT/benches/comparator_trip.inc
.end
