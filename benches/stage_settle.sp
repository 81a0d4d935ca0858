* stage_settle: first-stage residue settling after full-scale steps, with its real clocks and bias

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refps 0 0.80
rrefp refps vrefp 20
vrefn refns 0 0.30
rrefn refns vrefn 20
vcm cms 0 0.55
rcm cms vcm 20

* CLOCK, POWER-DOWN
.param duty=0.5
* 28 clocks, then two amplify phases held for 200 ns, whose ends give the final residues
vclk clockeds 0 pulse(0 {vdd} 10n 0.2n 0.2n {duty*40n - 0.2n} 40n 28)
vheld clks clockeds pwl(0 0 1130n 0 1130.2n {vdd} 1330n {vdd} 1330.2n 0 1350n 0 1350.2n {vdd}
+ 1550n {vdd} 1550.2n 0)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pds pd 50

* STAGE INPUT
* one differential level a clock, changed in the middle of phase 1 while stage 1 amplifies:
* -0.49 V, then +0.49 V (full-scale step, D = +1), +0.12 V (D = 0), +0.126 V (1 mV above
* +Vr/4), -0.49 V (D = -1), +0.12 V again, whose residue must not remember -0.49 V, and
* -0.49 V; then the held phases, +0.49 V after -0.49 V and -0.49 V after +0.49 V
vinp inps 0 pwl(0 0.3050 859.8n 0.3050 860n 0.7950 899.8n 0.7950 900n 0.6100 939.8n
+ 0.6100 940n 0.6130 979.8n 0.6130 980n 0.3050 1019.8n 0.3050 1020n 0.6100 1059.8n 0.6100
+ 1060n 0.3050 1099.8n 0.3050 1100n 0.7950 1229.8n 0.7950 1230n 0.3050)
vinn inns 0 pwl(0 0.7950 859.8n 0.7950 860n 0.3050 899.8n 0.3050 900n 0.4900 939.8n
+ 0.4900 940n 0.4870 979.8n 0.4870 980n 0.7950 1019.8n 0.7950 1020n 0.4900 1059.8n 0.4900
+ 1060n 0.7950 1099.8n 0.7950 1100n 0.3050 1229.8n 0.3050 1230n 0.7950)
rinp inps vinp 50
rinn inns vinn 50

* MACRO PARTS AROUND STAGE 1
xbias vbp vbn ready pdl pdbl vdda 0 bias
xvcmi vcmi vrefn pdbl 0 vcmi_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdbl vdda 0 ladder
xclk clk pd ready ph1 ph1b ph2 ph2b sum1 sum2 rst1 rst1b rst2 rst2b cmp1 cmp2 dl1 dl2
+ wake wakeb valid dclk pdl pdbl vdda 0 clockgen

* stage 1 loaded by stage 2, with the link between them estimated
xst1 vinp vinn s1p s1n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph2 ph2b ph1 ph1b
+ sum2 rst2 rst2b cmp2 dl2 wake wakeb pdl pdbl b1p b1n vdda 0 stage
xst2 s1p s1n s2p s2n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph1 ph1b ph2 ph2b
+ sum1 rst1 rst1b cmp1 dl1 wake wakeb pdl pdbl b2p b2n vdda 0 stage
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
