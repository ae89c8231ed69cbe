// ==============================================================================
// lacramp_switch_cells.v   Switch register onto a kit flip-flop
// ==============================================================================

// Techmap rule for the controller's switch register, which the script reads
// as a black box. Q and Q_N are the flip-flop's own outputs, so neither gate
// waits for an inverter that synthesis would add.

module lacramp_switch_register (input CLK, input RESET_N, input D, output Q, output Q_N);
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (
        .CLK     (CLK),
        .D       (D),
        .RESET_B (RESET_N),
        .Q       (Q),
        .Q_N     (Q_N)
    );
endmodule
