* nswitch_ron: summing-node switch on-resistance at the 0.25 V line
.option reltol=1e-4
vdd vdd 0 {vdd}
ven en 0 {vdd}
va a 0 0.25
vb b 0 0.251
x1 a b en 0 nswitch

.control
set num_threads=1
op
let ron_ohm = 0.001/(-i(vb))
print ron_ohm
.endc
.end
