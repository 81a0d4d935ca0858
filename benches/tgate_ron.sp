* tgate on-resistance sweep over the signal range
.option reltol=1e-4
va a 0 0.55
vb b 0 0.551
ven en 0 {vdd}
x1 a b en 0 vdd 0 tgate
vdd vdd 0 {vdd}
.control
set num_threads=1
let rmax = 0
let rmin = 1e9
foreach v 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alter va dc=$v
  alter vb dc=$v+0.001
  op
  let r = 0.001/(-i(vb))
  if r > rmax
    let rmax = r
  end
  if r < rmin
    let rmin = r
  end
end
print rmax rmin
.endc
.end
