// ==============================================================================
// lacramp_code.sv   Code-forming function of the TDC words
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Word decode
// ------------------------------------------------------------------------------
// A word holds n = 30 cycles + phase. The 15 thermometer bits T_k = P_k ^ (k
// even) form a Johnson code of 30 states. A three-input majority vote around
// the twisted ring removes every one-bit bubble, and a bubble midway between
// two states decodes to the phase between them. More than three transitions,
// or a voted pattern that is still not a Johnson state, means two bubbles or
// more.

module lacramp_decode (
    input  logic [24:0] WORD,
    output logic [4:0]  CYCLES,
    output logic [4:0]  PHASE,
    output logic        BAD
);

    function automatic logic [10:0] decode(input logic [24:0] word);
        logic [14:0] thermo;
        logic [14:0] voted;
        logic [14:0] steps;
        logic [3:0]  transitions;
        logic        lower, upper;
        logic        falling, rising;
        logic        bad;
        logic [15:0] run;
        logic [3:0]  count;
        logic [4:0]  phase;
        logic [4:0]  cycles;

        // thermometer and transitions
        for (int k = 0; k < 15; k++)
            thermo[k] = word[k] ^ (k % 2 == 0);
        for (int k = 0; k < 14; k++)
            steps[k] = thermo[k] ^ thermo[k + 1];
        steps[14] = ~(thermo[14] ^ thermo[0]);
        transitions = 4'd0;
        for (int k = 0; k < 15; k++)
            transitions = transitions + {3'd0, steps[k]};

        // majority vote around the twisted ring
        for (int k = 0; k < 15; k++) begin
            lower    = (k == 0)  ? ~thermo[14] : thermo[(k + 14) % 15];
            upper    = (k == 14) ? ~thermo[0]  : thermo[(k + 1) % 15];
            voted[k] = (lower & thermo[k]) | (thermo[k] & upper) | (lower & upper);
        end

        // Johnson state check
        falling = 1'b1;
        rising  = 1'b1;
        for (int k = 0; k < 14; k++) begin
            falling = falling & (voted[k] | ~voted[k + 1]);
            rising  = rising  & (voted[k + 1] | ~voted[k]);
        end
        bad = (transitions > 4'd3) | ~(falling | rising);

        // Phases 15 to 29 have their zeros at the bottom, so they are inverted
        // into a run of ones at the bottom and encoded like phases 0 to 14.
        run = {1'b0, voted ^ {15{voted[14]}}};
        for (int b = 0; b < 4; b++) begin
            count[b] = 1'b0;
            for (int k = (1 << b) - 1; k < 15; k += 2 << b)
                count[b] = count[b] | (run[k] & ~run[k + (1 << b)]);
        end
        phase = {1'b0, count} + (voted[14] ? 5'd15 : 5'd0);

        // Counter copy by phase. Voted bit 7 is set for phases 8 to 22, and bit
        // 14 then tells 23 to 29 from 0 to 7, so the pick waits for no encoder.
        if (voted[7])
            cycles = word[19:15];
        else if (voted[14])
            cycles = word[24:20] - 5'd1;
        else
            cycles = word[24:20];

        return {bad, cycles, phase};
    endfunction

    assign {BAD, CYCLES, PHASE} = decode(WORD);

endmodule

// ------------------------------------------------------------------------------
// Ratio and output code
// ------------------------------------------------------------------------------

module lacramp_ratio (
    input  logic [5:0]  KF,
    input  logic [4:0]  FINE_CYCLES,
    input  logic [4:0]  FINE_PHASE,
    input  logic        FINE_BAD,
    input  logic [4:0]  CAL_CYCLES,
    input  logic [4:0]  CAL_PHASE,
    input  logic        CAL_BAD,
    output logic [10:0] DOUT,
    output logic [2:0]  DFRAC,
    output logic        ERR,
    output logic [9:0]  NF,
    output logic [9:0]  NCAL
);

    // ------------------------------------------------------------------------------
    // Radix-4 restoring divider
    // ------------------------------------------------------------------------------
    // Returns floor((512 Nf + Ncal - 1) / (2 Ncal)) = ceil(256 Nf / Ncal - 1/2),
    // which rounds 8 code half up. It is computed as
    // floor((256 Nf + floor((Ncal - 1) / 2)) / Ncal). With Ncal <= 400 the
    // dividend is Nf followed by eight bits of (Ncal - 1) / 2, and Nf < 2 Ncal
    // keeps the first remainder below Ncal. One radix-2 row gives time for
    // 3 Ncal, and four radix-4 rows follow, each comparing with Ncal, 2 Ncal and
    // 3 Ncal at once, so the array is five rows deep instead of nine. A radix-2
    // array takes a quarter fewer cells but misses the slow library by about
    // 4 ns.

    function automatic logic [8:0] divide(input logic [9:0] nf, input logic [8:0] ncal);
        logic [8:0]  quotient;
        logic [8:0]  low_bits;
        logic [8:0]  remainder;
        logic [10:0] trial;
        logic [10:0] triple;
        logic [10:0] shifted;
        logic [11:0] less_one, less_two, less_three;

        low_bits  = {nf[0], 8'(({1'b0, ncal} - 10'd1) >> 1)};
        triple    = {2'd0, ncal} + {1'b0, ncal, 1'b0};

        // radix-2 row
        remainder   = nf[9:1];
        trial       = {1'b0, remainder, low_bits[8]} - {2'd0, ncal};
        quotient[8] = ~trial[10];
        remainder   = trial[10] ? {remainder[7:0], low_bits[8]} : trial[8:0];

        // radix-4 rows
        for (int j = 3; j >= 0; j--) begin
            shifted    = {remainder, low_bits[2 * j + 1], low_bits[2 * j]};
            less_one   = {1'b0, shifted} - {3'd0, ncal};
            less_two   = {1'b0, shifted} - {2'd0, ncal, 1'b0};
            less_three = {1'b0, shifted} - {1'b0, triple};
            if (!less_three[11]) begin
                quotient[2 * j +: 2] = 2'd3;
                remainder            = less_three[8:0];
            end else if (!less_two[11]) begin
                quotient[2 * j +: 2] = 2'd2;
                remainder            = less_two[8:0];
            end else if (!less_one[11]) begin
                quotient[2 * j +: 2] = 2'd1;
                remainder            = less_one[8:0];
            end else begin
                quotient[2 * j +: 2] = 2'd0;
                remainder            = shifted[8:0];
            end
        end
        return quotient;
    endfunction

    // ------------------------------------------------------------------------------
    // Phase counts
    // ------------------------------------------------------------------------------

    logic [10:0] span;
    logic [4:0]  cycle_step;
    logic [10:0] period;
    logic        range_bad;

    assign NF = {FINE_CYCLES, FINE_PHASE} - {4'd0, FINE_CYCLES, 1'b0};

    // The counters wrap after 32 ring cycles, so Ncal is taken modulo 960.
    assign span = {1'b0, CAL_CYCLES, CAL_PHASE} - {5'd0, CAL_CYCLES, 1'b0} - {1'b0, NF};
    assign NCAL = span[10] ? span[9:0] + 10'd960 : span[9:0];

    // Ncal for the divider comes from the cycle difference modulo 32 and the
    // phase difference, which skips the modulo correction. Only a negative
    // result differs from NCAL, and that is out of range either way.
    assign cycle_step = CAL_CYCLES - FINE_CYCLES;
    assign period     = {1'b0, cycle_step, 5'd0} - {5'd0, cycle_step, 1'b0}
                      + {6'd0, CAL_PHASE} - {6'd0, FINE_PHASE};

    // Fine intervals reach 1.5 periods, so an Nf of two periods or more is
    // refused, and the quotient then fits nine bits.
    assign range_bad = period[10] | (period < 11'd40) | (period > 11'd400)
                     | ({1'b0, NF} >= {period[9:0], 1'b0});

    // ------------------------------------------------------------------------------
    // Output code
    // ------------------------------------------------------------------------------
    // W = 8 code = 256 kf - 128 - quotient. DOUT = floor((W + 4) / 8) is the top
    // of W + 4, and DFRAC, the signed remainder W - 8 DOUT, is its low three
    // bits with bit 2 turned back. W can only be negative for kf below 3, so
    // the sign is read from kf and the quotient instead of the subtraction.

    logic [8:0]  quotient;
    logic [15:0] rounded;
    logic        negative;

    assign quotient = divide(NF, period[8:0]);
    assign rounded  = {2'd0, KF, 8'd0} - 16'd124 - {7'd0, quotient};
    assign negative = (KF == 6'd0) | ((KF == 6'd1) & (quotient > 9'd128))
                    | ((KF == 6'd2) & (quotient > 9'd384));
    assign ERR      = FINE_BAD | CAL_BAD | range_bad;
    assign DOUT     = ERR ? 11'd2047 : negative ? 11'd0 : rounded[13:3];
    assign DFRAC    = (ERR | negative) ? 3'd0 : {~rounded[2], rounded[1:0]};

endmodule

// ------------------------------------------------------------------------------
// Both words at once
// ------------------------------------------------------------------------------
// The fine and calibration words side by side, as the controller decodes
// them, for the testbenches and the command-line tools.

module lacramp_code (
    input  logic [5:0]  KF,
    input  logic [24:0] FINE,
    input  logic [24:0] CAL,
    output logic [10:0] DOUT,
    output logic [2:0]  DFRAC,
    output logic        ERR,
    output logic [9:0]  NF,
    output logic [9:0]  NCAL
);

    logic [4:0] fine_cycles;
    logic [4:0] fine_phase;
    logic       fine_bad;
    logic [4:0] cal_cycles;
    logic [4:0] cal_phase;
    logic       cal_bad;

    lacramp_decode fine (
        .WORD   (FINE),
        .CYCLES (fine_cycles),
        .PHASE  (fine_phase),
        .BAD    (fine_bad)
    );

    lacramp_decode cal (
        .WORD   (CAL),
        .CYCLES (cal_cycles),
        .PHASE  (cal_phase),
        .BAD    (cal_bad)
    );

    lacramp_ratio ratio (
        .KF          (KF),
        .FINE_CYCLES (fine_cycles),
        .FINE_PHASE  (fine_phase),
        .FINE_BAD    (fine_bad),
        .CAL_CYCLES  (cal_cycles),
        .CAL_PHASE   (cal_phase),
        .CAL_BAD     (cal_bad),
        .DOUT        (DOUT),
        .DFRAC       (DFRAC),
        .ERR         (ERR),
        .NF          (NF),
        .NCAL        (NCAL)
    );

endmodule
