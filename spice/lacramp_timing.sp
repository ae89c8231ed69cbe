* ==============================================================================
* lacramp_timing.sp   TDC, controller and the cells at the logic boundary
* ==============================================================================
* The controller comes from the deck: lacramp_ctrl_cosim.sp for d_cosim, or
* lacramp_ctrl_gates.sp for the synthesised netlist in kit-cell transistors.

.subckt lacramp_timing CLK RST_N CONV TRIP PD TRK TRK_N RAMP RAMP_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
Xclock     CLK    CLKI   CLKL   VDD VSS  lacramp_clock

* ------------------------------------------------------------------------------
* TDC
* ------------------------------------------------------------------------------
Xtdc   CLKI TRIP RAMP CLR_N SYNC PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 VDD VSS  lacramp_tdc

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
Xin_rst    RSTL   RST_N  VDD VSS  sg13g2_buf_1
Xin_conv   CONVL  CONV   VDD VSS  sg13g2_buf_1
Xin_sync   SYNCL  SYNC   VDD VSS  sg13g2_buf_1
Xin_q0   QL0    Q0     VDD VSS  sg13g2_buf_1
Xin_q1   QL1    Q1     VDD VSS  sg13g2_buf_1
Xin_q2   QL2    Q2     VDD VSS  sg13g2_buf_1
Xin_q3   QL3    Q3     VDD VSS  sg13g2_buf_1
Xin_q4   QL4    Q4     VDD VSS  sg13g2_buf_1
Xin_q5   QL5    Q5     VDD VSS  sg13g2_buf_1
Xin_q6   QL6    Q6     VDD VSS  sg13g2_buf_1
Xin_q7   QL7    Q7     VDD VSS  sg13g2_buf_1
Xin_q8   QL8    Q8     VDD VSS  sg13g2_buf_1
Xin_q9   QL9    Q9     VDD VSS  sg13g2_buf_1
Xin_q10  QL10   Q10    VDD VSS  sg13g2_buf_1
Xin_q11  QL11   Q11    VDD VSS  sg13g2_buf_1
Xin_q12  QL12   Q12    VDD VSS  sg13g2_buf_1
Xin_q13  QL13   Q13    VDD VSS  sg13g2_buf_1
Xin_q14  QL14   Q14    VDD VSS  sg13g2_buf_1
Xin_q15  QL15   Q15    VDD VSS  sg13g2_buf_1
Xin_q16  QL16   Q16    VDD VSS  sg13g2_buf_1
Xin_q17  QL17   Q17    VDD VSS  sg13g2_buf_1
Xin_q18  QL18   Q18    VDD VSS  sg13g2_buf_1
Xin_q19  QL19   Q19    VDD VSS  sg13g2_buf_1
Xin_q20  QL20   Q20    VDD VSS  sg13g2_buf_1
Xin_q21  QL21   Q21    VDD VSS  sg13g2_buf_1
Xin_q22  QL22   Q22    VDD VSS  sg13g2_buf_1
Xin_q23  QL23   Q23    VDD VSS  sg13g2_buf_1
Xin_q24  QL24   Q24    VDD VSS  sg13g2_buf_1

Cw_sync    SYNC   VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q0      Q0     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q1      Q1     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q2      Q2     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q3      Q3     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q4      Q4     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q5      Q5     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q6      Q6     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q7      Q7     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q8      Q8     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q9      Q9     VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q10     Q10    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q11     Q11    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q12     Q12    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q13     Q13    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q14     Q14    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q15     Q15    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q16     Q16    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q17     Q17    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q18     Q18    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q19     Q19    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q20     Q20    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q21     Q21    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q22     Q22    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q23     Q23    VSS    10f                     $ wire estimate, TDC to logic, about 50 um
Cw_q24     Q24    VSS    10f                     $ wire estimate, TDC to logic, about 50 um

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
Xctrl  CLKL RSTL CONVL SYNCL
+ QL0 QL1 QL2 QL3 QL4 QL5 QL6 QL7 QL8 QL9 QL10 QL11 QL12 QL13 QL14 QL15 QL16 QL17 QL18 QL19 QL20 QL21 QL22 QL23 QL24
+ TRKL TRK_NL RAMPL CLR_NL
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS  lacramp_ctrl

* ------------------------------------------------------------------------------
* Logic outputs to the analog blocks
* ------------------------------------------------------------------------------
* RAMP reaches the sink and the KEY latch through a delay cell, so the switch
* is open before current is drawn from HOLD.
Xout_trk   TRK    TRKL   VDD VSS  sg13g2_buf_4   $ about 0.2 pF of switch gate and wire
Xout_trkn  TRK_N  TRK_NL VDD VSS  sg13g2_buf_4   $ same cell as TRK; both are outputs of one register
Xout_ramp  RAMPB  RAMPL  VDD VSS  sg13g2_dlygate4sd3_1
Xout_rampn RAMP_N RAMPB  VDD VSS  sg13g2_inv_2
Xout_rampp RAMP   RAMP_N VDD VSS  sg13g2_inv_2
Xout_clr   CLR_N  CLR_NL VDD VSS  sg13g2_buf_2   $ clears sync, gate latch and both counters
Cw_ramp    RAMP   VSS    20f                     $ wire estimate to sink and TDC
Cw_trk     TRK    VSS    10f                     $ wire estimate to switch
Cw_trkn    TRK_N  VSS    10f                     $ wire estimate to switch
Cw_clr     CLR_N  VSS    20f                     $ wire estimate across the TDC

.ends lacramp_timing
