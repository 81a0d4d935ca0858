* convert: rising differential ramp across both first-stage thresholds
.include $ROOT/benches/converter.inc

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
save v(xdut.sum1) b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid
tran 1n 6800n uic
rusage totiter tranpoints
linearize
let sum1 = v(xdut.sum1)
wrdata convert.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 valid
.endc
.end
