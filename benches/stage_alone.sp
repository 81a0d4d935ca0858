* stage_alone: the drawn first stage alone, with ideal clocks, bias currents, thresholds and references
.include $ROOT/benches/stage_alone_lines.inc

* SUPPLIES AND REFERENCES
* as at the macro's pins; VCMI and the two comparator thresholds ideal, at the values
* that the macro's generator and ladder give (0.25 V, VREFN + 3/8 and 5/8 of 0.5 V)
vdda vdda 0 {vdd}
vrefp refps 0 0.80
rrefp refps vrefp 20
vrefn refns 0 0.30
rrefn refns vrefn 20
vcm cms 0 0.55
rcm cms vcm 20
vcmi cmis 0 0.25
rcmi cmis vcmi 20
vthi thi 0 0.6125
vtlo tlo 0 0.4875
vpd pd 0 0
vpdb pdb 0 {vdd}

* BIAS
* the bias cell's two output diodes, fed by ideal currents at the values that the bias
* cell's schematic gives at each corner (parameters ibn and ibp of the configuration),
* with its decoupling capacitors as ideal ones of about the same value
ibn vdda vbn {ibn}
xdn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u
cvbn vbn 0 1p
ibp vbp 0 {ibp}
xdp vbp vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=4 as=2.120p ad=1.520p ps=14.12u pd=9.52u
cvbp vbp vdda 1p

* STAGE INPUT
* the stage_settle bench's levels: -0.49 V, then +0.49 V (full-scale step, D = +1),
* +0.12 V (D = 0), +0.126 V (1 mV above +Vr/4), -0.49 V (D = -1), +0.12 V again, whose
* residue must not remember -0.49 V, and -0.49 V; then the held phases, +0.49 V after
* -0.49 V and -0.49 V after +0.49 V
vinp inps 0 pwl(0 0.3050 859.8n 0.3050 860n 0.7950 899.8n 0.7950 900n 0.6100 939.8n
+ 0.6100 940n 0.6130 979.8n 0.6130 980n 0.3050 1019.8n 0.3050 1020n 0.6100 1059.8n 0.6100
+ 1060n 0.3050 1099.8n 0.3050 1100n 0.7950 1229.8n 0.7950 1230n 0.3050)
vinn inns 0 pwl(0 0.7950 859.8n 0.7950 860n 0.3050 899.8n 0.3050 900n 0.4900 939.8n
+ 0.4900 940n 0.4870 979.8n 0.4870 980n 0.7950 1019.8n 0.7950 1020n 0.4900 1059.8n 0.4900
+ 1060n 0.7950 1099.8n 0.7950 1100n 0.3050 1229.8n 0.3050 1230n 0.7950)
rinp inps vinp 50
rinn inns vinn 50

* the drawn stage, loaded by a second drawn stage through the 10 fF link estimate of the
* top level; it samples in phase 2 and amplifies in phase 1
xst1 vinp vinn s1p s1n vrefp vrefn vcm vcmi thi tlo vbp vbn ph2 ph2b ph1 ph1b
+ sum2 rst2 rst2b cmp2 dl2 wake wakeb pd pdb b1p b1n vdda 0 stage
xst2 s1p s1n s2p s2n vrefp vrefn vcm vcmi thi tlo vbp vbn ph1 ph1b ph2 ph2b
+ sum1 rst1 rst1b cmp1 dl1 wake wakeb pd pdb b2p b2n vdda 0 stage
cs1p s1p 0 10f
cs1n s1n 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ph1 s1p s1n b1p b1n
tran 0.1n 1560n uic
rusage totiter tranpoints
linearize
let residue = v(s1p) - v(s1n)
wrdata stage_settle.txt ph1 residue b1p b1n
.endc
.end
