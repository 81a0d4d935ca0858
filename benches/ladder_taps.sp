* threshold ladder taps and their settling after power-down release
.option reltol=1e-4 method=gear

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrp vrp_src 0 0.80
rrp vrp_src vrefp 20
vrn vrn_src 0 0.30
rrn vrn_src vrefn 20

* POWER-DOWN RELEASE AT 100 NS
vpdb pdb_src 0 pwl(0 0 100n 0 100.2n {vdd})
rpdb pdb_src pdb 50

xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdb vdd 0 ladder

.save v(vrefp) v(vrefn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) i(vrp)

.control
set num_threads=1
tran 0.2n 1u
let release = 100.1e-9
meas tran vp avg v(vrefp) from=0.9u to=1u
meas tran vn avg v(vrefn) from=0.9u to=1u
meas tran iladder avg i(vrp) from=0.9u to=1u

* error against an ideal division of the pin voltages, and against the nominal taps
let tap_error_mv = 0
let tap_abs_mv = 0
let settle = 0
foreach k 1 2 3 4 5 6 7
  meas tran final avg v(t$k) from=0.9u to=1u
  let ideal = vn + $k*(vp - vn)/8
  let nominal = 0.3 + $k*0.0625
  let error = abs(final - ideal)*1e3
  let absolute = abs(final - nominal)*1e3
  if error > tap_error_mv
    let tap_error_mv = error
  end
  if absolute > tap_abs_mv
    let tap_abs_mv = absolute
  end
  let distance = abs(v(t$k) - final)
  meas tran last when distance=1e-3 cross=last
  if last > settle
    let settle = last
  end
end
let ladder_ns = (settle - release)*1e9
let ladder_ua = -iladder*1e6
print tap_error_mv tap_abs_mv ladder_ns ladder_ua
.endc
.end
