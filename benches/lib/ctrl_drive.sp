* ==============================================================================
* ctrl_drive.sp   Co-simulated controller with hardened switch registers
* ==============================================================================
* The deck defines the model lacramp_ctrl_drive_vvp on
* build/lacramp_ctrl_drive.vvp, and includes build/lacramp_switch_drive.sp,
* which make syn cuts from the synthesised netlist. Every output but TRK and
* TRK_N comes from the co-simulated RTL as in lacramp_ctrl_cosim.sp. TRK and
* TRK_N come from the netlist's own registers and the cells after them, in
* transistors, clocked from CLK. Their clock in the netlist is gated, but the
* gate is open at every edge where the next value differs from the held one,
* so the ungated clock gives the same edges.

.subckt lacramp_ctrl CLK RST_N CONV SYNC
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24
+ TRK TRK_N RAMP CLR_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Ain  [CLK RST_N CONV SYNC Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24]
+    [d_clk d_rst_n d_conv d_sync d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21 d_q22 d_q23 d_q24]  lacramp_ctrl_adc

* ------------------------------------------------------------------------------
* Controller, both vectors most significant bit first
* ------------------------------------------------------------------------------
Actrl [d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_sync d_conv d_rst_n d_clk]
+     [d_trk_n_next d_trk_next d_err d_valid d_dfrac2 d_dfrac1 d_dfrac0 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_clr_n_c d_ramp_c d_trk_n_c d_trk_inv]  lacramp_ctrl_drive_vvp

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Aramp  d_ramp_c   d_ramp   lacramp_ctrl_buf
Aclrn  d_clr_n_c  d_clr_n  lacramp_ctrl_buf
Aout [d_ramp d_clr_n d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dout10 d_dfrac0 d_dfrac1 d_dfrac2 d_valid d_err d_trk_next d_trk_n_next]
+    [RAMP CLR_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DFRAC0 DFRAC1 DFRAC2 VALID ERR TRK_NEXTB TRK_N_NEXTB]  lacramp_ctrl_dac

* ------------------------------------------------------------------------------
* Switch registers of the synthesised netlist
* ------------------------------------------------------------------------------
Xnext   TRK_NEXT   TRK_NEXTB   VDD VSS  sg13g2_buf_1
Xnextn  TRK_N_NEXT TRK_N_NEXTB VDD VSS  sg13g2_buf_1
Xdrive  CLK RST_N TRK_NEXT TRK_N_NEXT TRK TRK_N VDD VSS  lacramp_switch_drive

.model lacramp_ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+                                  rise_delay=1p fall_delay=1p)
.model lacramp_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                                  input_load=1f t_rise=60p t_fall=60p)
.model lacramp_ctrl_buf d_buffer(rise_delay=1p fall_delay=1p input_load=1f)

.ends lacramp_ctrl
