// ==============================================================================
// lacramp_ctrl_cosim.sv   Controller wrapper for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The Verilator bridge reorders ports, so the controller is seen through one
// input and one output vector. d_cosim lists both most significant bit first.

module lacramp_ctrl_cosim (
    input  logic [28:0] din,
    output logic [18:0] dout
);

    lacramp_ctrl ctrl (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .CONV  (din[2]),
        .SYNC  (din[3]),
        .Q     (din[28:4]),
        .TRK   (dout[0]),
        .RAMP  (dout[1]),
        .CLR_N (dout[2]),
        .DOUT  (dout[13:3]),
        .DFRAC (dout[16:14]),
        .VALID (dout[17]),
        .ERR   (dout[18])
    );

endmodule
