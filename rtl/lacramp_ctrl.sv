// ==============================================================================
// lacramp_ctrl.sv   Conversion controller of the lacramp converter
// ==============================================================================

`timescale 1ns / 1ps

module lacramp_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CONV,
    input  logic        SYNC,
    input  logic [24:0] Q,
    output logic        TRK,
    output logic        TRK_N,
    output logic        RAMP,
    output logic        CLR_N,
    output logic [10:0] DOUT,
    output logic [2:0]  DFRAC,
    output logic        VALID,
    output logic        ERR
);

    localparam logic [5:0] LAST_EDGE    = 6'd39;
    localparam logic [5:0] TRACK_EDGES  = 6'd8;
    localparam logic [5:0] CODE_EDGE    = 6'd2;
    localparam logic [5:0] TIMEOUT_EDGE = 6'd1;

    typedef enum logic [1:0] {
        NO_RESULT = 2'd0,
        CODE      = 2'd1,
        TIMEOUT   = 2'd2
    } result_t;

    logic [5:0]  coarse;
    logic [5:0]  base;
    logic [5:0]  edge_index;
    result_t     result;
    logic        ready;
    logic        set_ready;
    logic        calibrate;
    logic        tracking;
    logic        trk_next;
    logic        start;
    logic        stop_timeout;
    logic        load_code;
    logic        load_timeout;
    logic        fine_open;
    logic        cal_open;
    logic        sequence_clock;
    logic        base_clock;
    logic        fine_clock;
    logic        kf_clock;
    logic        load_clock;
    logic [5:0]  kf;

    logic [24:0] fine_word;
    logic [24:0] cal_word;
    logic [4:0]  fine_word_cycles;
    logic [4:0]  fine_word_phase;
    logic        fine_word_bad;
    logic [4:0]  cal_word_cycles;
    logic [4:0]  cal_word_phase;
    logic        cal_word_bad;
    logic [4:0]  fine_cycles;
    logic [4:0]  fine_phase;
    logic        fine_bad;

    logic [10:0] code_dout;
    logic [2:0]  code_dfrac;
    logic        code_err;

    // ------------------------------------------------------------------------------
    // Coarse count
    // ------------------------------------------------------------------------------
    // The counter runs free and each conversion keeps its value at edge 0, so a
    // single counter can serve several channels. base is kept again at kf + 1
    // and at the timeout, so that edge_index also counts the periods of
    // tracking, and no counter of its own is clocked through the track time.
    // edge_index reads n in the period before edge n, counted from the last
    // load of base.

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            coarse <= 6'd0;
        else
            coarse <= coarse + 6'd1;

    assign edge_index = coarse - base;

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------
    // tracking is high while the switch is closed. It and RAMP are both low
    // only from kf to kf + 1, and CLR_N is low exactly while tracking is high,
    // so neither needs a register of its own.

    // ready records that eight periods of tracking passed while CONV was low,
    // so a later request starts at the next edge even after the count has
    // wrapped.

    assign calibrate    = ~tracking & ~RAMP;
    assign CLR_N        = ~tracking;
    assign start        = tracking & CONV & (ready | (edge_index == TRACK_EDGES));
    assign set_ready    = tracking & ~CONV & ~ready & (edge_index == TRACK_EDGES);
    assign stop_timeout = RAMP & ~SYNC & (edge_index == LAST_EDGE);
    assign load_code    = (result == CODE) & (edge_index == CODE_EDGE);
    assign load_timeout = (result == TIMEOUT) & (edge_index == TIMEOUT_EDGE);

    // TRK and TRK_N are the two outputs of one register, which drives the
    // switch gates and nothing else, so that both gates move on one clock
    // edge. A skew of one inverter between them, TRK_N first, leaves one dummy
    // of the switch uncompensated and bends the transfer by several LSB at
    // the cold corner. The sequence reads its own copy, tracking.

    always_comb begin
        trk_next = tracking;
        // edge 0
        if (start)
            trk_next = 1'b0;
        // edge kf + 1
        if (calibrate)
            trk_next = 1'b1;
        // timeout at edge 39
        if (stop_timeout)
            trk_next = 1'b1;
    end

    // Most registers change once a conversion, and a clocked flip-flop draws
    // about 5 uW at typical even when it holds, so their clocks are gated.
    // Every gate is open during reset, so a reset held low from power-up, with
    // no falling edge, still reaches the gated registers on the first clock
    // edge. The sequence registers change at edge 0, kf, kf + 1, kf + 3 and
    // kf + 4, or at the timeout edges, and their gate opens at those edges
    // alone.

    lacramp_clock_gate sequence_gate (
        .CLK       (CLK),
        .ENABLE    (start | (RAMP & SYNC) | calibrate | stop_timeout | load_code | load_timeout
                    | VALID | set_ready | ~RST_N),
        .GATED_CLK (sequence_clock)
    );

    always_ff @(posedge sequence_clock or negedge RST_N) begin
        if (!RST_N) begin
            tracking <= 1'b1;
            RAMP     <= 1'b0;
            VALID    <= 1'b0;
            result   <= NO_RESULT;
            ready    <= 1'b0;
        end else begin
            tracking <= trk_next;
            VALID    <= load_code | load_timeout;

            // edge 0
            if (start) begin
                RAMP  <= 1'b1;
                ready <= 1'b0;
            end

            // edge kf
            if (RAMP && SYNC)
                RAMP <= 1'b0;

            // edge kf + 1
            if (calibrate)
                result <= CODE;

            // timeout at edge 39
            if (stop_timeout) begin
                RAMP   <= 1'b0;
                result <= TIMEOUT;
            end

            // edge kf + 3, or edge 40 after a timeout
            if (load_code || load_timeout)
                result <= NO_RESULT;

            // eighth period of tracking with no request
            if (set_ready)
                ready <= 1'b1;
        end
    end

    lacramp_switch_register switch_register (
        .CLK     (sequence_clock),
        .RESET_N (RST_N),
        .D       (~trk_next),
        .Q       (TRK_N),
        .Q_N     (TRK)
    );

    // base resets to -1, so that edge 0 comes eight periods after reset as
    // after kf + 1.

    lacramp_clock_gate base_gate (
        .CLK       (CLK),
        .ENABLE    (start | calibrate | stop_timeout | ~RST_N),
        .GATED_CLK (base_clock)
    );

    always_ff @(posedge base_clock or negedge RST_N)
        if (!RST_N)
            base <= 6'd63;
        else
            base <= coarse;

    // ------------------------------------------------------------------------------
    // Capture words
    // ------------------------------------------------------------------------------
    // Each word has a latch of its own, open while CLK is low: the fine latch
    // from kf - 1/2 to kf, when SYNC opens it, and the calibration latch from
    // kf + 1/2 to kf + 1. SYNC comes from the clock gate of the TDC, which
    // changes only while CLK is high, so each enable is steady while CLK is
    // low. With one latch for both, the fine word passed through the
    // calibration side of the divider, and the whole array switched once more
    // each conversion. The calibration latch holds its word until the next
    // conversion, so the divider's operands change at kf + 1/2 alone. Neither
    // latch needs a reset, because the outputs load from them only after a
    // calibration.

    assign fine_open = ~CLK & RAMP & SYNC;
    assign cal_open  = ~CLK & calibrate;

    always_latch
        if (fine_open)
            fine_word = Q;

    always_latch
        if (cal_open)
            cal_word = Q;

    lacramp_decode fine_decode (
        .WORD   (fine_word),
        .CYCLES (fine_word_cycles),
        .PHASE  (fine_word_phase),
        .BAD    (fine_word_bad)
    );

    lacramp_decode cal_decode (
        .WORD   (cal_word),
        .CYCLES (cal_word_cycles),
        .PHASE  (cal_word_phase),
        .BAD    (cal_word_bad)
    );

    // The fine word is decoded between kf and kf + 1/2 and kept on the falling
    // edge kf + 1/2, a full period after its capture.

    lacramp_clock_gate fine_gate (
        .CLK       (~CLK),
        .ENABLE    (calibrate | ~RST_N),
        .GATED_CLK (fine_clock)
    );

    always_ff @(posedge fine_clock or negedge RST_N)
        if (!RST_N) begin
            fine_cycles <= 5'd0;
            fine_phase  <= 5'd0;
            fine_bad    <= 1'b0;
        end else begin
            fine_cycles <= fine_word_cycles;
            fine_phase  <= fine_word_phase;
            fine_bad    <= fine_word_bad;
        end

    // ------------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------------
    // kf is kept at edge kf, when the edge count reads kf, so every input of the
    // code path holds still from its load to the next conversion, and the path
    // draws no power in the periods between. Multicycle paths start at kf, at
    // the latch and at the fine registers (kf + 1/2), and end at the output
    // registers at kf + 3, two and a half periods later at the least.

    lacramp_clock_gate kf_gate (
        .CLK       (CLK),
        .ENABLE    ((RAMP & SYNC) | ~RST_N),
        .GATED_CLK (kf_clock)
    );

    always_ff @(posedge kf_clock or negedge RST_N)
        if (!RST_N)
            kf <= 6'd0;
        else
            kf <= edge_index;

    lacramp_ratio ratio (
        .KF          (kf),
        .FINE_CYCLES (fine_cycles),
        .FINE_PHASE  (fine_phase),
        .FINE_BAD    (fine_bad),
        .CAL_CYCLES  (cal_word_cycles),
        .CAL_PHASE   (cal_word_phase),
        .CAL_BAD     (cal_word_bad),
        .DOUT        (code_dout),
        .DFRAC       (code_dfrac),
        .ERR         (code_err),
        .NF          (),
        .NCAL        ()
    );

    lacramp_clock_gate load_gate (
        .CLK       (CLK),
        .ENABLE    (load_code | load_timeout | ~RST_N),
        .GATED_CLK (load_clock)
    );

    always_ff @(posedge load_clock or negedge RST_N)
        if (!RST_N) begin
            DOUT  <= 11'd0;
            DFRAC <= 3'd0;
            ERR   <= 1'b0;
        end else if (load_code) begin
            DOUT  <= code_dout;
            DFRAC <= code_dfrac;
            ERR   <= code_err;
        end else begin
            DOUT  <= 11'd2047;
            DFRAC <= 3'd0;
            ERR   <= 1'b0;
        end

endmodule

// ------------------------------------------------------------------------------
// Switch register
// ------------------------------------------------------------------------------
// Synthesis places it as one sg13g2_dfrbp_1 (syn/lacramp_switch_cells.v), whose
// Q_N switches one inverter before Q, so TRK falls before TRK_N rises as the
// switch opens. Of the kit's flip-flops this gave the front end the smallest
// error at the cold corner (lacramp design notes, section 3.9).

module lacramp_switch_register (
    input  logic CLK,
    input  logic RESET_N,
    input  logic D,
    output logic Q,
    output logic Q_N
);

    always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N)
            Q <= 1'b0;
        else
            Q <= D;

    assign Q_N = ~Q;

endmodule

// ------------------------------------------------------------------------------
// Clock gate
// ------------------------------------------------------------------------------
// ENABLE is taken while CLK is low and held while it is high, so GATED_CLK
// passes whole high pulses of CLK and never a runt.

module lacramp_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GATED_CLK
);

    logic held;

    always_latch
        if (!CLK)
            held = ENABLE;

    assign GATED_CLK = CLK & held;

endmodule
