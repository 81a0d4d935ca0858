module correction (b1n,
    b1p,
    b2n,
    b2p,
    b3n,
    b3p,
    b4n,
    b4p,
    b5n,
    b5p,
    b6n,
    b6p,
    clk,
    f1,
    f2,
    f3,
    rst,
    d);
 input b1n;
 input b1p;
 input b2n;
 input b2p;
 input b3n;
 input b3p;
 input b4n;
 input b4p;
 input b5n;
 input b5p;
 input b6n;
 input b6p;
 input clk;
 input f1;
 input f2;
 input f3;
 input rst;
 output [7:0] d;

 wire _01_;
 wire clknet_0_clk;
 wire net1;
 wire \stage1[0] ;

 sg13g2_buf_1 input1 (.A(f1),
    .X(net1));
 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 clkload0 (.A(clknet_0_clk));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_inv_1 _1_ (.Y(_01_),
    .A(rst));
 sg13g2_dfrbpq_1 \stage1[0]$_DFF_NP0_  (.RESET_B(_01_),
    .D(net1),
    .Q(\stage1[0] ),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output2 (.A(\stage1[0] ),
    .X(d[7]));
 sg13g2_tielo tie3 (.L_LO(d[6]));
 sg13g2_tielo tie4 (.L_LO(d[5]));
 sg13g2_tielo tie5 (.L_LO(d[4]));
 sg13g2_tielo tie6 (.L_LO(d[3]));
 sg13g2_tielo tie7 (.L_LO(d[2]));
 sg13g2_tielo tie8 (.L_LO(d[1]));
 sg13g2_tielo tie9 (.L_LO(d[0]));
endmodule
