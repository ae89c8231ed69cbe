// ==============================================================================
// lacramp_ctrl_cosim.sv   Controller wrapper for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The Verilator bridge reorders ports, so the controller is seen through one
// input and one output vector. d_cosim lists both most significant bit first.
//
// d_cosim holds every output at 0 until the controller has run, which is
// also what the operating point sees. TRK leaves inverted, and a gate in
// lacramp_ctrl_cosim.sp inverts it back, so that the operating point finds
// TRK high as in reset.

module lacramp_ctrl_cosim (
    input  logic [28:0] din,
    output logic [19:0] dout
);

    logic trk;

    assign dout[0] = ~trk;

    lacramp_ctrl ctrl (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .CONV  (din[2]),
        .SYNC  (din[3]),
        .Q     (din[28:4]),
        .TRK   (trk),
        .TRK_N (dout[1]),
        .RAMP  (dout[2]),
        .CLR_N (dout[3]),
        .DOUT  (dout[14:4]),
        .DFRAC (dout[17:15]),
        .VALID (dout[18]),
        .ERR   (dout[19])
    );

endmodule
