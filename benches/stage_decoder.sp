Decision register and DAC selects for D = +1, 0, -1, a late comparator, both set, and power-down
.option reltol=1e-4 method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vdecoder vdddecoder 0 {vdd}

* DEADLINE CLOCK
* dl at half swing rises at 10 + 40k ns and falls 19 ns later; it stays low in power-down
vdl dlsource 0 pulse(0 {vdd} 9.9n 200p 200p 18.8n 40n 6)
rdl dlsource dl 50

* COMPARATOR OUTPUTS
* Decisions arrive 0.5 ns before dl and clear 1 ns after it falls. Cycles: 0 above,
* 1 none, 2 below, 3 above 0.2 ns after dl (late), 4 both, 5 below.
vabove abovesource 0 pwl(0 0 9.4n 0 9.6n {vdd} 30n {vdd} 30.2n 0
+ 130.1n 0 130.3n {vdd} 150n {vdd} 150.2n 0 169.4n 0 169.6n {vdd} 190n {vdd} 190.2n 0)
vbelow belowsource 0 pwl(0 0 89.4n 0 89.6n {vdd} 110n {vdd} 110.2n 0
+ 169.4n 0 169.6n {vdd} 190n {vdd} 190.2n 0 209.4n 0 209.6n {vdd} 230n {vdd} 230.2n 0)
rabove abovesource above 50
rbelow belowsource below 50

* POWER-DOWN
* pdb starts low to clear the register and falls again at 232 ns, after cycle 5
vpdb pdbsource 0 pwl(0 0 1n 0 1.2n {vdd} 232n {vdd} 232.2n 0)
rpdb pdbsource pdb 50

xdecoder above below dl pdb dacp dacpb dacz daczb dacn dacnb bpos bneg vdddecoder 0 stage_decoder

* LOADS
* Each select pair drives the gates of two tgates. Wiring brings each line to about
* 0.2 pF: the tgate gates add 34 fF to a select and 50 fF to a complement.
vplate plate 0 0.55
xloadp1 plate plate dacp dacpb vdd 0 tgate
xloadp2 plate plate dacp dacpb vdd 0 tgate
xloadz1 plate plate dacz daczb vdd 0 tgate
xloadz2 plate plate dacz daczb vdd 0 tgate
xloadn1 plate plate dacn dacnb vdd 0 tgate
xloadn2 plate plate dacn dacnb vdd 0 tgate
cwirep dacp 0 166f
cwirepb dacpb 0 150f
cwirez dacz 0 166f
cwirezb daczb 0 150f
cwiren dacn 0 166f
cwirenb dacnb 0 150f
* the correction logic reads the bits
xlogicp bposb bpos vdd 0 sg13g2_inv_1
xlogicn bnegb bneg vdd 0 sg13g2_inv_1

.save v(vdd) v(dl) v(dacp) v(dacpb) v(dacz) v(daczb) v(dacn) v(dacnb) v(bpos) v(bneg) i(vdecoder) i(vdl)

.control
set num_threads=1
tran 10p 250n
let supply = v(vdd)[0]
let half = supply/2

* SELECT AND RELEASE DELAYS
* dl at half swing to the selected line and its complement at half swing
let select_ns = 0
let release_ns = 0
let missing = 0
foreach cycle 1 2 3
  if $cycle = 1
    set select = dacp
  end
  if $cycle = 2
    set select = dacz
  end
  if $cycle = 3
    set select = dacn
  end
  let rise = 0
  let fall = 0
  let on = 0
  let onb = 0
  let off = 0
  let offb = 0
  meas tran rise when v(dl)=$&half rise=$cycle
  meas tran fall when v(dl)=$&half fall=$cycle
  meas tran on when v($select)=$&half rise=1 from=$&rise
  meas tran onb when v({$select}b)=$&half fall=1 from=$&rise
  meas tran off when v($select)=$&half fall=1 from=$&fall
  meas tran offb when v({$select}b)=$&half rise=1 from=$&fall
  if on gt 0 and onb gt 0 and off gt 0 and offb gt 0
    if (on - rise)*1e9 gt select_ns
      let select_ns = (on - rise)*1e9
    end
    if (onb - rise)*1e9 gt select_ns
      let select_ns = (onb - rise)*1e9
    end
    if (off - fall)*1e9 gt release_ns
      let release_ns = (off - fall)*1e9
    end
    if (offb - fall)*1e9 gt release_ns
      let release_ns = (offb - fall)*1e9
    end
  else
    let missing = missing + 1
  end
end

