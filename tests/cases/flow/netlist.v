module correction (clk,
    d);
 input clk;
 output [7:0] d;

 wire _07_;
 wire _43_;
 wire clknet_3_0__leaf_clk;

 sg13g2_xnor2_1 _87_ (.A(_43_),
    .B(net15),
    .Y(_07_));
 sg13g2_buf_1 clkload0 (.A(clknet_3_0__leaf_clk));
 sg13g2_buf_1 clkload1 (.A(clknet_3_1__leaf_clk));
endmodule
