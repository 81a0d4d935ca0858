* tgate_sh_ron: sample-and-hold switch on-resistance and its spread over the signal range
.option reltol=1e-4
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsa sa 0 0.55
vsb sb 0 0.551
x2 sa sb en 0 0 tgate_sh

.control
set num_threads=1
let sh_max = 0
let sh_min = 1e9
foreach v 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alter vsa dc=$v
  alter vsb dc=$v+0.001
  op
  let sh = 0.001/(-i(vsb))
  if sh > sh_max
    let sh_max = sh
  end
  if sh < sh_min
    let sh_min = sh
  end
end
let sh_ron_max_ohm = sh_max
let sh_spread_ohm = sh_max - sh_min
print sh_ron_max_ohm sh_spread_ohm
.endc
.end
