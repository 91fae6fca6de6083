// The trim block's two-level SAR (architecture section 1, SAR): after reset release it
// waits READY_CLOCKS clocks (supply and bias settled; DR-7), then searches the 6 coarse
// bits, MSB first, with the fine code held at 0 (DR-8), then the 8 fine bits. Each bit is
// set as a trial on one rising clock edge and decided on the next: kept when cmp = 1
// (V(OUTP) > V(OUTN): the trial sinks too little from OUTP), dropped when cmp = 0. done
// rises with the last decision and holds until the next reset. An asynchronous reset
// (rst_n low, the power-on reset or a brown-out) clears the codes and restarts the wait.
// The product's image has READY_CLOCKS = 256 (2.56 ms at 100 kHz); the sar bench's has a
// few (Makefile, build/verilog/).
`timescale 1ns / 1ps

module sar #(
    parameter integer READY_CLOCKS = 256
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp,
    output reg  [5:0] C,
    output reg  [7:0] F,
    output reg        done
);
    // clocks counted since reset release, up to READY_CLOCKS
    reg [15:0] waited;
    // the bit under trial: 13..8 are C[5:0], 7..0 are F[7:0]
    reg [3:0] trial;
    reg       searching;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            C         <= 6'd0;
            F         <= 8'd0;
            done      <= 1'b0;
            waited    <= 16'd0;
            trial     <= 4'd13;
            searching <= 1'b0;
        end else if (!searching && !done) begin
            // the ready delay: the first trial (C[5]) is set on the READY_CLOCKS-th edge
            if (waited + 16'd1 >= READY_CLOCKS) begin
                searching <= 1'b1;
                trial     <= 4'd13;
                C[5]      <= 1'b1;
            end else begin
                waited <= waited + 16'd1;
            end
        end else if (searching) begin
            // decide the bit under trial, then set the next one as a trial
            if (trial >= 4'd8) C[trial - 4'd8] <= cmp;
            else               F[trial[2:0]]   <= cmp;
            if (trial == 4'd0) begin
                searching <= 1'b0;
                done      <= 1'b1;
            end else begin
                if (trial - 4'd1 >= 4'd8) C[trial - 4'd9] <= 1'b1;
                else                      F[trial - 4'd1] <= 1'b1;
                trial <= trial - 4'd1;
            end
        end
    end
endmodule
