* powerup: supplies ramp from zero with power-down held high, released 200 ns after the ramp
.option method=gear klu
.include $ROOT/circuits/sah.spice
.include $ROOT/circuits/stage.spice
.include $ROOT/circuits/flash.spice
.include $ROOT/circuits/dunpac.spice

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

xdut vinp vinn vrefp vrefn vcm clk pd valid b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n
+ f1 f2 f3 vdda 0 vddd 0 dunpac

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xdut.sum1) b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid
tran 1n 2100n uic
rusage totiter tranpoints
linearize
let sum1 = v(xdut.sum1)
wrdata powerup.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid
.endc
.end
