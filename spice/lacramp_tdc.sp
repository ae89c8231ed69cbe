* ==============================================================================
* lacramp_tdc.sp   Gated-ring TDC with counters and capture
* ==============================================================================

.subckt lacramp_tdc CLK TRIP RAMP CLR_N SYNC PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 VDD VSS

* ------------------------------------------------------------------------------
* Control and ring
* ------------------------------------------------------------------------------
Xctl   CLK TRIP RAMP CLR_N KEY CK SYNC PD VDD VSS  lacramp_tdcctl
Xring  KEY P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 VDD VSS  lacramp_ring

* ------------------------------------------------------------------------------
* Counter clocks
* ------------------------------------------------------------------------------
* Counter A ticks two inversions after P14 rises (n = 30). Counter B is taken
* from P13, which rises one phase before P14 falls (n = 14), so it also ticks
* two inversions later and lands at n = 15 to 17. A single P14 tap would need
* a third inversion for B and leave it settling too close to the capture.
* Each tap is one small inverter, about one capture bit of extra load.
Xtap_a_p   P14_N  P14  VDD  VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ one capture bit of load on P14
Xtap_a_n   P14_N  P14  VSS  VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ one capture bit of load on P14
Xtap_b_p   P13_N  P13  VDD  VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ one capture bit of load on P13
Xtap_b_n   P13_N  P13  VSS  VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ one capture bit of load on P13
Xck_a      CK_A   P14_N       VDD VSS  sg13g2_inv_2   $ five flip-flop clocks and wire
Xck_b      CK_B   P13_N       VDD VSS  sg13g2_inv_2   $ five flip-flop clocks and wire

* ------------------------------------------------------------------------------
* Counters
* ------------------------------------------------------------------------------
* Both counters are held at 0 whenever KEY is low. KEY is low whenever CLR_N
* is, and the dynamic flip-flops then never sit unclocked outside their clear.
Xclear   CLEAR_N  KEY       VDD VSS  sg13g2_buf_2   $ ten clear inputs and their wire
Xcount_a CK_A CLEAR_N A0 A1 A2 A3 A4 VDD VSS  lacramp_counter
Xcount_b CK_B CLEAR_N B0 B1 B2 B3 B4 VDD VSS  lacramp_counter

* ------------------------------------------------------------------------------
* Capture
* ------------------------------------------------------------------------------
Xcapture CK
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14
+ A0 A1 A2 A3 A4 B0 B1 B2 B3 B4
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 VDD VSS  lacramp_capture

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_key     KEY      VSS  8f    $ wire estimate, ring, sync and clear buffer, about 40 um
Cw_ck      CK       VSS  25f   $ wire estimate, along the capture array, about 120 um
Cw_p14_n   P14_N    VSS  1f    $ wire estimate, about 5 um
Cw_p13_n   P13_N    VSS  1f    $ wire estimate, about 5 um
Cw_ck_a    CK_A     VSS  5f    $ wire estimate, along counter A, about 25 um
Cw_ck_b    CK_B     VSS  5f    $ wire estimate, along counter B, about 25 um
Cw_clear   CLEAR_N  VSS  8f    $ wire estimate, both counters, about 40 um
Cw_a0      A0       VSS  3f    $ wire estimate, counter to capture, about 15 um
Cw_a1      A1       VSS  3f    $ wire estimate, about 15 um
Cw_a2      A2       VSS  3f    $ wire estimate, about 15 um
Cw_a3      A3       VSS  3f    $ wire estimate, about 15 um
Cw_a4      A4       VSS  3f    $ wire estimate, about 15 um
Cw_b0      B0       VSS  3f    $ wire estimate, about 15 um
Cw_b1      B1       VSS  3f    $ wire estimate, about 15 um
Cw_b2      B2       VSS  3f    $ wire estimate, about 15 um
Cw_b3      B3       VSS  3f    $ wire estimate, about 15 um
Cw_b4      B4       VSS  3f    $ wire estimate, about 15 um

.ends lacramp_tdc
