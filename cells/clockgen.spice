* clock generator: pin gate, release synchroniser, phases, wake window
.subckt clockgen clk pd ready ph1 ph1b ph2 ph2b sum1 sum2 rst1 rst1b rst2 rst2b
+ cmp1 cmp2 dl1 dl2 wake wakeb valid dclk pdl pdbl vdd vss

* POWER-DOWN LINES
xpd1 pdbl pd vdd vss sg13g2_inv_4
xpd2 pdl pdbl vdd vss sg13g2_inv_4

* RECEIVER
xrx1 clkn clk vdd vss sg13g2_inv_2
xrx2 clkr clkn vdd vss sg13g2_inv_2

* RELEASE SYNCHRONISER
xsy1 sync1 sync1n clkr vdd pdbl vdd vss register
xsy2 run runn clkr sync1 pdbl vdd vss register

* CLOCK GATE
* only the receiver, the synchroniser and this gate see the running clock in power-down
xcg gclk clkr run vdd vss sg13g2_lgcp_1
xgn gclkn gclk vdd vss sg13g2_inv_2

* LOGIC CLOCK
* the correction logic sees the gated clock only, so it is stopped in power-down
xdc dclk gclk vdd vss sg13g2_buf_2

* NON-OVERLAPPING PHASES
* phase 1 while the clock is high; each phase waits for the other's late edge
xno1 a1 gclkn late2 runn vdd vss sg13g2_nor3_1
xno2 a2 gclk late1 runn vdd vss sg13g2_nor3_1
xga1 a1n a1 vdd vss sg13g2_inv_1
xga2 a2n a2 vdd vss sg13g2_inv_1
xge1 early1 a1n vdd vss sg13g2_inv_2
xge2 early2 a2n vdd vss sg13g2_inv_2

* early lead: late phases follow the early ones by about 0.4 ns
xle1 early1n early1 vdd vss sg13g2_inv_4
xle2 early2n early2 vdd vss sg13g2_inv_4
xrl1 early1n e1d vss rppd w=0.5u l=3.8u
xrl2 early2n e2d vss rppd w=0.5u l=3.8u
xcl1 e1d vss cap_cmim w=5.77u l=5.77u
xcl2 e2d vss cap_cmim w=5.77u l=5.77u
xlt1 late1 e1d vdd vss sg13g2_inv_1
xlt2 late2 e2d vdd vss sg13g2_inv_1
xlb1 late1n late1 vdd vss sg13g2_inv_2
xlb2 late2n late2 vdd vss sg13g2_inv_2

* DAC DEADLINES
* dl1 serves the stages that sample in phase 1, so it follows phase 2 by 0.5 ns
xdn1 late2n dl1d vss rppd w=0.5u l=11.5u
xdn2 late1n dl2d vss rppd w=0.5u l=11.5u
xdc1 dl1d vss cap_cmim w=8.165u l=8.165u
xdc2 dl2d vss cap_cmim w=8.165u l=8.165u
xdi1 dl1e dl1d vdd vss sg13g2_inv_1
xdi2 dl2e dl2d vdd vss sg13g2_inv_1
xda1 dl1n late2 dl1e vdd vss sg13g2_nand2_1
xda2 dl2n late1 dl2e vdd vss sg13g2_nand2_1

* WINDOW AND VALID COUNTER
* Eight gated clocks after release, then it waits for the window end and counts on to
* fourteen, six clocks later, where VALID rises and it stops.
xwn wenable window validn count3n vdd vss sg13g2_a21o_1
xwg wclk gclk wenable vdd vss sg13g2_lgcp_1
xc0 count0 count0n wclk count0n run vdd vss register
xc1 count1 count1n count0n count1n run vdd vss register
xc2 count2 count2n count1n count2n run vdd vss register
xc3 count3 count3n count2n count3n run vdd vss register

