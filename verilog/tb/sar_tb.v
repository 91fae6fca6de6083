// sar.v closed around the trim loop in integer units: coarse LSB 1024, fine LSB 10, residual
// r = X - 1024 C - 10 F. Compile with -g2012 (string and bit).
`timescale 1ns/1ps
module sar_tb #(
    parameter integer READY_CLOCKS = 5,
    parameter integer F_HOLD       = 34     // fine LSB, passed to the SAR
);
    localparam integer COARSE_LSB  = 1024;  // units a C step
    localparam integer FINE_LSB    = 10;    // units an F step
    localparam integer HOLD        = FINE_LSB * F_HOLD; // units in F, coarse search
    localparam integer H           = 300;   // hysteresis band, units
    // the design's widest band, 5 mV at the outputs (one fine LSB is 0.488 mV there)
    localparam integer H_DESIGN    = 100;
    localparam integer T_CLK       = 10000; // ns, 100 kHz
    localparam integer N_FINE      = 102;   // f = 0..101, 10 f + 5 < 1024
    localparam integer HOLD_CLOCKS = 8;     // clocks watched after done
    localparam integer LAST_EDGE   = READY_CLOCKS + 14; // first trial, 14 decisions
    // coarse decision errors, units
    localparam integer E_INSIDE    = 306;   // just inside 0.3 LSB (307.2)
    localparam integer E_PAST      = 358;   // just inside 0.35 LSB (358.4), past the hold
    localparam integer E_C0_MAX    = 1023;  // just inside 1 LSB
    localparam integer E_FAR       = 1331;  // just inside 1.3 LSB (1331.2)
    // hysteresis ends in the coarse range (bounds derived at the sweep)
    localparam integer HYST_F_MIN  = F_HOLD - 1 - H / FINE_LSB;
    localparam integer HYST_F_MAX  = F_HOLD + (COARSE_LSB + H) / FINE_LSB;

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

    sar #(.READY_CLOCKS(READY_CLOCKS), .F_HOLD(F_HOLD)) dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .C(C), .F(F), .done(done)
    );

    always #(T_CLK / 2) clk = ~clk;

    always @(*) r = X - COARSE_LSB * $signed({1'b0, C}) - FINE_LSB * $signed({1'b0, F});

    // 1 above +band/2, 0 below -band/2, its last state inside the band
    integer band = H;
    task hyst_eval;
        begin
            if (r > band / 2)         hyst = 1'b1;
            else if (r < -(band / 2)) hyst = 1'b0;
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

    // ideal comparator. A coarse trial compares at 1024 C + 10 F_HOLD, so for X = 1024 c +
    // 10 f + 5 the coarse search keeps c when 10 f + 5 > 10 F_HOLD and ends at c - 1
    // otherwise (not below 0). The fine search then takes 10 f + 5 or 1024 + 10 f + 5 and
    // ends on F = f (r = 5) or F = f + 102 (r = 9). Exact for F_HOLD up to 102.
    function automatic integer ideal_c(input integer c, input integer f);
        ideal_c = (FINE_LSB * f + 5 > HOLD || c == 0) ? c : c - 1;
    endfunction
    function automatic integer ideal_f(input integer c, input integer f);
        ideal_f = (FINE_LSB * f + 5 > HOLD || c == 0) ? f : f + 102;
    endfunction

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

    // follow a search edge by edge from release (8 checks)
    task automatic follow_search(input string tag, input integer c_want, input integer f_want);
        integer k, bad_edge, early_edge;
        reg [5:0] bad_c;
        reg [7:0] bad_f;
        reg bad_done;
        begin
            check(C === 6'd32 && F === F_HOLD && done === 1'b0, $sformatf(
                "%s reset state: expected C=32 F=%0d done=0 before edge 1, seen C=%0d F=%0d done=%0b",
                tag, F_HOLD, C, F, done));
            // ready delay
            bad_edge = 0;
            for (k = 1; k < READY_CLOCKS; k = k + 1) begin
                @(posedge clk);
                #1;
                if (bad_edge == 0 && (C !== 6'd32 || F !== F_HOLD || done !== 1'b0)) begin
                    bad_edge = k;
                    bad_c = C;
                    bad_f = F;
                    bad_done = done;
                end
            end
            check(bad_edge == 0, $sformatf(
                "%s wait: expected C=32 F=%0d done=0 on edges 1..%0d, seen C=%0d F=%0d done=%0b on edge %0d",
                tag, F_HOLD, READY_CLOCKS - 1, bad_c, bad_f, bad_done, bad_edge));
            @(posedge clk);
            #1;
            check(C === 6'd32 && F === F_HOLD && done === 1'b0, $sformatf(
                "%s first trial: expected C=32 F=%0d done=0 on edge %0d, seen C=%0d F=%0d done=%0b",
                tag, F_HOLD, READY_CLOCKS, C, F, done));
            // coarse search, C[5] to C[1] decided
            bad_edge = 0;
            for (k = READY_CLOCKS + 1; k <= READY_CLOCKS + 5; k = k + 1) begin
                @(posedge clk);
                #1;
                if (bad_edge == 0 && (F !== F_HOLD || done !== 1'b0)) begin
                    bad_edge = k;
                    bad_f = F;
                    bad_done = done;
                end
            end
            check(bad_edge == 0, $sformatf(
                "%s coarse hold: expected F=%0d done=0 on edges %0d..%0d, seen F=%0d done=%0b on edge %0d",
                tag, F_HOLD, READY_CLOCKS + 1, READY_CLOCKS + 5, bad_f, bad_done, bad_edge));
            // C[0] decided, F7 on trial
            @(posedge clk);
            #1;
            check(C === c_want && F === 8'd128 && done === 1'b0, $sformatf(
                "%s first fine trial: expected C=%0d F=128 done=0 on edge %0d, seen C=%0d F=%0d done=%0b",
                tag, c_want, READY_CLOCKS + 6, C, F, done));
            early_edge = 0;
            for (k = READY_CLOCKS + 7; k < LAST_EDGE; k = k + 1) begin
                @(posedge clk);
                #1;
                if (early_edge == 0 && done !== 1'b0) early_edge = k;
            end
            check(early_edge == 0, $sformatf(
                "%s done early: expected done=0 on edges %0d..%0d, seen done=1 on edge %0d",
                tag, READY_CLOCKS + 7, LAST_EDGE - 1, early_edge));
            @(posedge clk);
            #1;
            check(done === 1'b1, $sformatf(
                "%s done edge: expected done=1 on edge %0d, seen done=%0b", tag, LAST_EDGE, done));
            check(C === c_want && F === f_want, $sformatf(
                "%s codes: expected C=%0d F=%0d, seen C=%0d F=%0d", tag, c_want, f_want, C, F));
        end
    endtask

    // reset at the falling edge after edge n_edges of a search: at once to the hold, held
    // there 2 clocks (3 checks)
    task automatic reset_mid_search(input string tag, input integer n_edges,
                                    input integer c_at, input integer f_at);
        integer k;
        bit held;
        begin
            for (k = 1; k <= n_edges; k = k + 1) @(posedge clk);
            @(negedge clk);
            check(C === c_at && F === f_at && done === 1'b0, $sformatf(
                "%s point: expected C=%0d F=%0d done=0 after edge %0d, seen C=%0d F=%0d done=%0b",
                tag, c_at, f_at, n_edges, C, F, done));
            rst_n = 1'b0;
            #1;
            check(C === 6'd32 && F === F_HOLD && done === 1'b0, $sformatf(
                "%s to hold: expected C=32 F=%0d done=0 at once, seen C=%0d F=%0d done=%0b",
                tag, F_HOLD, C, F, done));
            held = 1'b1;
            for (k = 1; k <= 2; k = k + 1) begin
                @(posedge clk);
                #1;
                if (C !== 6'd32 || F !== F_HOLD || done !== 1'b0) held = 1'b0;
            end
            check(held, $sformatf(
                "%s held 2 clocks: expected C=32 F=%0d done=0, seen C=%0d F=%0d done=%0b",
                tag, F_HOLD, C, F, done));
            @(negedge clk);
            #(T_CLK / 4);
            rst_n = 1'b1;
        end
    endtask

    // C[bit_k] decided wrongly: the target puts the trial's residual e units to the wrong
    // side of its decision, the comparator is ideal elsewhere (2 checks)
    task automatic wrong_decision(input string tag, input integer bit_k, input integer c_trial,
                                  input bit kept, input integer e, input bit corrected);
        integer k, r_want, edges;
        reg [7:0] f_rail;
        begin
            r_want = kept ? -e : e;
            restart(COARSE_LSB * c_trial + HOLD + r_want, 1'b0);
            for (k = 1; k <= READY_CLOCKS + 5 - bit_k; k = k + 1) @(posedge clk);
            @(negedge clk);
            check(C === c_trial && F === F_HOLD && r == r_want, $sformatf(
                "%s placement: expected C=%0d F=%0d r=%0d before the C[%0d] decision, seen C=%0d F=%0d r=%0d",
                tag, c_trial, F_HOLD, r_want, bit_k, C, F, r));
            cmp_forced = 1'b1;
            cmp_force_val = kept;
            @(posedge clk);
            #1;
            cmp_forced = 1'b0;
            run_to_done(edges);
            if (corrected) begin
                check(done === 1'b1 && r > 0 && r <= FINE_LSB && F !== 8'd0 && F !== 8'd255,
                      $sformatf(
                    "%s end: expected 0 < r <= %0d and 0 < F < 255 done=1, seen r=%0d (C=%0d F=%0d) done=%0b",
                    tag, FINE_LSB, r, C, F, done));
            end else begin
                // kept: the coarse residue is negative and every fine trial drops
                f_rail = kept ? 8'd0 : 8'd255;
                check(done === 1'b1 && F === f_rail, $sformatf(
                    "%s end: expected F=%0d done=1, seen r=%0d (C=%0d F=%0d) done=%0b",
                    tag, f_rail, r, C, F, done));
            end
        end
    endtask

    integer c, f, x, edges, k, c_want, f_want, f_end;
    integer n_hyst, n_hyst_f0, n_in, n_in_f0;
    reg [5:0] c_done;
    reg [7:0] f_done;
    bit in_range;

    initial begin
        $display("sar_tb: READY_CLOCKS = %0d, F_HOLD = %0d", READY_CLOCKS, F_HOLD);

        // ready delay: first trial on edge N, 14 decisions on edges N+1..N+14
        restart(COARSE_LSB * 21 + FINE_LSB * 77 + 5, 1'b0);
        follow_search("ready", ideal_c(21, 77), ideal_f(21, 77));

        // done holds while cmp toggles every clock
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

        // reset in the coarse search: after edge N+3 C[3] is decided and C[2] on trial
        // (32 dropped, 16 kept, 24 dropped)
        restart(COARSE_LSB * 21 + FINE_LSB * 20 + 5, 1'b0);
        reset_mid_search("coarse reset", READY_CLOCKS + 3, 20, F_HOLD);
        follow_search("after coarse reset", ideal_c(21, 20), ideal_f(21, 20));

        // reset in the fine search: after edge N+8 F[6] is decided and F[5] on trial
        restart(COARSE_LSB * 37 + FINE_LSB * 99 + 5, 1'b0);
        reset_mid_search("fine reset", READY_CLOCKS + 8, 37, 8'b01100000);
        follow_search("after fine reset", ideal_c(37, 99), ideal_f(37, 99));

        // ideal comparator, every coarse target and 102 fine targets
        for (c = 0; c < 64; c = c + 1) begin
            for (f = 0; f < N_FINE; f = f + 1) begin
                restart(COARSE_LSB * c + FINE_LSB * f + 5, 1'b0);
                run_to_done(edges);
                c_want = ideal_c(c, f);
                f_want = ideal_f(c, f);
                check(done === 1'b1 && C === c_want && F === f_want && r > 0 && r <= FINE_LSB,
                      $sformatf(
                    "ideal c=%0d f=%0d: expected C=%0d F=%0d done=1, seen C=%0d F=%0d r=%0d done=%0b",
                    c, f, c_want, f_want, C, F, r, done));
            end
        end
        // the ends of the range, nothing to trim and over the top
        restart(0, 1'b0);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd0 && F === 8'd0, $sformatf(
            "ideal X=0: expected C=0 F=0 done=1, seen C=%0d F=%0d done=%0b", C, F, done));
        restart(COARSE_LSB * 64 + 2600, 1'b0);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd63 && F === 8'd255, $sformatf(
            "ideal over the top: expected C=63 F=255 done=1, seen C=%0d F=%0d done=%0b", C, F, done));

        // the coarse range ends where the C = 63 trial is kept, X > 63 x 1024 + 10 F_HOLD
        restart(COARSE_LSB * 63 + HOLD - 1, 1'b0);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd62 && F === 102 + F_HOLD && r == 3, $sformatf(
            "coarse top, 1 under: expected C=62 F=%0d r=3 done=1, seen C=%0d F=%0d r=%0d done=%0b",
            102 + F_HOLD, C, F, r, done));
        restart(COARSE_LSB * 63 + HOLD + 1, 1'b0);
        run_to_done(edges);
        check(done === 1'b1 && C === 6'd63 && F === F_HOLD && r == 1, $sformatf(
            "coarse top, 1 over: expected C=63 F=%0d r=1 done=1, seen C=%0d F=%0d r=%0d done=%0b",
            F_HOLD, C, F, r, done));

        // hysteresis. A kept trial had r >= -H/2 and a dropped one r <= +H/2, so after the
        // decision of a bit of weight w the residual lies in [-H/2, w + H/2]. In the coarse
        // range (X >= HOLD - H/2) the coarse search so leaves X - 1024 C - HOLD in [-H/2,
        // 1024 + H/2]. The fine search starts at F = 0 and only subtracts, so after F[0]
        // every target ends with -H/2 <= r <= 10 + H/2. In the coarse range F is then
        // HYST_F_MIN to HYST_F_MAX, 3 to 166 at a hold of 34 and never 0. The targets are
        // odd and the r bounds even, so those are strict.
        n_hyst = 0;
        n_hyst_f0 = 0;
        n_in = 0;
        n_in_f0 = 0;
        for (c = 0; c < 64; c = c + 1) begin
            for (f = 0; f < N_FINE; f = f + 1) begin
                x = COARSE_LSB * c + FINE_LSB * f + 5;
                in_range = (x >= HOLD - H / 2);
                restart(x, 1'b1);
                run_to_done(edges);
                f_end = F;
                n_hyst = n_hyst + 1;
                if (F === 8'd0) n_hyst_f0 = n_hyst_f0 + 1;
                if (in_range) begin
                    n_in = n_in + 1;
                    if (F === 8'd0) n_in_f0 = n_in_f0 + 1;
                end
                check(done === 1'b1 && r > -(H / 2) && r < FINE_LSB + H / 2
                      && (!in_range || (f_end >= HYST_F_MIN && f_end <= HYST_F_MAX)), $sformatf(
                    "hysteresis c=%0d f=%0d: expected %0d < r < %0d%s done=1, seen r=%0d (C=%0d F=%0d) done=%0b",
                    c, f, -(H / 2), FINE_LSB + H / 2,
                    in_range ? $sformatf(" and %0d <= F <= %0d", HYST_F_MIN, HYST_F_MAX) : "",
                    r, C, F, done));
            end
        end
        $display("sar_tb: hysteresis: %0d of %0d ends at F = 0", n_hyst_f0, n_hyst);
        $display("sar_tb: hysteresis in the coarse range: %0d of %0d ends at F = 0", n_in_f0, n_in);

        // one coarse decision wrong, inside the hold and past it
        wrong_decision("C[0] kept wrongly by 0.3 LSB", 0, 37, 1'b1, E_INSIDE, 1'b1);
        wrong_decision("C[0] dropped wrongly by 0.3 LSB", 0, 37, 1'b0, E_INSIDE, 1'b1);
        wrong_decision("C[3] kept wrongly by 0.3 LSB", 3, 40, 1'b1, E_INSIDE, 1'b1);
        wrong_decision("C[3] dropped wrongly by 0.3 LSB", 3, 40, 1'b0, E_INSIDE, 1'b1);
        wrong_decision("C[0] kept wrongly by 0.35 LSB", 0, 37, 1'b1, E_PAST, 1'b0);
        wrong_decision("C[3] kept wrongly by 0.35 LSB", 3, 40, 1'b1, E_PAST, 1'b0);
        // dropped: the coarse residue is 1024 + HOLD + e. A C[0] trial's residual is at most
        // 1 LSB after right upper decisions, so a wrongly dropped C[0] is undone at any hold
        // up to 50.
        wrong_decision("C[0] dropped wrongly by 1 LSB", 0, 37, 1'b0, E_C0_MAX, 1'b1);
        wrong_decision("C[3] dropped wrongly by 1.3 LSB", 3, 40, 1'b0, E_FAR, 1'b0);

        // T-7: the C[0] trial leaves r = -50, inside the band after a kept C[1] (cmp holds
        // 1), so C[0] is kept and the fine search starts from 10 F_HOLD - 50
        restart(COARSE_LSB * 3 + HOLD - 50, 1'b1);
        run_to_done(edges);
        $display("sar_tb: T-7 band end: C=%0d F=%0d r=%0d", C, F, r);
        check(done === 1'b1 && C === 6'd3 && r > -(H / 2) && r < FINE_LSB + H / 2, $sformatf(
            "T-7 band end: expected C=3 and %0d < r < %0d done=1, seen C=%0d F=%0d r=%0d done=%0b",
            -(H / 2), FINE_LSB + H / 2, C, F, r, done));
        check(F >= 22, $sformatf("T-7 band end F: expected F >= 22, seen F=%0d", F));

        // T-7 at the design's widest band: the C[0] trial at r = -40 is kept inside it
        band = H_DESIGN;
        restart(COARSE_LSB * 3 + HOLD - 40, 1'b1);
        run_to_done(edges);
        $display("sar_tb: T-7 design band end: C=%0d F=%0d r=%0d", C, F, r);
        check(done === 1'b1 && C === 6'd3 && r > -(H_DESIGN / 2) && r < FINE_LSB + H_DESIGN / 2,
            $sformatf("T-7 design band end: expected C=3 and %0d < r < %0d done=1, seen C=%0d F=%0d r=%0d done=%0b",
            -(H_DESIGN / 2), FINE_LSB + H_DESIGN / 2, C, F, r, done));
        check(F >= 22, $sformatf("T-7 design band end F: expected F >= 22, seen F=%0d", F));
        band = H;

        $display("sar_tb: %0d checks, %0d failures", n_checks, n_fail);
        $finish;
    end
endmodule
