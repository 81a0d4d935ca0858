* powerup: supplies ramp from zero with power-down held high, released 200 ns after the ramp
.option method=gear klu
.include $ROOT/circuits/sah.spice
.include $ROOT/circuits/flash.spice
.include $ROOT/circuits/dunpac.spice
.include $ROOT/circuits/correction_cosim.spice

* HOST SUPPLIES AND REFERENCES, RAMPING FROM ZERO IN 500 NS
vdda vdda 0 pwl(0 0 500n {vdd})
vddd vddd 0 pwl(0 0 500n {vddd})
vrefp refps 0 pwl(0 0 500n 0.80)
rrefp refps vrefp 20
vrefn refns 0 pwl(0 0 500n 0.30)
rrefn refns vrefn 20
vcm cms 0 pwl(0 0 500n 0.55)
rcm cms vcm 20

* CLOCK AND POWER-DOWN FROM LOGIC ON THE HOST SUPPLY
* PD follows the supply up and is released at 700 ns, as the power-up sequence asks.
.param duty=0.5
vclkraw clockunit 0 pulse(0 1 10n 0.2n 0.2n {duty*40n - 0.2n} 40n)
bclk clks 0 v = v(vdda)*v(clockunit)
rclk clks clk 50
vpdraw pdunit 0 pwl(0 1 700n 1 700.2n 0)
bpd pds 0 v = v(vdda)*v(pdunit)
rpd pds pd 50

* INPUT AT MID-CODE 192 (+0.252 V), FROM A DRIVER ON THE SAME RAMP
vinp inps 0 pwl(0 0 500n 0.676)
vinn inns 0 pwl(0 0 500n 0.424)
rinp inps vinp 50
rinn inns vinn 50

xdut vinp vinn vrefp vrefn vcm clk pd valid d7 d6 d5 d4 d3 d2 d1 d0 vdda 0 vddd 0 dunpac

* OUTPUT PIN LOADS
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* XSPICE devices make ngspice tighten trtol from 7 to 1, which more than doubled the
* time points of a whole-converter run; the bridges need no tighter step
set xtrtol=7
save v(xdut.sum1) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n) v(xdut.b3p) v(xdut.b3n) v(xdut.b4p) v(xdut.b4n) v(xdut.b5p) v(xdut.b5n) v(xdut.b6p) v(xdut.b6n) v(xdut.f1) v(xdut.f2) v(xdut.f3) valid d7 d6 d5 d4 d3 d2 d1 d0 clk
tran 1n 2100n uic
rusage totiter tranpoints
linearize
let sum1 = v(xdut.sum1)
let b1p = v(xdut.b1p)
let b1n = v(xdut.b1n)
let b2p = v(xdut.b2p)
let b2n = v(xdut.b2n)
let b3p = v(xdut.b3p)
let b3n = v(xdut.b3n)
let b4p = v(xdut.b4p)
let b4n = v(xdut.b4n)
let b5p = v(xdut.b5p)
let b5n = v(xdut.b5n)
let b6p = v(xdut.b6p)
let b6n = v(xdut.b6n)
let f1 = v(xdut.f1)
let f2 = v(xdut.f2)
let f3 = v(xdut.f3)
wrdata powerup.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid d7 d6 d5 d4 d3 d2 d1 d0 clk
.endc
.end
