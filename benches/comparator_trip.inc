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
if bracketed > 0
  print offset_mv
else
  echo trip point outside +-120 mV of the threshold
end
.endc
