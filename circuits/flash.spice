* 2-bit flash after the last stage
.subckt flash vinp vinn t2 t4 t6 cmp dl pdb f1 f2 f3 vdd vss

* THRESHOLDS AT -VR/2, 0, +VR/2
xc1 vinp vinn t2 t6 cmp above1 below1 vdd vss comparator
xc2 vinp vinn t4 t4 cmp above2 below2 vdd vss comparator
xc3 vinp vinn t6 t2 cmp above3 below3 vdd vss comparator

* REGISTERS
* an unresolved comparator reads as below, one LSB at most
xr1 f1 f1n dl above1 pdb vdd vss register
xr2 f2 f2n dl above2 pdb vdd vss register
xr3 f3 f3n dl above3 pdb vdd vss register
.ends
