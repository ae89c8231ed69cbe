// ==============================================================================
// lacramp_inl.sv   INL at 0.65 V against the endpoint line
// ==============================================================================

`timescale 1ns / 1ps

module lacramp_inl (
    input  logic        SEEN_040,
    input  logic [10:0] DOUT_040,
    input  logic [2:0]  DFRAC_040,
    input  logic        ERR_040,
    input  logic        SEEN_065,
    input  logic [10:0] DOUT_065,
    input  logic [2:0]  DFRAC_065,
    input  logic        ERR_065,
    input  logic        SEEN_090,
    input  logic [10:0] DOUT_090,
    input  logic [2:0]  DFRAC_090,
    input  logic        ERR_090,
    output logic [15:0] INL_SIXTEENTHS,
    output logic        FAIL,
    output logic [4:0]  REASON
);

    localparam int MISSING  = 0;
    localparam int ERROR    = 1;
    localparam int TIMEOUT  = 2;
    localparam int UNKNOWN  = 3;
    localparam int ORDER    = 4;

    // ------------------------------------------------------------------------------
    // Codes in eighths of an LSB
    // ------------------------------------------------------------------------------

    logic [15:0] eighths_040, eighths_065, eighths_090;
    logic        unknown;
    logic        ordered;

    assign eighths_040 = {2'd0, DOUT_040, 3'd0} + {{13{DFRAC_040[2]}}, DFRAC_040};
    assign eighths_065 = {2'd0, DOUT_065, 3'd0} + {{13{DFRAC_065[2]}}, DFRAC_065};
    assign eighths_090 = {2'd0, DOUT_090, 3'd0} + {{13{DFRAC_090[2]}}, DFRAC_090};

    // This case equality is false in hardware and catches X and Z in simulation.
    assign unknown = ((^{SEEN_040, DOUT_040, DFRAC_040, ERR_040,
                         SEEN_065, DOUT_065, DFRAC_065, ERR_065,
                         SEEN_090, DOUT_090, DFRAC_090, ERR_090}) === 1'bx);

    assign ordered = $signed(eighths_090) > $signed(eighths_040);

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    always_comb begin
        REASON          = 5'd0;
        REASON[UNKNOWN] = unknown;
        if (!unknown) begin
            REASON[MISSING] = ~(SEEN_040 & SEEN_065 & SEEN_090);
            REASON[ERROR]   = (SEEN_040 & ERR_040) | (SEEN_065 & ERR_065) | (SEEN_090 & ERR_090);
            REASON[TIMEOUT] = (SEEN_040 & ~ERR_040 & (DOUT_040 == 11'd2047))
                            | (SEEN_065 & ~ERR_065 & (DOUT_065 == 11'd2047))
                            | (SEEN_090 & ~ERR_090 & (DOUT_090 == 11'd2047));
            REASON[ORDER]   = SEEN_040 & SEEN_090 & ~ordered;
        end
    end

    // ------------------------------------------------------------------------------
    // INL
    // ------------------------------------------------------------------------------
    // INL = c065 - (c040 + c090) / 2 in LSB, which is exact in sixteenths:
    // 16 INL = 2 e065 - e040 - e090 with each code e in eighths.

    assign FAIL           = |REASON;
    assign INL_SIXTEENTHS = FAIL ? 16'd0 : {eighths_065[14:0], 1'b0} - eighths_040 - eighths_090;

endmodule
