// ==============================================================================
// lacramp_ctrl_drive.sv   Co-simulation wrapper with the switch's next state
// ==============================================================================

`timescale 1ns / 1ps

// As lacramp_ctrl_cosim, with the next values of TRK and TRK_N added on top
// of the output vector. The hardened bench feeds them to the synthesised
// netlist's own switch registers, which it simulates in transistors.

module lacramp_ctrl_drive (
    input  logic [28:0] din,
    output logic [21:0] dout
);

    lacramp_ctrl_cosim cosim (
        .din  (din),
        .dout (dout[19:0])
    );

    assign dout[20] = cosim.ctrl.trk_next;
    assign dout[21] = ~cosim.ctrl.trk_next;

endmodule
