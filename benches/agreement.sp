* agreement: whole converter on a coherent near-Nyquist tone, 31 cycles in 64 samples
.include $ROOT/benches/converter.inc
.include $ROOT/circuits/correction_cosim.spice

vpd pds 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pds pd 50

* TONE
* amplitude, frequency and phase are set by the command, which evaluates the same
* sine at the sampling instants
vinp inps 0 sin(0.55 {amplitude/2} {frequency} 0 0 {phase})
vinn inns 0 sin(0.55 {amplitude/2} {frequency} 0 0 {phase + 180})

.control
set num_threads=1
* the d_cosim logic would otherwise cut trtol to 1 for the whole circuit
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(xdut.sum1) v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n) v(xdut.b3p) v(xdut.b3n)
+ v(xdut.b4p) v(xdut.b4n) v(xdut.b5p) v(xdut.b5n) v(xdut.b6p) v(xdut.b6n) v(xdut.f1) v(xdut.f2)
+ v(xdut.f3) v(xdut.s0p) v(xdut.s0n) v(xdut.s1p) v(xdut.s1n) v(vrefp) v(vrefn)
tran 1n 3400n uic
rusage totiter tranpoints
* no linearize: the sampling instants are read between the simulator's own time points,
* which crowd at every clock edge, and a 1 ns grid would move them by up to half a step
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
let held = v(xdut.s0p) - v(xdut.s0n)
let residue1 = v(xdut.s1p) - v(xdut.s1n)
let reference = v(vrefp) - v(vrefn)
wrdata agreement.txt sum1 b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3 held residue1 reference
.endc
.end
