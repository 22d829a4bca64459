// Logic bench: the synthesised SAR logic (gate-level netlist on the kit's sg13g2_stdcell Verilog)
// in Icarus, self-checking. Run by benches/logic/logic.sh (the `logic` command bench).
//
// The comparator is a behavioural model: it decides from the array's charge balance in LSB,
// computed from the sampled input and the logic's own switch outputs (the physics of the array,
// not a copy of the logic), a fixed-seed delay of 0.5 to 8 ns after comp_clk rises, and holds its
// decision while comp_clk is low (its SR latch):
//     diff = x + 256 (shift_p - shift_n) - sum_k 2^k (dn_p[k] - dn_n[k]),   comp_p = diff > 0
// The expected code is an ideal SAR's, from the input alone: bit k set where x + 512 reaches the
// code so far plus 2^k; inputs sit off the code edges (fraction 0.05 to 0.95 of an LSB).
//
// Part 1, codes: every code 0..1023 once, a second pass at other fractions, and inputs beyond
// both ends (clamped to 0 and 1023), back to back. TRIM pins: one value through the track, another
// set at a fixed-seed decision cycle of the same conversion; the conversion must carry the
// track's value and trim must change only while tracking (R8).
// Part 2, reset: rst_n asserted in the middle of conversions (each half of the clock, in
// decision cycles, in the load cycle, in track), held 3 to 4 cycles and released in either half.
// In reset the converter must hold (R5): sample low, sample_b high, comp_clk low, every plate
// flag low, valid low, data 0, trim at its reset code 8. After release the first valid comes 15
// rising edges after the first track begins, with a correct code.
// Checked throughout: sample_b = ~sample, trim_b = ~trim; plates of a pair never both lowered,
// no plate flag set while tracking; after the ten decisions each pair has exactly one plate moved
// (one decision, one side; R20 itself, one storage element a decision, is counted on the netlist
// in tests/test_logic.py); each flag rises at most once a conversion; ten comparator clocks a
// conversion; valid high for one clock period; data steady while valid is high.
// Unknowns: from 1 ns after the first assertion of rst_n, any x or z on an output at either clock
// edge or 30 ns after it counts in unknown_outputs.
// Prints "failures = N" and "unknown_outputs = N" only when it completes, then "done"; a run cut
// off by the watchdog (a count of clock cycles) prints "timeout" and no figure.
`timescale 1ns/1ps
module tb_logic;
    reg clk = 1'b0, rst_n = 1'b1;
    reg [3:0] trim_in = 4'd5;
    reg cp = 1'b0;
    wire sample, sample_b, comp_clk, shift_p, shift_n, valid;
    wire [7:0] dn_p, dn_n;
    wire [3:0] trim, trim_b;
    wire [9:0] data;
    sar_logic dut (.clk(clk), .rst_n(rst_n), .comp_p(cp), .comp_n(~cp), .trim_in(trim_in),
                   .sample(sample), .sample_b(sample_b), .comp_clk(comp_clk),
                   .shift_p(shift_p), .shift_n(shift_n), .dn_p(dn_p), .dn_n(dn_n),
                   .trim(trim), .trim_b(trim_b), .data(data), .valid(valid));
    always #62.5 clk = ~clk;

    // ---- fixed-seed generator (32-bit LCG) ----------------------------------------------------
    reg [31:0] seed = 32'd20261225;
    function automatic integer rnd(input integer n);   // 0 .. n-1
        begin
            seed = seed * 32'd1664525 + 32'd1013904223;
            rnd = (seed >> 8) % n;
        end
    endfunction

    // ---- the array and the comparator ----------------------------------------------------------
    real x = 0.0, xs = 0.0;
    function real diff;
        integer k;
        begin
            diff = xs + 256.0 * (integer'(shift_p) - integer'(shift_n));
            for (k = 0; k < 8; k = k + 1)
                diff = diff - (1 << k) * (integer'(dn_p[k]) - integer'(dn_n[k]));
        end
    endfunction
    real comp_delay = 2.0;
    always @(posedge comp_clk) begin
        comp_delay = 0.5 + 0.01 * rnd(751);          // 0.5 .. 8.0 ns
        #(comp_delay) cp = (diff() > 0.0);
    end
    always @(negedge sample) xs = x;

    // ---- ideal SAR, from the input alone ----------------------------------------------------------
    function automatic integer ideal_code(input real xv);
        integer k, c;
        begin
            c = 0;
            for (k = 9; k >= 0; k = k - 1)
                if (xv + 512.0 >= c + (1 << k)) c = c + (1 << k);
            ideal_code = c;
        end
    endfunction

    // ---- counts -----------------------------------------------------------------------------------
    integer failures = 0, unknown = 0, conversions = 0, printed = 0;
    task fail(input [8*64-1:0] what);
        begin
            failures = failures + 1;
            if (printed < 30) begin
                $display("FAIL at %0.1f ns: %0s", $realtime, what);
                printed = printed + 1;
            end
        end
    endtask

    wire [17:0] flags = {shift_p, shift_n, dn_p, dn_n};
    function outputs_unknown;
        outputs_unknown = ((^{sample, sample_b, comp_clk, flags, trim, trim_b, data, valid})
                           === 1'bx);
    endfunction

    // ---- checks throughout ------------------------------------------------------------------------
    reg checking = 1'b0;       // unknowns counted from the first reset's assertion
    reg in_reset = 1'b0;       // the bench holds rst_n low
    reg [17:0] rose = 18'd0, prev_flags = 18'd0;
    integer comp_pulses = 0, valid_high_edges = 0;
    reg [9:0] data_at_valid;
    task settled_checks;
        begin
            if (checking && outputs_unknown()) unknown = unknown + 1;
            if (!in_reset && !outputs_unknown() && checking) begin
                if (sample_b !== ~sample) fail("sample_b is not the complement of sample");
                if (trim_b !== ~trim) fail("trim_b is not the complement of trim");
                if ((dn_p & dn_n) !== 8'd0 || (shift_p & shift_n) !== 1'b0)
                    fail("both plates of a pair lowered");
                if (sample && flags !== 18'd0) fail("a plate flag set while tracking");
                if (sample && comp_clk) fail("comparator clocked while tracking");
                // each flag rises at most once a conversion (it falls only at the return)
                if ((flags & ~prev_flags & rose) !== 18'd0) fail("a plate moved twice");
                rose = rose | (flags & ~prev_flags);
                if (flags === 18'd0) rose = 18'd0;
                prev_flags = flags;
            end
        end
    endtask
    always @(posedge clk) begin #0.5 settled_checks; #30 settled_checks; end
    always @(negedge clk) begin #0.5 settled_checks; #30 settled_checks; end

    always @(posedge comp_clk) if (!in_reset) comp_pulses = comp_pulses + 1;
    // after the tenth decision (the rise of cycle 14) every pair has exactly one plate moved
    always @(posedge clk) if (checking && !in_reset) begin
        #0.5;
        if (comp_pulses == 10 && comp_clk === 1'b0) begin
            if ((shift_p ^ shift_n) !== 1'b1 || (dn_p ^ dn_n) !== 8'hff)
                fail("a decision moved no plate or both");
            comp_pulses = -100;    // checked once a conversion; reset at the next track
        end
    end
    always @(posedge sample) begin
        if (checking && !in_reset && comp_pulses != -100 && comp_pulses != 0)
            fail("not ten comparator clocks in a conversion");
        comp_pulses = 0;
    end
    // valid: one clock period high, data steady meanwhile
    always @(posedge valid) begin
        #0.5 data_at_valid = data;
        valid_high_edges = 0;
    end
    always @(posedge clk) if (valid === 1'b1) begin
        valid_high_edges = valid_high_edges + 1;
        if (data !== data_at_valid) fail("data changed while valid was high");
    end
    always @(negedge valid) if (!in_reset && checking && valid_high_edges != 1)
        fail("valid not high for one clock period");
    always @(data) if (valid === 1'b1 && !in_reset && checking) begin
        #0.01 if (valid === 1'b1 && data !== data_at_valid) fail("data changed while valid was high");
    end
    // trim changes only while tracking (or in reset, to its reset code)
    always @(trim) if (checking && !in_reset && sample !== 1'b1) fail("trim changed outside tracking");

    // ---- one conversion: set the input and pins at the track's start, check at valid ---------
    // Called at a track's start (sample's rise). trim_track holds through the track; trim_mid is
    // set at decision cycle mid_cycle (1..10) and held to the next track.
    integer expect_code, expect_trim;
    task convert(input real xv, input [3:0] trim_track, input [3:0] trim_mid,
                 input integer mid_cycle);
        begin
            x = xv;
            trim_in = trim_track;
            expect_code = ideal_code(xv);
            expect_trim = trim_track;
            @(negedge sample);
            repeat (mid_cycle) @(posedge clk);
            #(5 + rnd(100)) trim_in = trim_mid;
            @(posedge valid);
            #1;
            conversions = conversions + 1;
            if (data !== expect_code[9:0]) begin
                fail("code differs from the ideal SAR's");
                if (printed < 30) $display("  input %f LSB: code %0d, ideal %0d", xv, data, expect_code);
            end
            if (trim !== expect_trim[3:0]) begin
                fail("trim differs from the pins' value at the track");
                if (printed < 30) $display("  trim %0d, expected %0d", trim, expect_trim);
            end
            @(posedge sample);
        end
    endtask

    // ---- reset: assert at a time, hold, check the hold state, release ---------------------------
    integer edges = -1, first_valid = -1;
    reg counting = 1'b0;
    always @(posedge sample) if (counting && edges < 0) edges = 0;
    always @(posedge clk) if (counting && edges >= 0) edges = edges + 1;
    always @(posedge valid) if (counting) begin
        first_valid = edges;
        counting = 1'b0;
        if (first_valid != 15) begin
            fail("first valid after reset not 15 edges after the first track began");
            if (printed < 30) $display("  %0d edges", first_valid);
        end
    end

    task check_hold;
        begin
            if (sample !== 1'b0 || sample_b !== 1'b1 || comp_clk !== 1'b0 || flags !== 18'd0 ||
                valid !== 1'b0 || data !== 10'd0 || trim !== 4'd8) begin
                fail("reset is not the hold state");
                if (printed < 30)
                    $display("  sample %b comp_clk %b flags %b valid %b data %0d trim %0d",
                             sample, comp_clk, flags, valid, data, trim);
            end
        end
    endtask

    // Asserts rst_n `after` ns from now, holds it `cycles` clock periods, checks the hold state
    // in each half cycle, releases it `phase` ns after a rising edge (30: high half; 90: low
    // half), then converts xv and checks the first valid's timing.
    task reset_case(input real after, input integer cycles, input real phase, input real xv);
        integer i;
        begin
            #(after) rst_n = 1'b0;
            in_reset = 1'b1;
            comp_pulses = 0;
            #1 check_hold;
            for (i = 0; i < 2 * cycles; i = i + 1) begin
                #62.5 check_hold;
            end
            @(posedge clk);
            #(phase) rst_n = 1'b1;
            #0.5 in_reset = 1'b0;
            prev_flags = 18'd0; rose = 18'd0;
            edges = -1; first_valid = -1; counting = 1'b1;
            if (valid !== 1'b0 || sample !== 1'b0) fail("converter left hold before its first track");
            @(posedge sample);
            comp_pulses = 0;
            convert(xv, 4'd2, 4'd13, 3);
            if (first_valid < 0) fail("no valid after reset");
        end
    endtask

    // ---- the run ----------------------------------------------------------------------------------
    integer c, pass, k;
    real f;
    initial begin
        // power-up with the logic's state unknown; reset asserted at 10 ns, checked from 11 ns
        #10 rst_n = 1'b0;
        in_reset = 1'b1;
        #1 checking = 1'b1;
        for (k = 0; k < 10; k = k + 1) #62.5 check_hold;
        #40 rst_n = 1'b1;
        #0.5 in_reset = 1'b0;
        edges = -1; counting = 1'b1;
        @(posedge sample);

        // part 1: every code, two passes at fixed-seed fractions, then both ends
        for (pass = 0; pass < 2; pass = pass + 1)
            for (c = 0; c < 1024; c = c + 1) begin
                f = 0.05 + 0.001 * rnd(901);
                convert(c - 512 + f, rnd(16), rnd(16), 1 + rnd(10));
            end
        convert(-600.0, 4'd0, 4'd15, 5);
        convert(-512.3, 4'd15, 4'd0, 5);
        convert(511.7, 4'd9, 4'd6, 5);
        convert(600.0, 4'd6, 4'd9, 5);

        // part 2: reset in the middle of conversions. From a track's start (sample's rise, the
        // falling edge of cycle 15): cycle n's rising edge lies at 62.5 + 125 n ns.
        reset_case(62.5 + 125 * 6 + 30, 3, 30, 100.5);      // D7's cycle, high half; release high
        reset_case(62.5 + 125 * 9 + 90, 4, 90, -100.5);     // D4's cycle, low half; release low
        reset_case(62.5 + 125 * 4 + 10, 3, 90, 255.5);     // D9's cycle, comparator deciding
        reset_case(62.5 + 125 * 14 + 30, 3, 30, -256.5);   // load cycle, latches open
        reset_case(62.5 + 125 * 14 + 90, 3, 90, 383.2);    // valid rising edge just passed
        reset_case(62.5 + 125 * 1 + 20, 4, 30, -383.2);    // tracking
        reset_case(62.5 + 125 * 13 + 61, 3, 90, 0.5);      // 1.5 ns before D0's falling edge
        for (k = 0; k < 8; k = k + 1)
            reset_case(62.5 + 125 * rnd(16) + rnd(125), 3 + rnd(2), 30 + 60 * rnd(2),
                       rnd(1024) - 512 + 0.5);
        convert(-0.5, 4'd8, 4'd8, 2);
        convert(0.5, 4'd3, 4'd12, 9);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $display("done");
        $finish;
    end

    // watchdog: a logic that never raises valid or never tracks ends the run with no figure
    integer cycles_run = 0;
    always @(posedge clk) begin
        cycles_run = cycles_run + 1;
        if (cycles_run > 50000) begin
            $display("timeout after %0d clock cycles, %0d conversions", cycles_run, conversions);
            $finish;
        end
    end
endmodule
