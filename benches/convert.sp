* convert: rising differential ramp across both first-stage thresholds
.include $ROOT/benches/converter.inc
.include $ROOT/circuits/correction_cosim.spice

vpd pds 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pds pd 50

* RAMP
* -48 to +48 LSB; 0.5 LSB a conversion within 8 LSB of each threshold at +-32 LSB,
* 0.73 and 0.75 LSB elsewhere; the first sample is taken just after 630.2 ns
vinp inps 0 pwl(0 0.45625 630.2n 0.45625 1070.2n 0.471875 2350.2n 0.503125
+ 4910.2n 0.596875 6190.2n 0.628125 6630.2n 0.64375 6800n 0.64375)
vinn inns 0 pwl(0 0.64375 630.2n 0.64375 1070.2n 0.628125 2350.2n 0.596875
+ 4910.2n 0.503125 6190.2n 0.471875 6630.2n 0.45625 6800n 0.45625)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* XSPICE devices make ngspice tighten trtol from 7 to 1, which more than doubled the
* time points of a whole-converter run; the bridges need no tighter step
set xtrtol=7
save v(xdut.sum1) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n) v(xdut.b3p) v(xdut.b3n) v(xdut.b4p) v(xdut.b4n) v(xdut.b5p) v(xdut.b5n) v(xdut.b6p) v(xdut.b6n) v(xdut.f1) v(xdut.f2) v(xdut.f3) valid d7 d6 d5 d4 d3 d2 d1 d0
tran 1n 6840n uic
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
wrdata convert.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
