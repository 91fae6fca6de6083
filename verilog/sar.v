// Two-level SAR of the trim loop. Reset and the ready delay hold C = 32 and F = F_HOLD,
// so the first coarse step (32 to 48 or 16) is the largest swing of the search. The
// coarse bits are searched with F held there, then the fine bits from F = 0: a coarse
// bit kept wrongly by less than the hold is undone by the fine search.
`timescale 1ns / 1ps

module sar #(
    parameter integer READY_CLOCKS = 256,
    // 34 fine LSB = 0.328 to 0.341 coarse LSB at a fine full scale of 2.459 to 2.556
    // coarse LSB (both kits, every corner and sample); the fine range then reaches at
    // least 0.328 below a coarse decision and 2.131 above
    parameter [7:0]   F_HOLD = 8'd34
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp,
    output reg  [5:0] C,
    output reg  [7:0] F,
    output reg        done
);
    // mid-scale
    localparam [5:0] C_HOLD = 6'b100000;

    // clocks since reset release
    reg [15:0] waited;
    // the bit under trial: 13..8 are C[5:0], 7..0 are F[7:0]
    reg [3:0] trial;
    reg       searching;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            C         <= C_HOLD;
            F         <= F_HOLD;
            done      <= 1'b0;
            waited    <= 16'd0;
            trial     <= 4'd13;
            searching <= 1'b0;
        end else if (!searching && !done) begin
            // ready delay; the first trial is C[5], already set in the held code
            if (waited + 16'd1 >= READY_CLOCKS) begin
                searching <= 1'b1;
                trial     <= 4'd13;
                C         <= C_HOLD;
                F         <= F_HOLD;
            end else begin
                waited <= waited + 16'd1;
            end
        end else if (searching) begin
            // decide, kept on cmp = 1; then the next trial
            if (trial >= 4'd8) C[trial - 4'd8] <= cmp;
            else               F[trial[2:0]]   <= cmp;
            if (trial == 4'd0) begin
                searching <= 1'b0;
                done      <= 1'b1;
            end else if (trial == 4'd8) begin
                // last coarse decision: hold cleared, F7 on trial
                F     <= 8'b1000_0000;
                trial <= 4'd7;
            end else begin
                if (trial - 4'd1 >= 4'd8) C[trial - 4'd9] <= 1'b1;
                else                      F[trial - 4'd1] <= 1'b1;
                trial <= trial - 4'd1;
            end
        end
    end
endmodule
