* ==============================================================================
* lacramp_counter.sp   5-bit synchronous ring-cycle counter
* ==============================================================================

.subckt lacramp_counter CK RST_N Q0 Q1 Q2 Q3 Q4 VDD VSS

* ------------------------------------------------------------------------------
* Clear
* ------------------------------------------------------------------------------
Xrst_p      rst       RST_N     VDD       VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ drives five clear gates
Xrst_n      rst       RST_N     VSS       VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ drives five clear gates

* ------------------------------------------------------------------------------
* Carry chain
* ------------------------------------------------------------------------------
* Each carry has a full ring cycle to settle, so minimum gates are used.
Xcarry2_pa  carry2_n  Q0        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry2_pb  carry2_n  Q1        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry2_na  carry2_n  Q0        stack2    VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ two in series, off the timed path
Xcarry2_nb  stack2    Q1        VSS       VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ two in series, off the timed path
Xcarry2_p   carry2    carry2_n  VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry2_n   carry2    carry2_n  VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, off the timed path

Xcarry3_pa  carry3_n  carry2    VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry3_pb  carry3_n  Q2        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry3_na  carry3_n  carry2    stack3    VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ two in series, off the timed path
Xcarry3_nb  stack3    Q2        VSS       VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ two in series, off the timed path
Xcarry3_p   carry3    carry3_n  VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry3_n   carry3    carry3_n  VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, off the timed path

Xcarry4_pa  carry4_n  carry3    VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry4_pb  carry4_n  Q3        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry4_na  carry4_n  carry3    stack4    VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ two in series, off the timed path
Xcarry4_nb  stack4    Q3        VSS       VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ two in series, off the timed path
Xcarry4_p   carry4    carry4_n  VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, off the timed path
Xcarry4_n   carry4    carry4_n  VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, off the timed path

* ------------------------------------------------------------------------------
* Next state
* ------------------------------------------------------------------------------
* Bit 0 feeds back its own output node. Bits 1 to 4 pass the inverted output
* when every lower bit is 1, and the output itself otherwise.
Xtoggle_n1  next1     Q0        qb1       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xtoggle_p1  next1     qb0       qb1       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair
Xhold_n1    next1     qb0       Q1        VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xhold_p1    next1     Q0        Q1        VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair

Xtoggle_n2  next2     carry2    qb2       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xtoggle_p2  next2     carry2_n  qb2       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair
Xhold_n2    next2     carry2_n  Q2        VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xhold_p2    next2     carry2    Q2        VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair

Xtoggle_n3  next3     carry3    qb3       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xtoggle_p3  next3     carry3_n  qb3       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair
Xhold_n3    next3     carry3_n  Q3        VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xhold_p3    next3     carry3    Q3        VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair

Xtoggle_n4  next4     carry4    qb4       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xtoggle_p4  next4     carry4_n  qb4       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair
Xhold_n4    next4     carry4_n  Q4        VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ minimum, drives one gate pair
Xhold_p4    next4     carry4    Q4        VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ minimum, drives one gate pair

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------
* True single-phase flip-flops, rising edge. They are dynamic, which is safe
* because the ring clocks them at least once a ring cycle while KEY is high and
* RST_N holds them otherwise. While RST_N is low the inverted output is held
* high, and the evaluate node is pulled low through the clocked foot whenever
* CK is high, so either idle level of CK leaves the output stage agreeing with
* the clear and no clear device fights a clocked one.

* bit 0
Xin_p0      stack_in0 qb0       VDD       VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ series pair sets the input rise
Xin_ck0     x0        CK        stack_in0 VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ series pair sets the input rise
Xin_n0      x0        qb0       VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ small, input settles a ring cycle early
Xpre0       y0        CK        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ precharge has half a ring cycle
Xeval0      y0        x0        foot0     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ fast evaluate, sets clock to output
Xfoot0      foot0     CK        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ fast evaluate, sets clock to output
Xclear_y0   y0        rst       foot0     VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ clear, not timed
Xup0        qb0       y0        VDD       VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ output stage, sets clock to output
Xdown_ck0   qb0       CK        tail0     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ output stage, sets clock to output
Xdown0      tail0     y0        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ output stage, sets clock to output
Xclear_q0   qb0       RST_N     VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ clear, not timed
Xout_p0     Q0        qb0       VDD       VDD  sg13_lv_pmos  w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ drives capture bit, carry and wire
Xout_n0     Q0        qb0       VSS       VSS  sg13_lv_nmos  w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  $ drives capture bit, carry and wire

* bit 1
Xin_p1      stack_in1 next1     VDD       VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_ck1     x1        CK        stack_in1 VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_n1      x1        next1     VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ as bit 0
Xpre1       y1        CK        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xeval1      y1        x1        foot1     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xfoot1      foot1     CK        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_y1   y1        rst       foot1     VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xup1        qb1       y1        VDD       VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown_ck1   qb1       CK        tail1     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown1      tail1     y1        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_q1   qb1       RST_N     VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xout_p1     Q1        qb1       VDD       VDD  sg13_lv_pmos  w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ as bit 0
Xout_n1     Q1        qb1       VSS       VSS  sg13_lv_nmos  w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  $ as bit 0

* bit 2
Xin_p2      stack_in2 next2     VDD       VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_ck2     x2        CK        stack_in2 VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_n2      x2        next2     VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ as bit 0
Xpre2       y2        CK        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xeval2      y2        x2        foot2     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xfoot2      foot2     CK        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_y2   y2        rst       foot2     VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xup2        qb2       y2        VDD       VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown_ck2   qb2       CK        tail2     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown2      tail2     y2        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_q2   qb2       RST_N     VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xout_p2     Q2        qb2       VDD       VDD  sg13_lv_pmos  w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ as bit 0
Xout_n2     Q2        qb2       VSS       VSS  sg13_lv_nmos  w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  $ as bit 0

* bit 3
Xin_p3      stack_in3 next3     VDD       VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_ck3     x3        CK        stack_in3 VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_n3      x3        next3     VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ as bit 0
Xpre3       y3        CK        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xeval3      y3        x3        foot3     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xfoot3      foot3     CK        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_y3   y3        rst       foot3     VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xup3        qb3       y3        VDD       VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown_ck3   qb3       CK        tail3     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown3      tail3     y3        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_q3   qb3       RST_N     VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xout_p3     Q3        qb3       VDD       VDD  sg13_lv_pmos  w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ as bit 0
Xout_n3     Q3        qb3       VSS       VSS  sg13_lv_nmos  w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  $ as bit 0

* bit 4
Xin_p4      stack_in4 next4     VDD       VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_ck4     x4        CK        stack_in4 VDD  sg13_lv_pmos  w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  $ as bit 0
Xin_n4      x4        next4     VSS       VSS  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u  $ as bit 0
Xpre4       y4        CK        VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xeval4      y4        x4        foot4     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xfoot4      foot4     CK        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_y4   y4        rst       foot4     VSS  sg13_lv_nmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xup4        qb4       y4        VDD       VDD  sg13_lv_pmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown_ck4   qb4       CK        tail4     VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xdown4      tail4     y4        VSS       VSS  sg13_lv_nmos  w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ as bit 0
Xclear_q4   qb4       RST_N     VDD       VDD  sg13_lv_pmos  w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ as bit 0
Xout_p4     Q4        qb4       VDD       VDD  sg13_lv_pmos  w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  $ as bit 0
Xout_n4     Q4        qb4       VSS       VSS  sg13_lv_nmos  w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  $ as bit 0

.ends lacramp_counter
