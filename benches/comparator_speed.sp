Comparator decision time and supply current at +Vr/4
.option reltol=1e-4 method=gear
.include $ROOT/benches/comparator_fixture.inc
.include $ROOT/benches/comparator_register.inc

.save v(vdd) v(clk) v(above) v(below) i(vcomparator) i(vclock)

.control
set num_threads=1

* Vectors made here live in the const plot, where later lets update them.
let supply = 0
let half = 0
let low = 0.005
let high = 0.245
let middle = 0
let before = 0
let final = 0
let step = 0
let bracketed = 0
let trip = 0
let offset_mv = 0
let test = 0
let edge = 0
let decided = 0
let delay = 0
let slowest = 0
let slowest_1mv = 0
let failures = 0
let decision_ns = 0
let decision_1mv_ns = 0
let mean = 0
let held = 0
let resetting = 0
let supply_ua = 0
let static_na = 0
let idle = 0
let worst = 0
let runs = 0
let pd_na = 0
let charge = 0
let clk_input_ff = 0

* TRIP POINT
* Bisection over +-120 mV around the threshold. Each trial makes a decision 20 mV
* below the input under test first, as a rising ramp would.
alterparam difference = 0.005
alterparam prior = -0.015
reset
tran 1n 54n
let supply = v(vdd)[0]
let half = supply/2
if v(above)[length(v(above))-1] < half
  let bracketed = 1
end
alterparam difference = 0.245
alterparam prior = 0.225
reset
tran 1n 54n
if v(above)[length(v(above))-1] < half
  let bracketed = 0
end
while step < 12
  let middle = (low + high)/2
  let before = middle - 0.02
  alterparam difference = $&middle
  alterparam prior = $&before
  reset
  tran 1n 54n
  let final = v(above)[length(v(above))-1]
  if final > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2
let offset_mv = (trip - 0.125)*1000
if bracketed = 0
  echo trip point outside +-120 mV of the threshold
  let failures = 4
end

* DECISION TIME
* clk at half swing to above or below at half swing, on the second decision. The
* prior input lies 20 mV on the far side of the trip point.
foreach overdrive 0.010 -0.010 0.001 -0.001
  let test = trip + $overdrive
  let before = test - 0.02
  if $overdrive < 0
    let before = test + 0.02
  end
  alterparam difference = $&test
  alterparam prior = $&before
  reset
  tran 20p 54n
  let edge = 0
  let decided = 0
  meas tran edge when v(clk)=$&half rise=2
  if $overdrive > 0
    meas tran decided when v(above)=$&half rise=1 from=50n
  else
    meas tran decided when v(below)=$&half rise=1 from=50n
  end
  if decided > 0
    let delay = (decided - edge)*1e9
    if abs($overdrive) > 0.005
      if delay > slowest
        let slowest = delay
      end
    else
      if delay > slowest_1mv
        let slowest_1mv = delay
      end
    end
  else
    let failures = failures + 1
  end
end
if failures = 0
  let decision_ns = slowest
  let decision_1mv_ns = slowest_1mv
  print decision_ns decision_1mv_ns
else
  echo no decision in $&failures of the four overdrive runs
end

* SUPPLY CURRENT
* a 10 mV decision every 40 ns; the clock charge needs the fine step
let test = trip + 0.01
alterparam difference = $&test
alterparam prior = $&test
reset
tran 20p 50n
let mean = 0
let charge = 0
meas tran mean avg i(vcomparator) from=10n to=50n
meas tran charge integ i(vclock) from=9.5n to=11n
if mean < 0
  let supply_ua = -mean*1e6
  print supply_ua
else
  echo supply current not measured
end
if charge < 0
  let clk_input_ff = -charge/supply*1e15
  print clk_input_ff
else
  echo clk input charge not measured
end

* STATIC CURRENT
* The tail node charges slowly in reset, so the static current is taken 100 ns into a
* long hold after a decision and in a long reset.
alterparam width = 1u
reset
tran 1n 150n
let held = 1
meas tran held avg i(vcomparator) from=140n to=150n
alterparam clocked = 0
reset
tran 1n 150n
let resetting = 1
meas tran resetting avg i(vcomparator) from=140n to=150n
if abs(held) < 0.5 & abs(resetting) < 0.5
  let static_na = abs(held)*1e9
  if abs(resetting) > abs(held)
    let static_na = abs(resetting)*1e9
  end
  print static_na
else
  echo static current not measured
end

* POWER-DOWN CURRENT
* clk held low, every input at vss, at vdd, and split
foreach level 0 1 2
  if $level = 0
    alterparam common = 0
    alterparam prior = 0
    alterparam difference = 0
    alterparam tapp = 0
    alterparam tapn = 0
  end
  if $level = 1
    alterparam common = $&supply
    alterparam tapp = $&supply
    alterparam tapn = $&supply
  end
  if $level = 2
    alterparam common = $&half
    alterparam prior = $&supply
    alterparam difference = $&supply
    alterparam tapp = $&supply
    alterparam tapn = 0
  end
  reset
  tran 1n 50n
  let idle = 1
  meas tran idle avg i(vcomparator) from=40n to=50n
  if idle < 0.5
    let runs = runs + 1
    if abs(idle) > worst
      let worst = abs(idle)
    end
  end
end
if runs = 3
  let pd_na = worst*1e9
  print pd_na
else
  echo power-down current not measured
end
.endc
.end
