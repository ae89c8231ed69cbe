// ==============================================================================
// tb_ctrl.sv   Self-checking testbench of the conversion controller
// ==============================================================================

`timescale 1ns / 1ps

module tb_ctrl;

    localparam realtime HALF_PERIOD = 2.8845;

    // ring words, Q24 first
    localparam logic [24:0] FINE_100   = 25'b0001100011101011010101010;
    localparam logic [24:0] CAL_300    = 25'b0101001010101010101010101;
    localparam logic [24:0] FINE_65    = 25'b0001000010101010101001010;
    localparam logic [24:0] CAL_193    = 25'b0011000110100101010101010;
    localparam logic [24:0] RESET_0    = 25'b0000000000101010101010101;
    localparam logic [24:0] TWO_BUBBLE = 25'b0001100011100011010100010;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CONV;
    logic        SYNC;
    logic [24:0] Q;
    logic        TRK;
    logic        TRK_N;
    logic        RAMP;
    logic        CLR_N;
    logic [10:0] DOUT;
    logic [2:0]  DFRAC;
    logic        VALID;
    logic        ERR;

    lacramp_ctrl dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CONV  (CONV),
        .SYNC  (SYNC),
        .Q     (Q),
        .TRK   (TRK),
        .TRK_N (TRK_N),
        .RAMP  (RAMP),
        .CLR_N (CLR_N),
        .DOUT  (DOUT),
        .DFRAC (DFRAC),
        .VALID (VALID),
        .ERR   (ERR)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    int passed = 0;
    int failed = 0;
    int errors;

    task automatic report(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    task automatic expect_bit(input string what, input logic value, input logic want, input int edge_index);
        if (value !== want) begin
            errors++;
            if (errors <= 4)
                $display("  edge %0d: %s is %b, expected %b", edge_index, what, value, want);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Edge counting
    // ------------------------------------------------------------------------------
    // Outputs are sampled 300 ps after each rising edge. Unknown outputs are
    // counted at every sample once the first reset has been applied, through a
    // reduction, because $isunknown misreads concatenations in this simulator.

    int   edge_number = 0;
    int   track_rise  = 0;
    int   unknowns    = 0;
    int   trk_n_wrong = 0;
    logic watch_unknowns = 1'b0;

    always @(posedge CLK) begin
        edge_number++;
        #0.3;
        if (watch_unknowns && (^{TRK, TRK_N, RAMP, CLR_N, DOUT, DFRAC, VALID, ERR}) === 1'bx)
            unknowns++;
        if (watch_unknowns && TRK_N !== ~TRK)
            trk_n_wrong++;
    end

    task automatic next_edge();
        @(posedge CLK);
        #0.3;
    endtask

    // ------------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------------
    // The TDC is modelled by its timing alone: SYNC rises after edge kf - 1, the
    // fine word is captured at kf - 1/2 and the calibration word at kf + 1/2. A
    // further capture at kf + 3/2 loads the reset pattern, which the controller
    // must ignore. kf = 0 lets the conversion time out, and SYNC then arrives one
    // edge late. With CONV held high, edge 0 must come exactly eight periods after
    // TRK rose. With scramble set, Q changes on every falling edge before the fine
    // capture, which the controller must not keep.

    logic scramble = 1'b0;

    // Between loads the outputs must keep the last code, whatever the
    // conversion in progress does. Violations are counted across all
    // conversions and reported once.

    logic [10:0] held_dout   = 11'd0;
    logic [2:0]  held_dfrac  = 3'd0;
    logic        held_err    = 1'b0;
    int          hold_errors = 0;

    task automatic expect_held(input int edge_index);
        if (DOUT !== held_dout || DFRAC !== held_dfrac || ERR !== held_err) begin
            hold_errors++;
            if (hold_errors <= 4)
                $display("  edge %0d: DOUT %0d DFRAC %0d ERR %b moved from %0d %0d %b", edge_index, DOUT,
                         $signed(DFRAC), ERR, held_dout, $signed(held_dfrac), held_err);
        end
    endtask

    task automatic run_conversion(input int kf, input logic [24:0] fine, input logic [24:0] cal,
                                  input logic [10:0] want_dout, input logic [2:0] want_dfrac,
                                  input logic want_err);
        int last;
        int waited;
        int start_edge;

        last = (kf == 0) ? 41 : kf + 4;

        // edge 0
        waited = 0;
        do begin
            next_edge();
            waited++;
        end while (TRK === 1'b1 && waited < 60);
        start_edge = edge_number;
        if (start_edge - track_rise != 8) begin
            errors++;
            $display("  edge 0 came %0d periods after TRK rose", start_edge - track_rise);
        end
        expect_bit("TRK", TRK, 1'b0, 0);
        expect_bit("RAMP", RAMP, 1'b1, 0);
        expect_bit("CLR_N", CLR_N, 1'b1, 0);

        for (int e = 1; e <= last; e++) begin
            next_edge();

            if (kf == 0) begin
                if (e < 40)
                    expect_held(e);
                else if (e == 40)
                    {held_dout, held_dfrac, held_err} = {11'd2047, 3'd0, 1'b0};
                expect_bit("RAMP", RAMP, e < 39, e);
                expect_bit("TRK", TRK, e >= 39, e);
                expect_bit("CLR_N", CLR_N, e < 39, e);
                expect_bit("VALID", VALID, e == 40, e);
                if (e >= 40) begin
                    expect_bit("ERR", ERR, 1'b0, e);
                    if (DOUT !== 11'd2047 || DFRAC !== 3'd0) begin
                        errors++;
                        $display("  edge %0d: DOUT %0d DFRAC %0d after timeout", e, DOUT, DFRAC);
                    end
                end
                if (e == 39) begin
                    SYNC = 1'b1;
                    Q    = FINE_100;
                end
                if (e == 41)
                    SYNC = 1'b0;
                if (e == 39)
                    track_rise = edge_number;
            end else begin
                if (e < kf + 3)
                    expect_held(e);
                else if (e == kf + 3)
                    {held_dout, held_dfrac, held_err} = {want_dout, want_dfrac, want_err};
                expect_bit("RAMP", RAMP, e < kf, e);
                expect_bit("TRK", TRK, e > kf, e);
                expect_bit("CLR_N", CLR_N, e <= kf, e);
                expect_bit("VALID", VALID, e == kf + 3, e);
                if (e == kf + 3 && (DOUT !== want_dout || DFRAC !== want_dfrac || ERR !== want_err)) begin
                    errors++;
                    $display("  edge %0d: DOUT %0d DFRAC %0d ERR %b, expected %0d %0d %b", e, DOUT,
                             $signed(DFRAC), ERR, want_dout, $signed(want_dfrac), want_err);
                end
                if (e == kf - 1)
                    SYNC = 1'b1;
                if (e == kf + 1) begin
                    SYNC       = 1'b0;
                    track_rise = edge_number;
                end

                // falling-edge captures
                if (e >= kf - 1 && e <= kf + 1) begin
                    @(negedge CLK);
                    #0.2;
                    Q = (e == kf - 1) ? fine : (e == kf) ? cal : RESET_0;
                end else if (scramble && e < kf - 1) begin
                    @(negedge CLK);
                    #0.2;
                    Q = 25'($urandom);
                end
            end
        end
    endtask

    task automatic convert(input string name, input int kf, input logic [24:0] fine,
                           input logic [24:0] cal, input logic [10:0] want_dout,
                           input logic [2:0] want_dfrac, input logic want_err);
        errors = 0;
        run_conversion(kf, fine, cal, want_dout, want_dfrac, want_err);
        report(name, errors == 0, $sformatf("%0d mismatches", errors));
    endtask

    // ------------------------------------------------------------------------------
    // Ring words and their code
    // ------------------------------------------------------------------------------
    // Word for a ring count n, as the TDC captures it, and the code of a fine and
    // a calibration count worked in real arithmetic. No 8 code of the sweep lies
    // on a half, so double precision decides each rounding exactly.

    function automatic logic [24:0] ring_word(input int n);
        logic [14:0] thermo;
        int          phase;
        phase = n % 30;
        for (int k = 0; k < 15; k++)
            thermo[k] = (phase <= 15) ? (k < phase) : (k >= phase - 15);
        return {5'(((n + 15) / 30) % 32), 5'((n / 30) % 32), thermo ^ 15'h5555};
    endfunction

    task automatic code_of(input int fine_n, input int period, input int kf,
                           output logic [10:0] dout, output logic [2:0] dfrac);
        int  eighths;
        int  whole;
        real code;

        code    = 32.0 * kf - 16.0 - 32.0 * fine_n / period;
        eighths = $rtoi($floor(8.0 * code + 0.5));
        if (eighths < 0) begin
            dout  = 11'd0;
            dfrac = 3'd0;
        end else begin
            whole = (eighths + 4) / 8;
            dout  = 11'(whole);
            dfrac = 3'(eighths - 8 * whole);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Shared decoder
    // ------------------------------------------------------------------------------
    // The fine and calibration words pass through one decoder half a period
    // apart, so every pair is checked against the code of its own counts, with
    // Ncal from 40 to 400 and Nf up to 2 Ncal - 1.

    task automatic shared_decoder_sweep(input string name, input int count);
        int          period, fine_n, kf, misses;
        logic [10:0] want_dout;
        logic [2:0]  want_dfrac;

        misses = 0;
        for (int i = 0; i < count; i++) begin
            period = 40 + (i * 97) % 361;
            fine_n = (i * 131) % (2 * period);
            kf     = 2 + (i * 7) % 38;
            code_of(fine_n, period, kf, want_dout, want_dfrac);
            errors = 0;
            run_conversion(kf, ring_word(fine_n), ring_word(fine_n + period), want_dout, want_dfrac,
                           1'b0);
            if (errors != 0) begin
                misses++;
                if (misses <= 5)
                    $display("  Nf %0d Ncal %0d kf %0d wrong", fine_n, period, kf);
            end
        end
        report(name, misses == 0, $sformatf("%0d of %0d conversions wrong", misses, count));
    endtask

    // ------------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------------

    // CONV low for a number of periods, TRK high and RAMP low at each edge,
    // then CONV high again with the track time already served
    task automatic hold_conv_low(input string name, input int periods);
        CONV   = 1'b0;
        errors = 0;
        repeat (periods) begin
            next_edge();
            expect_bit("TRK", TRK, 1'b1, edge_number);
            expect_bit("RAMP", RAMP, 1'b0, edge_number);
        end
        report(name, errors == 0, $sformatf("%0d mismatches", errors));
        CONV       = 1'b1;
        track_rise = edge_number - 7;
    endtask

    task automatic check_reset_values(input string name);
        errors = 0;
        if ({TRK, TRK_N, RAMP, CLR_N, DOUT, DFRAC, VALID, ERR} !== {1'b1, 1'b0, 1'b0, 1'b0, 11'd0, 3'd0, 1'b0, 1'b0}) begin
            errors++;
            $display("  TRK %b RAMP %b CLR_N %b DOUT %b DFRAC %b VALID %b ERR %b", TRK, RAMP, CLR_N,
                     DOUT, DFRAC, VALID, ERR);
        end
        report(name, errors == 0, "outputs not at their reset values");
    endtask

    // ------------------------------------------------------------------------------
    // Reset held from power-up
    // ------------------------------------------------------------------------------
    // A second controller has RST_N low from time zero, as a bench or a
    // co-simulation applies it. After three edges its outputs must hold their
    // reset values, and edge 0 must come eight periods after release.

    logic        level_rst_n = 1'b0;
    logic        level_trk;
    logic        level_trk_n;
    logic        level_ramp;
    logic        level_clr_n;
    logic [10:0] level_dout;
    logic [2:0]  level_dfrac;
    logic        level_valid;
    logic        level_err;

    lacramp_ctrl level_dut (
        .CLK   (CLK),
        .RST_N (level_rst_n),
        .CONV  (1'b1),
        .SYNC  (1'b0),
        .Q     (RESET_0),
        .TRK   (level_trk),
        .TRK_N (level_trk_n),
        .RAMP  (level_ramp),
        .CLR_N (level_clr_n),
        .DOUT  (level_dout),
        .DFRAC (level_dfrac),
        .VALID (level_valid),
        .ERR   (level_err)
    );

    initial begin
        int level_errors;
        int waited;

        level_errors = 0;
        repeat (3) @(posedge CLK);
        #0.3;
        if ({level_trk, level_trk_n, level_ramp, level_clr_n, level_dout, level_dfrac, level_valid, level_err}
            !== {1'b1, 1'b0, 1'b0, 1'b0, 11'd0, 3'd0, 1'b0, 1'b0}) begin
            level_errors++;
            $display("  TRK %b RAMP %b CLR_N %b DOUT %b DFRAC %b VALID %b ERR %b under reset", level_trk,
                     level_ramp, level_clr_n, level_dout, level_dfrac, level_valid, level_err);
        end
        #1 level_rst_n = 1'b1;
        waited = 0;
        do begin
            @(posedge CLK);
            #0.3;
            waited++;
        end while (level_trk !== 1'b0 && waited < 20);
        if (waited != 8) begin
            level_errors++;
            $display("  edge 0 came %0d periods after release", waited);
        end
        report("reset_level_from_start", level_errors == 0, $sformatf("%0d mismatches", level_errors));
    end

    // ------------------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------------------
    // Word pair 100 and 300 gives Nf 100, Ncal 200, code = 32 kf - 16 - 16, so
    // DOUT = 32 kf - 32 and DFRAC 0. Pair 65 and 193 gives Nf 65, Ncal 128,
    // code = 32 kf - 32.25, W = 256 kf - 258, DOUT = floor((256 kf - 254) / 8)
    // = 32 kf - 32 and DFRAC = -2.

    initial begin
        CONV = 1'b1;
        SYNC = 1'b0;
        Q    = RESET_0;

        // reset from power-up, released between edges
        #1 RST_N = 1'b0;
        #1 check_reset_values("reset_power_up");
        {held_dout, held_dfrac, held_err} = {11'd0, 3'd0, 1'b0};
        watch_unknowns = 1'b1;
        repeat (3) next_edge();
        #1 RST_N = 1'b1;
        track_rise = edge_number;

        // every kf from 2 to 39, back to back
        for (int kf = 2; kf <= 39; kf++) begin
            if (kf % 2 == 0)
                convert($sformatf("sequence_kf%0d", kf), kf, FINE_100, CAL_300, 11'(32 * kf - 32), 3'd0, 1'b0);
            else
                convert($sformatf("sequence_kf%0d", kf), kf, FINE_65, CAL_193, 11'(32 * kf - 32), 3'b110, 1'b0);
        end

        // timeout, then a normal conversion
        convert("timeout_late_sync", 0, FINE_100, CAL_300, 11'd2047, 3'd0, 1'b0);
        convert("after_timeout", 12, FINE_100, CAL_300, 11'd352, 3'd0, 1'b0);

        // a word with two bubbles
        convert("error_word", 20, TWO_BUBBLE, CAL_300, 11'd2047, 3'd0, 1'b1);

        // both words through the one decoder
        shared_decoder_sweep("shared_decoder_sweep", 40);

        // bubbles in either word, counter wraps and ranges, as in the code cases
        convert("shared_bubble_fine", 10, 25'b0001100011101011010100010, CAL_300, 11'd288, 3'd0, 1'b0);
        convert("shared_bubble_midway", 10, 25'b0001100011101111010101010, CAL_300, 11'd288, 3'b110,
                1'b0);
        convert("shared_bubble_cal", 10, FINE_100, 25'b0101001010101010100010101, 11'd288, 3'd0, 1'b0);
        convert("shared_bubble_cal_two", 10, FINE_100, 25'b0101001010101011101011101, 11'd2047, 3'd0,
                1'b1);
        convert("shared_ncal_wrap", 30, 25'b1001110011101010100101010, 25'b0000000000101010101010110,
                11'd896, 3'd0, 1'b0);
        convert("shared_copy_b_wrap", 35, 25'b1010010100101010101010101, 25'b0000011111010100101010101,
                11'd1050, 3'b111, 1'b0);
        convert("shared_ncal_401", 5, 25'b0110101101101011010101010, 25'b1101111010010101010010101,
                11'd2047, 3'd0, 1'b1);
        convert("shared_swapped", 10, CAL_300, FINE_100, 11'd2047, 3'd0, 1'b1);

        // Nf 385 and Ncal 256 at kf 2 give W = -1
        convert("shared_negative_w", 2, ring_word(385), ring_word(641), 11'd0, 3'd0, 1'b0);

        // anything on Q before the fine capture is ignored
        scramble = 1'b1;
        convert("scrambled_before_fine", 25, FINE_65, CAL_193, 11'd768, 3'b110, 1'b0);
        scramble = 1'b0;

        // CONV low holds tracking
        hold_conv_low("conv_low_tracks", 20);
        convert("conv_high_again", 5, FINE_100, CAL_300, 11'd128, 3'd0, 1'b0);

        // CONV low past a wrap of the edge count, which must not hold edge 0 back
        hold_conv_low("conv_low_past_wrap", 70);
        convert("conv_high_after_wrap", 6, FINE_100, CAL_300, 11'd160, 3'd0, 1'b0);

        // reset in the middle of a ramp
        repeat (14) next_edge();
        #1 RST_N = 1'b0;
        #0.5 check_reset_values("reset_mid_ramp");
        {held_dout, held_dfrac, held_err} = {11'd0, 3'd0, 1'b0};
        repeat (2) next_edge();
        #1 RST_N = 1'b1;
        track_rise = edge_number;
        convert("after_reset", 7, FINE_100, CAL_300, 11'd192, 3'd0, 1'b0);

        report("outputs_hold", hold_errors == 0, $sformatf("%0d samples moved between loads", hold_errors));
        report("no_unknown_outputs", unknowns == 0, $sformatf("%0d samples with X or Z", unknowns));
        report("trk_n_complement", trk_n_wrong == 0, $sformatf("%0d samples with TRK_N equal to TRK", trk_n_wrong));
        $display("tb_ctrl: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
