* model comparators: trip points of the fifteen comparators of one converter on its ladder
.option reltol=1e-4 method=gear trtol=1

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefpsource refpsource 0 0.80
rrefp refpsource vrefp 20
vrefnsource refnsource 0 0.30
rrefn refnsource vrefn 20
vpdb pdb 0 {vdd}
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdb vdd 0 ladder
* the summing-node line's divider draws its current from VREFN, so it sets the
* reference at the pins with the ladder
xvcmi vcmi vrefn pdb 0 vcmi_gen

* CLOCKS
* As in the converter, stages 1, 3, 5 and the flash decide at one edge and stages 2, 4, 6
* half a clock later, while the first group resets. Their kickback on the shared taps
* moves every trip point by several millivolts, so the groups are not clocked together.
vclockodd clockoddsource 0 pwl(0 0 2n 0 2.2n {vdd} 21.8n {vdd} 22n 0)
vclockeven clockevensource 0 pwl(0 0 21.8n 0 22n {vdd})
rclockodd clockoddsource clkodd 50
rclockeven clockevensource clkeven 50

* INPUTS, 50 OHM A SIDE
* each comparator has its own differential input, which the search sets
vinp1 sourcep1 0 0.55
vinn1 sourcen1 0 0.55
vinp2 sourcep2 0 0.55
vinn2 sourcen2 0 0.55
vinp3 sourcep3 0 0.55
vinn3 sourcen3 0 0.55
vinp4 sourcep4 0 0.55
vinn4 sourcen4 0 0.55
vinp5 sourcep5 0 0.55
vinn5 sourcen5 0 0.55
vinp6 sourcep6 0 0.55
vinn6 sourcen6 0 0.55
vinp7 sourcep7 0 0.55
vinn7 sourcen7 0 0.55
vinp8 sourcep8 0 0.55
vinn8 sourcen8 0 0.55
vinp9 sourcep9 0 0.55
vinn9 sourcen9 0 0.55
vinp10 sourcep10 0 0.55
vinn10 sourcen10 0 0.55
vinp11 sourcep11 0 0.55
vinn11 sourcen11 0 0.55
vinp12 sourcep12 0 0.55
vinn12 sourcen12 0 0.55
vinp13 sourcep13 0 0.55
vinn13 sourcen13 0 0.55
vinp14 sourcep14 0 0.55
vinn14 sourcen14 0 0.55
vinp15 sourcep15 0 0.55
vinn15 sourcen15 0 0.55
rinp1 sourcep1 inp1 50
rinn1 sourcen1 inn1 50
rinp2 sourcep2 inp2 50
rinn2 sourcen2 inn2 50
rinp3 sourcep3 inp3 50
rinn3 sourcen3 inn3 50
rinp4 sourcep4 inp4 50
rinn4 sourcen4 inn4 50
rinp5 sourcep5 inp5 50
rinn5 sourcen5 inn5 50
rinp6 sourcep6 inp6 50
rinn6 sourcen6 inn6 50
rinp7 sourcep7 inp7 50
rinn7 sourcen7 inn7 50
rinp8 sourcep8 inp8 50
rinn8 sourcen8 inn8 50
rinp9 sourcep9 inp9 50
rinn9 sourcen9 inn9 50
rinp10 sourcep10 inp10 50
rinn10 sourcen10 inn10 50
rinp11 sourcep11 inp11 50
rinn11 sourcen11 inn11 50
rinp12 sourcep12 inp12 50
rinn12 sourcen12 inn12 50
rinp13 sourcep13 inp13 50
rinn13 sourcen13 inn13 50
rinp14 sourcep14 inp14 50
rinn14 sourcen14 inn14 50
rinp15 sourcep15 inp15 50
rinn15 sourcen15 inn15 50

* STAGE COMPARATORS
* odd numbers trip at +Vr/4 (taps t5, t3), even ones at -Vr/4, stage 1 first
x1 inp1 inn1 t5 t3 clkodd above1 below1 vdd 0 comparator
x2 inp2 inn2 t3 t5 clkodd above2 below2 vdd 0 comparator
x3 inp3 inn3 t5 t3 clkeven above3 below3 vdd 0 comparator
x4 inp4 inn4 t3 t5 clkeven above4 below4 vdd 0 comparator
x5 inp5 inn5 t5 t3 clkodd above5 below5 vdd 0 comparator
x6 inp6 inn6 t3 t5 clkodd above6 below6 vdd 0 comparator
x7 inp7 inn7 t5 t3 clkeven above7 below7 vdd 0 comparator
x8 inp8 inn8 t3 t5 clkeven above8 below8 vdd 0 comparator
x9 inp9 inn9 t5 t3 clkodd above9 below9 vdd 0 comparator
x10 inp10 inn10 t3 t5 clkodd above10 below10 vdd 0 comparator
x11 inp11 inn11 t5 t3 clkeven above11 below11 vdd 0 comparator
x12 inp12 inn12 t3 t5 clkeven above12 below12 vdd 0 comparator

* FLASH COMPARATORS AT -VR/2, 0, +VR/2
x13 inp13 inn13 t2 t6 clkodd above13 below13 vdd 0 comparator
x14 inp14 inn14 t4 t4 clkodd above14 below14 vdd 0 comparator
x15 inp15 inn15 t6 t2 clkodd above15 below15 vdd 0 comparator

* LOADS
* one kit inverter on each output, about the input load of a decision register
xla1 la1 above1 vdd 0 sg13g2_inv_1
xlb1 lb1 below1 vdd 0 sg13g2_inv_1
xla2 la2 above2 vdd 0 sg13g2_inv_1
xlb2 lb2 below2 vdd 0 sg13g2_inv_1
xla3 la3 above3 vdd 0 sg13g2_inv_1
xlb3 lb3 below3 vdd 0 sg13g2_inv_1
xla4 la4 above4 vdd 0 sg13g2_inv_1
xlb4 lb4 below4 vdd 0 sg13g2_inv_1
xla5 la5 above5 vdd 0 sg13g2_inv_1
xlb5 lb5 below5 vdd 0 sg13g2_inv_1
xla6 la6 above6 vdd 0 sg13g2_inv_1
xlb6 lb6 below6 vdd 0 sg13g2_inv_1
xla7 la7 above7 vdd 0 sg13g2_inv_1
xlb7 lb7 below7 vdd 0 sg13g2_inv_1
xla8 la8 above8 vdd 0 sg13g2_inv_1
xlb8 lb8 below8 vdd 0 sg13g2_inv_1
xla9 la9 above9 vdd 0 sg13g2_inv_1
xlb9 lb9 below9 vdd 0 sg13g2_inv_1
xla10 la10 above10 vdd 0 sg13g2_inv_1
xlb10 lb10 below10 vdd 0 sg13g2_inv_1
xla11 la11 above11 vdd 0 sg13g2_inv_1
xlb11 lb11 below11 vdd 0 sg13g2_inv_1
xla12 la12 above12 vdd 0 sg13g2_inv_1
xlb12 lb12 below12 vdd 0 sg13g2_inv_1
xla13 la13 above13 vdd 0 sg13g2_inv_1
xlb13 lb13 below13 vdd 0 sg13g2_inv_1
xla14 la14 above14 vdd 0 sg13g2_inv_1
xlb14 lb14 below14 vdd 0 sg13g2_inv_1
xla15 la15 above15 vdd 0 sg13g2_inv_1
xlb15 lb15 below15 vdd 0 sg13g2_inv_1
