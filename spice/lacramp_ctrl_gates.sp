* ==============================================================================
* lacramp_ctrl_gates.sp   Controller as its synthesised kit-cell netlist
* ==============================================================================
* lacramp_ctrl_syn comes from make syn (build/lacramp_ctrl_syn.sp), with the
* same port order as this wrapper. The netlist takes its supply from the global
* node vdd_logic, so the power bench can measure it apart. The operating
* point of some 11,000 transistors does not converge, so that bench starts
* from every node at 0 V with reset held.

.subckt lacramp_ctrl CLK RST_N CONV SYNC
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24
+ TRK TRK_N RAMP CLR_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS
Xsyn CLK RST_N CONV SYNC
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24
+ TRK TRK_N RAMP CLR_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR vdd_logic VSS  lacramp_ctrl_syn
.ends lacramp_ctrl
