* ==============================================================================
* front.sp   Comparator and its bias on a driven hold node
* ==============================================================================
* The edge benches drive HOLD from a timed ramp in place of the switch and
* the sink. Bias, hold capacitor, comparator and wire estimates are those of
* lacramp_core.

.subckt edge_front HOLD VTH IBIAS TRIP PD RAMP_N VDD VSS

Xbias  IBIAS VBN VBNC VBP VDD VSS              lacramp_bias
Xhold  HOLD VSS                                lacramp_holdcap
Xcomp  VTH HOLD TRIP VBP PD RAMP_N VDD VSS     lacramp_comp

Cw_vbn   VBN   VSS  15f     $ bias to sink, about 100 um of Metal2
Cw_vbnc  VBNC  VSS  15f     $ bias to sink cascodes, about 100 um
Cw_vbp   VBP   VSS  15f     $ bias to comparator, about 100 um
Cw_vth   VTH   VSS  20f     $ threshold pin to comparator, about 150 um
Cw_trip  TRIP  VSS  10f     $ comparator to KEY latch, about 60 um
Cw_pd    PD    VSS  10f     $ KEY latch to comparator, about 60 um
Cw_hold  HOLD  VSS  25f     $ switch to array to sink and comparator

.ends edge_front
