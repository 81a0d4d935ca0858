* wake: release from power-down, DC input at mid-code 192 (+0.252 V)
.include $ROOT/benches/converter.inc
.include $ROOT/circuits/correction_cosim.spice

* power-down from the start, released at 100 ns
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pds pd 50
vinp inps 0 0.676
vinn inns 0 0.424

* SUMMING NODES 50 MV APART
* as after a long sleep, so the window must pull them together
.ic v(xdut.xsah.topp)=0.30 v(xdut.xsah.topn)=0.25
.ic v(xdut.xst1.topp)=0.30 v(xdut.xst1.topn)=0.25
.ic v(xdut.xst2.topp)=0.30 v(xdut.xst2.topn)=0.25
.ic v(xdut.xst3.topp)=0.30 v(xdut.xst3.topn)=0.25
.ic v(xdut.xst4.topp)=0.30 v(xdut.xst4.topn)=0.25
.ic v(xdut.xst5.topp)=0.30 v(xdut.xst5.topn)=0.25
.ic v(xdut.xst6.topp)=0.30 v(xdut.xst6.topn)=0.25

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* XSPICE devices make ngspice tighten trtol from 7 to 1, which more than doubled the
* time points of a whole-converter run; the bridges need no tighter step
set xtrtol=7
save v(xdut.sum1) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n) v(xdut.b3p) v(xdut.b3n) v(xdut.b4p) v(xdut.b4n) v(xdut.b5p) v(xdut.b5n) v(xdut.b6p) v(xdut.b6n) v(xdut.f1) v(xdut.f2) v(xdut.f3) valid d7 d6 d5 d4 d3 d2 d1 d0 clk
tran 1n 1500n uic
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
wrdata wake.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid d7 d6 d5 d4 d3 d2 d1 d0 clk
.endc
.end
