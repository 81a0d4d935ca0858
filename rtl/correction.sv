// Delay alignment and overlap-add of the six stage decisions and the flash into D[7:0].

// d_cosim moves Icarus on in ticks of its time precision, whose default is 1 s
`timescale 1ns / 1ps

module correction (
    input  logic       clk,                // gated sample clock, high in phase 1
    input  logic       rst,                // power-down, asynchronous
    input  logic       b1p, b1n, b2p, b2n, b3p, b3n,
    input  logic       b4p, b4n, b5p, b5n, b6p, b6n,
    input  logic       f1, f2, f3,         // flash thermometer
    output logic [7:0] d
);

    // digit D + 1 of a stage register pair; +1 wins, as in the DAC decoder
    function automatic logic [1:0] digit(input logic positive, input logic negative);
        return positive ? 2'd2 : (negative ? 2'd0 : 2'd1);
    endfunction

    // CAPTURE
    // Stages 1, 3, 5 and the flash change just after CLK rises and are taken on its
    // falling edge; stages 2, 4 and 6 change just after CLK falls and are taken on its
    // rising edge. Sample n leaves stage k's register at t_n + k T/2 and the flash at
    // t_n + 7T/2, where t_n is the falling CLK edge on which it was sampled.
    logic [3:0][1:0] stage1;
    logic [2:0][1:0] stage3;
    logic [1:0][1:0] stage5;
    logic [2:0][1:0] stage2;
    logic [1:0][1:0] stage4;
    logic [1:0] stage6;
    logic [1:0] flash;

    // FALLING-EDGE GROUP
    // each chain ends at t_n + 4T, with the flash of the same sample
    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            stage1 <= '0;
            stage3 <= '0;
            stage5 <= '0;
            flash  <= 2'd0;
        end else begin
            stage1[0] <= digit(b1p, b1n);
            stage1[1] <= stage1[0];
            stage1[2] <= stage1[1];
            stage1[3] <= stage1[2];
            stage3[0] <= digit(b3p, b3n);
            stage3[1] <= stage3[0];
            stage3[2] <= stage3[1];
            stage5[0] <= digit(b5p, b5n);
            stage5[1] <= stage5[0];
            // ones count, so a bubble costs one LSB at most
            flash <= 2'(f1) + 2'(f2) + 2'(f3);
        end
    end

    // RISING-EDGE GROUP
    // each chain ends at t_n + 7T/2
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            stage2 <= '0;
            stage4 <= '0;
            stage6 <= 2'd0;
        end else begin
            stage2[0] <= digit(b2p, b2n);
            stage2[1] <= stage2[0];
            stage2[2] <= stage2[1];
            stage4[0] <= digit(b4p, b4n);
            stage4[1] <= stage4[0];
            stage6    <= digit(b6p, b6n);
        end
    end

    // OVERLAP-ADD
    // sum of digit_k 2^(7-k) plus the flash count, 0 to 255 with no carry out
    logic [7:0] sum;
    assign sum = {stage1[3], 6'b0} + {1'b0, stage2[2], 5'b0} + {2'b0, stage3[2], 4'b0}
               + {3'b0, stage4[1], 3'b0} + {4'b0, stage5[1], 2'b0} + {5'b0, stage6, 1'b0}
               + {6'b0, flash};

    // OUTPUT REGISTER
    // the code of sample n appears at t_n + 9T/2
    always_ff @(posedge clk or posedge rst) begin
        if (rst) d <= 8'd0;
        else     d <= sum;
    end

endmodule
