* ==============================================================================
* lacramp_ring.sp   Gated 15-stage NAND2 ring oscillator
* ==============================================================================

.subckt lacramp_ring KEY P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 VDD VSS

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
* Every stage is the same double-drive NAND2 with the ring on input A, so all
* 15 phases see one cell delay. Stage 0 takes KEY on B and holds P0 high while
* KEY is low, which leaves the even nodes high and the odd nodes low.
X0    P0   P14  KEY  VDD VSS  sg13g2_nand2_2   $ 2x drive keeps a phase under 80 ps at slow
X1    P1   P0   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X2    P2   P1   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X3    P3   P2   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X4    P4   P3   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X5    P5   P4   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X6    P6   P5   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X7    P7   P6   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X8    P8   P7   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X9    P9   P8   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X10   P10  P9   VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X11   P11  P10  VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X12   P12  P11  VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X13   P13  P12  VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases
X14   P14  P13  VDD  VDD VSS  sg13g2_nand2_2   $ same cell as stage 0 for equal phases

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_p0    P0   VSS  3f   $ wire estimate, next stage and capture bit, about 15 um
Cw_p1    P1   VSS  3f   $ wire estimate, about 15 um
Cw_p2    P2   VSS  3f   $ wire estimate, about 15 um
Cw_p3    P3   VSS  3f   $ wire estimate, about 15 um
Cw_p4    P4   VSS  3f   $ wire estimate, about 15 um
Cw_p5    P5   VSS  3f   $ wire estimate, about 15 um
Cw_p6    P6   VSS  3f   $ wire estimate, about 15 um
Cw_p7    P7   VSS  3f   $ wire estimate, about 15 um
Cw_p8    P8   VSS  3f   $ wire estimate, about 15 um
Cw_p9    P9   VSS  3f   $ wire estimate, about 15 um
Cw_p10   P10  VSS  3f   $ wire estimate, about 15 um
Cw_p11   P11  VSS  3f   $ wire estimate, about 15 um
Cw_p12   P12  VSS  3f   $ wire estimate, about 15 um
Cw_p13   P13  VSS  3f   $ wire estimate, about 15 um
Cw_p14   P14  VSS  4f   $ wire estimate, folds back to stage 0, about 20 um

.ends lacramp_ring
