* ==============================================================================
* harness.sp   Converter with its supplies, references, clock and loads
* ==============================================================================
* The deck adds the input source, driving node vin through 500 ohm, and the
* controller: lacramp_ctrl_cosim.sp with its lacramp_ctrl_vvp model, or the
* synthesised netlist through lacramp_ctrl_gates.sp.

.include $ROOT/spice/lacramp_core.sp
.include $ROOT/spice/lacramp_tdc.sp
.include $ROOT/spice/lacramp_timing.sp
.include $ROOT/spice/lacramp.sp
.include $ROOT/benches/lib/sources.sp

XDUT vin vth ibias clk rst_n conv
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dfrac0 dfrac1 dfrac2 valid err vdd 0  lacramp
.include $ROOT/benches/lib/loads.sp

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* gmin stepping goes before source stepping, which alone stalled at some
* inputs, mostly at the cold corner (lacramp design notes, section 4.23).
.option gminsteps=1