* DECODED STATES
* D from the selects at mid-dl (9 when not exactly one select is on, or a complement
* disagrees), and D from the register just before the next dl
let expected = vector(6)
let expected[0] = 1
let expected[1] = 0
let expected[2] = -1
let expected[3] = 0
let expected[4] = 1
let expected[5] = -1
let select_d = vector(6)
let register_d = vector(6)
let decode_errors = 0
let k = 0
while k lt 6
  let middle = 20e-9 + 40e-9*k
  let late = 49e-9 + 40e-9*k
  let p = 0
  let pb = 0
  let z = 0
  let zb = 0
  let n = 0
  let nb = 0
  meas tran p find v(dacp) at=$&middle
  meas tran pb find v(dacpb) at=$&middle
  meas tran z find v(dacz) at=$&middle
  meas tran zb find v(daczb) at=$&middle
  meas tran n find v(dacn) at=$&middle
  meas tran nb find v(dacnb) at=$&middle
  let on = (p gt half) + (z gt half) + (n gt half)
  let agree = ((p gt half) eq (pb lt half)) and ((z gt half) eq (zb lt half)) and ((n gt half) eq (nb lt half))
  let value = 9
  if on eq 1 and agree
    let value = (p gt half) - (n gt half)
  end
  let select_d[$&k] = value
  if value ne expected[$&k]
    let decode_errors = decode_errors + 1
  end
  let value = expected[$&k]
  if k lt 5
    let q = 1
    let qn = 1
    meas tran q find v(bpos) at=$&late
    meas tran qn find v(bneg) at=$&late
    let value = 9
    if (q gt half) + (qn gt half) lt 2
      let value = (q gt half) - (qn gt half)
    end
  end
  let register_d[$&k] = value
  if value ne expected[$&k]
    let decode_errors = decode_errors + 1
  end
  let k = k + 1
end

* GLITCHES
* Largest excursion of a line from its intended level: a line that must stay off, from
* 1 ns before dl to 1.5 ns after it falls, and the selected line once it is up until
* 0.5 ns before dl starts to fall, where it is meant to turn off.
let glitch = 0
let k = 0
while k lt 6
  let start = 9e-9 + 40e-9*k
  let stop = 30.5e-9 + 40e-9*k
  let settled = 10.6e-9 + 40e-9*k
  let falling = 28.4e-9 + 40e-9*k
  * The loop runs over the decisions, not the line names, because eq between two
  * names compares the node vectors of those names.
  foreach own 1 0 -1
    if $own = 1
      set select = dacp
    end
    if $own = 0
      set select = dacz
    end
    if $own = -1
      set select = dacn
    end
    let top = 0
    let bottom = supply
    if $own ne expected[$&k]
      meas tran top max v($select) from=$&start to=$&stop
      meas tran bottom min v({$select}b) from=$&start to=$&stop
      let excursion = top
      if supply - bottom gt excursion
        let excursion = supply - bottom
      end
    else
      meas tran top max v({$select}b) from=$&settled to=$&falling
      meas tran bottom min v($select) from=$&settled to=$&falling
      let excursion = top
      if supply - bottom gt excursion
        let excursion = supply - bottom
      end
    end
    if excursion gt glitch
      let glitch = excursion
    end
  end
  let k = k + 1
end
let glitch_mv = glitch*1000

* POWER-DOWN BITS
let q = 1
let qn = 1
meas tran q find v(bpos) at=240n
meas tran qn find v(bneg) at=240n
let sleep_register_d = 9
if (q gt half) + (qn gt half) eq 0
  let sleep_register_d = 0
else
  let decode_errors = decode_errors + 1
end

* SUPPLY CURRENT
* the three clocked cycles from 5 ns to 125 ns
let mean = 0
meas tran mean avg i(vdecoder) from=5n to=125n
let supply_ua = -mean*1e6

let plus_select_d = select_d[0]
let zero_select_d = select_d[1]
let minus_select_d = select_d[2]
let late_select_d = select_d[3]
let both_select_d = select_d[4]
let plus_register_d = register_d[0]
let zero_register_d = register_d[1]
let minus_register_d = register_d[2]
let late_register_d = register_d[3]
let both_register_d = register_d[4]
print plus_select_d zero_select_d minus_select_d late_select_d both_select_d
print plus_register_d zero_register_d minus_register_d late_register_d both_register_d sleep_register_d
print decode_errors glitch_mv
if missing eq 0
  print select_ns release_ns
else
  echo a select edge is missing in $&missing cycles
end
if mean lt 0
  print supply_ua
else
  echo supply current not measured
end

* DL INPUT
* charge drawn from the dl source over its first rising edge, as a capacitance
let charge = 0
meas tran charge integ i(vdl) from=9.5n to=11n
let dl_input_ff = -charge/supply*1e15
if charge lt 0
  print dl_input_ff
else
  echo dl input charge not measured
end

* POWER-DOWN CURRENT
* The sleep header and the stacks settle over some 400 ns after pdb falls, so a coarse
* run to 800 ns follows.
tran 1n 800n
let idle = 1
meas tran idle avg i(vdecoder) from=700n to=800n
if idle lt 0.5
  let pd_na = abs(idle)*1e9
  print pd_na
else
  echo power-down current not measured
end
.endc
.end
