* ==============================================================================
* lacramp_core.sp   Sampling front end, ramp and comparator
* ==============================================================================

.subckt lacramp_core VIN VTH IBIAS TRK TRK_N RAMP RAMP_N TRIP PD VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias  IBIAS VBN VBNC VBP VDD VSS              lacramp_bias

* ------------------------------------------------------------------------------
* Track and hold
* ------------------------------------------------------------------------------
Xswitch VIN HOLD TRK TRK_N VDD VSS             lacramp_switch
Xhold   HOLD VSS                               lacramp_holdcap

* ------------------------------------------------------------------------------
* Ramp and threshold
* ------------------------------------------------------------------------------
Xsink  HOLD RAMP RAMP_N VBN VBNC VDD VSS       lacramp_sink
Xcomp  VTH HOLD TRIP VBP PD RAMP_N VDD VSS     lacramp_comp

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------
Cw_vbn   VBN   VSS  15f     $ bias to sink, about 100 um of Metal2
Cw_vbnc  VBNC  VSS  15f     $ bias to sink cascodes, about 100 um
Cw_vbp   VBP   VSS  15f     $ bias to comparator, about 100 um
Cw_vth   VTH   VSS  20f     $ threshold pin to comparator, about 150 um
Cw_trip  TRIP  VSS  10f     $ comparator to KEY latch, about 60 um
Cw_pd    PD    VSS  10f     $ KEY latch to comparator, about 60 um
Cw_hold  HOLD  VSS  25f     $ switch to array to sink and comparator

.ends lacramp_core
