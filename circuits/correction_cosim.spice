* correction logic: rtl/correction.sv in Icarus, through XSPICE bridges on VDDD levels
.subckt correction clk rst b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3
+ d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* INPUT LOADS
* pin and wire estimates for the synthesised netlist: 40 clock pins, one reset
* inverter, two or three gate inputs on each bit
cclk clk vss 150f
crst rst vss 20f
cb1p b1p vss 5f
cb1n b1n vss 5f
cb2p b2p vss 5f
cb2n b2n vss 5f
cb3p b3p vss 5f
cb3n b3n vss 5f
cb4p b4p vss 5f
cb4n b4n vss 5f
cb5p b5p vss 5f
cb5n b5n vss 5f
cb6p b6p vss 5f
cb6n b6n vss 5f
cf1 f1 vss 5f
cf2 f2 vss 5f
cf3 f3 vss 5f

* INPUT BRIDGES
* The bridges and d_cosim default to 1 ns of delay, so every delay is set here. The
* input threshold is half of VDDD, with 1 ps of delay.
ain [clk rst b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n b6p b6n f1 f2 f3]
+ [lclk lrst lb1p lb1n lb2p lb2n lb3p lb3n lb4p lb4n lb5p lb5n lb6p lb6n lf1 lf2 lf3]
+ correction_in
.model correction_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1p fall_delay=1p

* LOGIC
* 0.3 ns from the clock edge to a changing output, about the clock-to-output time of
* the kit's reset flip-flop driving an output buffer
alogic [lclk lrst lb1p lb1n lb2p lb2n lb3p lb3n lb4p lb4n lb5p lb5n lb6p lb6n lf1 lf2 lf3]
+ [ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] correction_rtl
.model correction_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/correction.vvp"] delay=0.3n

* OUTPUT BRIDGES
* VDDD levels with 0.15 ns edges
aout [ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] [d7 d6 d5 d4 d3 d2 d1 d0] correction_out
.model correction_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.15n t_fall=0.15n
.ends
