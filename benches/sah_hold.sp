* sah_hold: sample-and-hold held output over its full swing and after a full-scale step, loaded by stage 1
.include $ROOT/circuits/sah.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refps 0 0.80
rrefp refps vrefp 20
vrefn refns 0 0.30
rrefn refns vrefn 20
vcm cms 0 0.55
rcm cms vcm 20

* CLOCK, POWER-DOWN
* CLK stays low from 990 ns, so the last sample is held for about 200 ns
vclk clkpulse 0 pulse(0 {vdd} 10n 0.2n 0.2n 19.8n 40n)
bclk clks 0 v = time < 1000n ? v(clkpulse) : 0
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pds pd 50

* INPUT
* one differential level a clock, changed while the sample-and-hold holds: -0.5 V to
* +0.5 V in steps of Vr/4, then -0.5 V and the full-scale step to +0.5 V
vinp inps 0 pwl(0 0.3 559.8n 0.3000 560n 0.3000 599.8n 0.3000 600n 0.3625 639.8n 0.3625
+ 640n 0.4250 679.8n 0.4250 680n 0.4875 719.8n 0.4875 720n 0.5500 759.8n 0.5500 760n 0.6125
+ 799.8n 0.6125 800n 0.6750 839.8n 0.6750 840n 0.7375 879.8n 0.7375 880n 0.8000 919.8n 0.8000
+ 920n 0.3000 959.8n 0.3000 960n 0.8000)
vinn inns 0 pwl(0 0.8 559.8n 0.8000 560n 0.8000 599.8n 0.8000 600n 0.7375 639.8n 0.7375
+ 640n 0.6750 679.8n 0.6750 680n 0.6125 719.8n 0.6125 720n 0.5500 759.8n 0.5500 760n 0.4875
+ 799.8n 0.4875 800n 0.4250 839.8n 0.4250 840n 0.3625 879.8n 0.3625 880n 0.3000 919.8n 0.3000
+ 920n 0.8000 959.8n 0.8000 960n 0.3000)
rinp inps vinp 50
rinn inns vinn 50

* MACRO PARTS AROUND THE SAMPLE-AND-HOLD
xbias vbp vbn ready pdl pdbl vdda 0 bias
xvcmi vcmi vrefn pdbl 0 vcmi_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdbl vdda 0 ladder
xclk clk pd ready ph1 ph1b ph2 ph2b sum1 sum2 rst1 rst1b rst2 rst2b cmp1 cmp2 dl1 dl2
+ wake wakeb valid dclk pdl pdbl vdda 0 clockgen

* sample-and-hold loaded by stage 1
xsah vinp vinn s0p s0n vcm vcmi vbp vbn ph1 ph1b ph2 ph2b sum1 rst1 rst1b
+ wake wakeb pdl pdbl vdda 0 sah
xst1 s0p s0n s1p s1n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph2 ph2b ph1 ph1b
+ sum2 rst2 rst2b cmp2 dl2 wake wakeb pdl pdbl b1p b1n vdda 0 stage

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ph2 s0p s0n vinp vinn
tran 0.1n 1200n uic
linearize
let held = v(s0p) - v(s0n)
let input = v(vinp) - v(vinn)
wrdata sah_hold.txt ph2 held input
.endc
.end
