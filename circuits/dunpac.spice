* DUNPAC top level: sample-and-hold, six 1.5-bit stages, 2-bit flash, bias, clocks and
* the correction logic on VDDD
.subckt dunpac vinp vinn vrefp vrefn vcm clk pd valid d7 d6 d5 d4 d3 d2 d1 d0
+ vdda vssa vddd vssd

* BIAS AND REFERENCES
xbias vbp vbn ready pdl pdbl vdda vssa bias
xvcmi vcmi vrefn pdbl vssa vcmi_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdbl vdda vssa ladder

* REFERENCE DECOUPLING
* 2 pF on each reference pin takes the DAC charge locally, instead of through the
* host's 20 ohm alone
xdecrefp vrefp vssa cap_cmim w=36.5u l=36.5u
xdecrefn vrefn vssa cap_cmim w=36.5u l=36.5u
xdecvcm vcm vssa cap_cmim w=36.5u l=36.5u

* CLOCKS
xclk clk pd ready ph1 ph1b ph2 ph2b sum1 sum2 rst1 rst1b rst2 rst2b cmp1 cmp2 dl1 dl2
+ wake wakeb valid dclk pdl pdbl vdda vssa clockgen

* SAMPLE-AND-HOLD, SAMPLING IN PHASE 1
xsah vinp vinn s0p s0n vcm vcmi vbp vbn ph1 ph1b ph2 ph2b sum1 rst1 rst1b
+ wake wakeb pdl pdbl vdda vssa sah

* STAGES
* odd stages sample in phase 2, even stages in phase 1
xst1 s0p s0n s1p s1n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph2 ph2b ph1 ph1b
+ sum2 rst2 rst2b cmp2 dl2 wake wakeb pdl pdbl b1p b1n vdda vssa stage
xst2 s1p s1n s2p s2n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph1 ph1b ph2 ph2b
+ sum1 rst1 rst1b cmp1 dl1 wake wakeb pdl pdbl b2p b2n vdda vssa stage
xst3 s2p s2n s3p s3n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph2 ph2b ph1 ph1b
+ sum2 rst2 rst2b cmp2 dl2 wake wakeb pdl pdbl b3p b3n vdda vssa stage
xst4 s3p s3n s4p s4n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph1 ph1b ph2 ph2b
+ sum1 rst1 rst1b cmp1 dl1 wake wakeb pdl pdbl b4p b4n vdda vssa stage
xst5 s4p s4n s5p s5n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph2 ph2b ph1 ph1b
+ sum2 rst2 rst2b cmp2 dl2 wake wakeb pdl pdbl b5p b5n vdda vssa stage
xst6 s5p s5n s6p s6n vrefp vrefn vcm vcmi t5 t3 vbp vbn ph1 ph1b ph2 ph2b
+ sum1 rst1 rst1b cmp1 dl1 wake wakeb pdl pdbl b6p b6n vdda vssa stage

* FLASH, LATCHED AT THE END OF STAGE 6'S AMPLIFY PHASE
xfl s6p s6n t2 t4 t6 cmp2 dl2 pdbl f1 f2 f3 vdda vssa flash

* DECISION LINES TO THE LOGIC
* A buffer at each register drives the line across the macro, so the line's wiring
* does not slow the register output that also selects the DAC.
xlb1p lb1p b1p vdda vssa sg13g2_buf_1
xlb1n lb1n b1n vdda vssa sg13g2_buf_1
xlb2p lb2p b2p vdda vssa sg13g2_buf_1
xlb2n lb2n b2n vdda vssa sg13g2_buf_1
xlb3p lb3p b3p vdda vssa sg13g2_buf_1
xlb3n lb3n b3n vdda vssa sg13g2_buf_1
xlb4p lb4p b4p vdda vssa sg13g2_buf_1
xlb4n lb4n b4n vdda vssa sg13g2_buf_1
xlb5p lb5p b5p vdda vssa sg13g2_buf_1
xlb5n lb5n b5n vdda vssa sg13g2_buf_1
xlb6p lb6p b6p vdda vssa sg13g2_buf_1
xlb6n lb6n b6n vdda vssa sg13g2_buf_1
xlf1 lf1 f1 vdda vssa sg13g2_buf_1
xlf2 lf2 f2 vdda vssa sg13g2_buf_1
xlf3 lf3 f3 vdda vssa sg13g2_buf_1

* CORRECTION LOGIC
* held in reset while PD is high, with its clock stopped at the clock gate
xlogic dclk pdl lb1p lb1n lb2p lb2n lb3p lb3n lb4p lb4n lb5p lb5n lb6p lb6n lf1 lf2 lf3
+ d7 d6 d5 d4 d3 d2 d1 d0 vddd vssd correction

* STAGE LINKS
* about 100 um of M3 from each drawn stage's output pins to the next stage's inputs,
* estimated until the macro is put together
cws1p s1p vssa 10f
cws1n s1n vssa 10f
cws2p s2p vssa 10f
cws2n s2n vssa 10f
cws3p s3p vssa 10f
cws3n s3n vssa 10f
cws4p s4p vssa 10f
cws4n s4n vssa 10f
cws5p s5p vssa 10f
cws5n s5n vssa 10f
cws6p s6p vssa 10f
cws6n s6n vssa 10f

* LINE ESTIMATES
* about 0.1 pF of wiring on each line that crosses the macro
cwph1 ph1 vssa 100f
cwph1b ph1b vssa 100f
cwph2 ph2 vssa 100f
cwph2b ph2b vssa 100f
cwcmp1 cmp1 vssa 100f
cwcmp2 cmp2 vssa 100f
cwvbp vbp vssa 100f
cwvbn vbn vssa 100f
cwvcmi vcmi vssa 100f
cwdclk dclk vssa 100f
cwlb1p lb1p vssd 100f
cwlb1n lb1n vssd 100f
cwlb2p lb2p vssd 100f
cwlb2n lb2n vssd 100f
cwlb3p lb3p vssd 100f
cwlb3n lb3n vssd 100f
cwlb4p lb4p vssd 100f
cwlb4n lb4n vssd 100f
cwlb5p lb5p vssd 100f
cwlb5n lb5n vssd 100f
cwlb6p lb6p vssd 100f
cwlb6n lb6n vssd 100f
cwlf1 lf1 vssd 100f
cwlf2 lf2 vssd 100f
cwlf3 lf3 vssd 100f
.ends
