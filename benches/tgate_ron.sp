* tgate_ron: MDAC switch on-resistance over the signal range, with body effect
.option reltol=1e-4
vdd vdd 0 {vdd}
ven en 0 {vdd}
va a 0 0.55
vb b 0 0.551
x1 a b en 0 vdd 0 tgate

.control
set num_threads=1
let ron_max = 0
foreach v 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alter va dc=$v
  alter vb dc=$v+0.001
  op
  let ron = 0.001/(-i(vb))
  if ron > ron_max
    let ron_max = ron
  end
end
let ron_max_ohm = ron_max
print ron_max_ohm
.endc
.end
