* wake: release from power-down, DC input at mid-code 192 (+0.252 V)
.include $ROOT/benches/converter.inc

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
save v(xdut.sum1) b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid
tran 1n 1500n uic
rusage totiter tranpoints
linearize
let sum1 = v(xdut.sum1)
wrdata wake.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid
.endc
.end
