// The sar bench: verilog/sar.v closed around a model of the trim loop in integer units
// (coarse LSB 1024, fine LSB 10: the fine full scale 255 x 10 = 2550 is about 2.5 coarse
// LSB, as in the design). The comparator sees the residual r = X - 1024 C - 10 F; it is
// either ideal (cmp = r > 0) or has a hysteresis band of H units. Every check counts once;
// the last line is "sar_tb: N checks, M failures". Compile with -g2012.
`timescale 1ns/1ps
module sar_tb #(
    parameter integer READY_CLOCKS = 5
);
    localparam integer COARSE_LSB  = 1024;  // units a C step
    localparam integer FINE_LSB    = 10;    // units an F step
    localparam integer H           = 300;   // hysteresis band, units
    localparam integer T_CLK       = 10000; // ns: 100 kHz
    localparam integer N_FINE      = 102;   // f = 0..101: 10 f + 5 < 1024 keeps c the coarse code
    localparam integer HOLD_CLOCKS = 8;     // clocks watched after done
    localparam integer LAST_EDGE   = READY_CLOCKS + 14; // 1 trial edge + 14 decisions

    reg         clk = 1'b0;
    reg         rst_n = 1'b0;
    integer     X = 0;           // the offset to trim, units
    integer     r;               // the residual the comparator sees, units
    reg         use_hyst = 1'b0;
    reg         hyst = 1'b0;     // the hysteresis comparator's state
    reg         cmp_forced = 1'b0;
    reg         cmp_force_val = 1'b0;
    wire [5:0]  C;
    wire [7:0]  F;
    wire        done;
    wire        cmp = cmp_forced ? cmp_force_val : (use_hyst ? hyst : (r > 0));

    integer n_checks = 0;
    integer n_fail = 0;

    sar #(.READY_CLOCKS(READY_CLOCKS)) dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .C(C), .F(F), .done(done)
    );

    always #(T_CLK / 2) clk = ~clk;

    always @(*) r = X - COARSE_LSB * $signed({1'b0, C}) - FINE_LSB * $signed({1'b0, F});

    // 1 above +H/2, 0 below -H/2, its last state inside the band
    task hyst_eval;
        begin
            if (r > H / 2)         hyst = 1'b1;
            else if (r < -(H / 2)) hyst = 1'b0;
        end
    endtask
    always @(r) hyst_eval;

    task automatic check(input bit ok, input string what);
        begin
            n_checks = n_checks + 1;
            if (!ok) begin
                n_fail = n_fail + 1;
                $display("FAIL %s", what);
            end
        end
    endtask

    // reset on a falling edge, set the target, release a quarter period later: the next
    // rising edge is edge 1 after release
    task automatic restart(input integer x, input bit hm);
        begin
            @(negedge clk);
            rst_n = 1'b0;
            #1;
            cmp_forced = 1'b0;
            use_hyst = hm;
            hyst = 1'b0;
            X = x;
            #1;
            hyst_eval;
            #(T_CLK / 4);
            rst_n = 1'b1;
        end
    endtask

    // run edges until done, at most LAST_EDGE + 4
    task automatic run_to_done(output integer edges);
        begin
            edges = 0;
            while (!done && edges < LAST_EDGE + 4) begin
                @(posedge clk);
                #1;
                edges = edges + 1;
            end
        end
    endtask

    // follow a search edge by edge from release: the wait, the first trial, done (5 checks)
    task automatic follow_search(input string tag, input integer c_want, input integer f_want);
        integer k, bad_edge, early_edge;
        reg [5:0] bad_c;
        reg [7:0] bad_f;
        reg bad_done;
        begin
            bad_edge = 0;
            for (k = 1; k < READY_CLOCKS; k = k + 1) begin
                @(posedge clk);
                #1;
                if (bad_edge == 0 && (C !== 6'd0 || F !== 8'd0 || done !== 1'b0)) begin
                    bad_edge = k;
                    bad_c = C;
                    bad_f = F;
                    bad_done = done;
                end
            end
            check(bad_edge == 0, $sformatf(
                "%s wait: expected C=0 F=0 done=0 on edges 1..%0d, seen C=%0d F=%0d done=%0b on edge %0d",
                tag, READY_CLOCKS - 1, bad_c, bad_f, bad_done, bad_edge));
            @(posedge clk);
            #1;
            check(C === 6'b100000 && F === 8'd0 && done === 1'b0, $sformatf(
                "%s first trial: expected C=32 F=0 done=0 on edge %0d, seen C=%0d F=%0d done=%0b",
                tag, READY_CLOCKS, C, F, done));
            early_edge = 0;
            for (k = READY_CLOCKS + 1; k < LAST_EDGE; k = k + 1) begin
                @(posedge clk);
                #1;
                if (early_edge == 0 && done !== 1'b0) early_edge = k;
            end
            check(early_edge == 0, $sformatf(
                "%s done early: expected done=0 on edges %0d..%0d, seen done=1 on edge %0d",
                tag, READY_CLOCKS + 1, LAST_EDGE - 1, early_edge));
            @(posedge clk);
            #1;
            check(done === 1'b1, $sformatf(
                "%s done edge: expected done=1 on edge %0d, seen done=%0b", tag, LAST_EDGE, done));
            check(C === c_want && F === f_want, $sformatf(
                "%s codes: expected C=%0d F=%0d, seen C=%0d F=%0d", tag, c_want, f_want, C, F));
        end
    endtask

    integer c, f, x, edges, k, n_hyst, n_hyst_f0;
    reg [5:0] c_done;
    reg [7:0] f_done;
    bit held;

    initial begin
        $display("sar_tb: READY_CLOCKS = %0d", READY_CLOCKS);

        // ready delay (DR-7): C[5] set on edge N, 14 decisions on edges N+1..N+14, so done
        // rises on edge N + 14
        restart(COARSE_LSB * 21 + FINE_LSB * 77 + 5, 1'b0);
        follow_search("ready", 21, 77);

        // done holds: the codes stay while cmp toggles every clock
        c_done = C;
        f_done = F;
        cmp_forced = 1'b1;
        for (k = 1; k <= HOLD_CLOCKS; k = k + 1) begin
            @(negedge clk);
            cmp_force_val = ~cmp_force_val;
            @(posedge clk);
            #1;
            check(C === c_done && F === f_done && done === 1'b1, $sformatf(
                "hold clock %0d after done: expected C=%0d F=%0d done=1, seen C=%0d F=%0d done=%0b",
                k, c_done, f_done, C, F, done));
        end
        cmp_forced = 1'b0;

        // reset in the fine search: after edge N+8 F[6] is decided and F[5] is on trial
        restart(COARSE_LSB * 37 + FINE_LSB * 99 + 5, 1'b0);
        for (k = 1; k <= READY_CLOCKS + 8; k = k + 1) @(posedge clk);
        @(negedge clk);
        check(C === 6'd37 && F === 8'b01100000 && done === 1'b0, $sformatf(
            "reset point: expected C=37 F=96 done=0 in the fine search, seen C=%0d F=%0d done=%0b",
            C, F, done));
        rst_n = 1'b0;
        #1;
        check(C === 6'd0 && F === 8'd0 && done === 1'b0, $sformatf(
            "reset clears: expected C=0 F=0 done=0, seen C=%0d F=%0d done=%0b", C, F, done));
        held = 1'b1;
        for (k = 1; k <= 2; k = k + 1) begin
            @(posedge clk);
            #1;
            if (C !== 6'd0 || F !== 8'd0 || done !== 1'b0) held = 1'b0;
        end
        check(held, $sformatf(
            "reset held 2 clocks: expected C=0 F=0 done=0, seen C=%0d F=%0d done=%0b", C, F, done));
        @(negedge clk);
        #(T_CLK / 4);
        rst_n = 1'b1;
        follow_search("after reset", 37, 99);

        // ideal comparator: every coarse and 102 fine targets end on the target exactly
        for (c = 0; c < 64; c = c + 1) begin
            for (f = 0; f < N_FINE; f = f + 1) begin
                restart(COARSE_LSB * c + FINE_LSB * f + 5, 1'b0);
                run_to_done(edges);
                check(done === 1'b1 && C === c && F === f, $sformatf(
                    "ideal c=%0d f=%0d: expected C=%0d F=%0d done=1, seen C=%0d F=%0d done=%0b",
                    c, f, c, f, C, F, done));
            end
        end
        // the ends of the range: nothing to trim, and beyond the top
        restart(0, 1'b0);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd0 && F === 8'd0, $sformatf(
            "ideal X=0: expected C=0 F=0 done=1, seen C=%0d F=%0d done=%0b", C, F, done));
        restart(COARSE_LSB * 64 + 2600, 1'b0);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd63 && F === 8'd255, $sformatf(
            "ideal over the top: expected C=63 F=255 done=1, seen C=%0d F=%0d done=%0b", C, F, done));

        // hysteresis: a kept trial had r >= -H/2 and a dropped one r <= +H/2, so after the
        // decision of a bit of weight w the residual lies in [-H/2, w + H/2]; the fine code
        // only subtracts, so a coarse end below zero stays, and after F[0] (w = 10)
        // -H/2 <= r <= 10 + H/2. These targets are odd and the bounds even: strict.
        n_hyst = 0;
        n_hyst_f0 = 0;
        for (c = 0; c < 64; c = c + 1) begin
            for (f = 0; f < N_FINE; f = f + 1) begin
                restart(COARSE_LSB * c + FINE_LSB * f + 5, 1'b1);
                run_to_done(edges);
                n_hyst = n_hyst + 1;
                if (F === 8'd0) n_hyst_f0 = n_hyst_f0 + 1;
                check(done === 1'b1 && r > -(H / 2) && r < FINE_LSB + H / 2, $sformatf(
                    "hysteresis c=%0d f=%0d: expected %0d < r < %0d done=1, seen r=%0d (C=%0d F=%0d) done=%0b",
                    c, f, -(H / 2), FINE_LSB + H / 2, r, C, F, done));
            end
        end
        $display("sar_tb: hysteresis: %0d of %0d ends at F = 0", n_hyst_f0, n_hyst);

        // T-7: the C[0] trial leaves r = -50, inside the band after a kept C[1] (cmp holds
        // 1), so C[0] is kept; every fine trial lies below -H/2: F = 0 with r = -50
        restart(COARSE_LSB * 3 - 50, 1'b1);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd3 && F === 8'd0 && r == -50, $sformatf(
            "T-7 band end: expected C=3 F=0 r=-50 done=1, seen C=%0d F=%0d r=%0d done=%0b",
            C, F, r, done));

        $display("sar_tb: %0d checks, %0d failures", n_checks, n_fail);
        $finish;
    end
endmodule
