* ==============================================================================
* lacramp_clock.sp   Clock input buffers to TDC and logic
* ==============================================================================

.subckt lacramp_clock CLK CLKI CLKL VDD VSS

Xclk_buf   CLKI   CLK    VDD VSS  sg13g2_buf_4   $ drives TDC control and the logic input
Xin_clk    CLKL   CLKI   VDD VSS  sg13g2_buf_8   $ clock of some 50 flip-flops in the synthesised controller
Cw_clk     CLKI   VSS    20f                     $ wire estimate, about 150 um

.ends lacramp_clock
