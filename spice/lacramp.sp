* ==============================================================================
* lacramp.sp   Converter top: analog core and timing back end
* ==============================================================================

.subckt lacramp VIN VTH IBIAS CLK RST_N CONV
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS

Xcore    VIN VTH IBIAS TRK TRK_N RAMP RAMP_N TRIP PD VDD VSS  lacramp_core
Xtiming  CLK RST_N CONV TRIP PD TRK TRK_N RAMP RAMP_N
+        DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+        DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS  lacramp_timing

.ends lacramp
