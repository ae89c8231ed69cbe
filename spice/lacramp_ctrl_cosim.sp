* ==============================================================================
* lacramp_ctrl_cosim.sp   Controller through d_cosim with its bridges
* ==============================================================================
* The deck defines the model lacramp_ctrl_vvp, because only the deck knows the
* project's path:
*   .model lacramp_ctrl_vvp d_cosim simulation="ivlng" delay=1n
*   + sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]
* The outputs follow the controller's clock edge by 1 ns. That is d_cosim's
* default, on which every figure was taken before the delay was written out.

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
+     [d_err d_valid d_dfrac2 d_dfrac1 d_dfrac0 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_clr_n_c d_ramp_c d_trk_n_c d_trk_inv]  lacramp_ctrl_vvp

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The wrapper gives TRK inverted, so that the operating point, where d_cosim
* gives 0 on every output, has TRK high as in reset. A gate inverts it back,
* and TRK_N, RAMP and CLR_N pass a buffer of the same delay, so that the four
* keep their edges together.
Atrk   d_trk_inv  d_trk    lacramp_ctrl_inv
Atrkn  d_trk_n_c  d_trk_n  lacramp_ctrl_buf
Aramp  d_ramp_c   d_ramp   lacramp_ctrl_buf
Aclrn  d_clr_n_c  d_clr_n  lacramp_ctrl_buf
Aout [d_trk d_trk_n d_ramp d_clr_n d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dout10 d_dfrac0 d_dfrac1 d_dfrac2 d_valid d_err]
+    [TRK TRK_N RAMP CLR_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DFRAC0 DFRAC1 DFRAC2 VALID ERR]  lacramp_ctrl_dac

* Thresholds and edges follow the supply of the corner.
.model lacramp_ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+                                  rise_delay=1p fall_delay=1p)
.model lacramp_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                                  input_load=1f t_rise=60p t_fall=60p)
.model lacramp_ctrl_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model lacramp_ctrl_buf d_buffer(rise_delay=1p fall_delay=1p input_load=1f)

.ends lacramp_ctrl