* BIAS-READY SYNCHRONISER
xrd1 ready1 ready1n gclk ready run vdd vss register
xrd2 ready2 ready2n gclk ready1 run vdd vss register

* WINDOW END
* one registered edge, sticky, at the later of eight clocks and bias-ready
xwa windowd count3 ready2 window vdd vss sg13g2_a21o_1
xwe window windown gclk windowd run vdd vss register
xwi wakeraw run windown vdd vss sg13g2_and2_1

* the window closes only while phase 1 is high, so no summing-node or reset line
* glitches at the edge, and the first sample after the window is a whole one
xwl wakep wakeraw late1 run vdd vss sg13g2_dlhrq_1
xwk waken wakep vdd vss sg13g2_inv_1

* VALID
* the ripple passes no count with bits 1 to 3 all set on its way to fourteen
xvn validn count1 count2 count3 vdd vss sg13g2_nand3_1
xvo validi validn vdd vss sg13g2_inv_1
xvb valid validi vdd vss sg13g2_buf_4

* LINE PRE-DRIVERS
xsn1 sum1n early1 wake vdd vss sg13g2_nor2_1
xsn2 sum2n early2 wake vdd vss sg13g2_nor2_1
xcp1 cmp1n early1 runn vdd vss sg13g2_or2_1
xcp2 cmp2n early2 runn vdd vss sg13g2_or2_1
xrn1 rst1n late1 wake vdd vss sg13g2_nor2_1
xrn2 rst2n late2 wake vdd vss sg13g2_nor2_1
xro1 rst1o late1 wake vdd vss sg13g2_or2_1
xro2 rst2o late2 wake vdd vss sg13g2_or2_1

* LINE DRIVERS
xph1 late1n ph1 pdl vdd vss drive_low_big
xph1b late1 ph1b pdbl vdd vss drive_high_big
xph2 late2n ph2 pdl vdd vss drive_low_big
xph2b late2 ph2b pdbl vdd vss drive_high_big
xcmp1 cmp1n cmp1 pdl vdd vss drive_low_big
xcmp2 cmp2n cmp2 pdl vdd vss drive_low_big
xsum1 sum1n sum1 pdl vdd vss drive_low_small
xsum2 sum2n sum2 pdl vdd vss drive_low_small
xrst1 rst1n rst1 pdl vdd vss drive_low_small
xrst2 rst2n rst2 pdl vdd vss drive_low_small
xrst1b rst1o rst1b pdbl vdd vss drive_high_small
xrst2b rst2o rst2b pdbl vdd vss drive_high_small
xdl1 dl1n dl1 pdl vdd vss drive_low_small
xdl2 dl2n dl2 pdl vdd vss drive_low_small
xwake waken wake pdl vdd vss drive_low_small
xwakeb wakep wakeb pdbl vdd vss drive_high_small
.ends

* switch-line drivers
* a line that is low in power-down: the pull-up sits behind a header that pd opens
.subckt drive_low_big in out pd vdd vss
xh head pd vdd vdd sg13_lv_pmos w=36u l=0.13u ng=8 as=8.190p ad=6.840p ps=48.64u pd=39.04u
xp out in head vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.770p ad=3.420p ps=29.12u pd=19.52u
xn out in vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.180p ad=2.280p ps=20.12u pd=13.52u
xk out pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
.ends

* a line that is high in power-down: the pull-down sits behind a footer that pdb opens
.subckt drive_high_big in out pdb vdd vss
xp out in vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.770p ad=3.420p ps=29.12u pd=19.52u
xn out in foot vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.180p ad=2.280p ps=20.12u pd=13.52u
xf foot pdb vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.460p ad=4.560p ps=33.64u pd=27.04u
xk out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
.ends

.subckt drive_low_small in out pd vdd vss
xh head pd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
xp out in head vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xk out pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
.ends

.subckt drive_high_small in out pdb vdd vss
xp out in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u
xn out in foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xf foot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xk out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
.ends
