* ==============================================================================
* lacramp_tdcctl.sp   KEY latch, synchroniser and capture clock gate
* ==============================================================================

.subckt lacramp_tdcctl CLK TRIP RAMP CLR_N KEY CK SYNC PD VDD VSS

* ------------------------------------------------------------------------------
* KEY latch
* ------------------------------------------------------------------------------
* Set by TRIP and RAMP together, held through its own feedback, and cleared
* while CLR_N is low whatever TRIP and RAMP do.
Xkey_set   KEY_SET_N  TRIP       RAMP   KEY    VDD VSS  sg13g2_a21oi_1   $ set term and hold path, light loads
Xkey       KEY        KEY_SET_N  CLR_N         VDD VSS  sg13g2_nor2b_2   $ 2x drive for ring stage 0, sync and clear buffer

* The comparator is switched off through PD once KEY is set. The latch holds
* KEY through its own feedback, so TRIP may fall again.
Xpd        PD         KEY                      VDD VSS  sg13g2_buf_2     $ comparator tail switch gate and its wire

* ------------------------------------------------------------------------------
* Synchroniser
* ------------------------------------------------------------------------------
* Stage 1 decides on the rising edge. The gate latch passes it while CLK is
* high and holds it while CLK is low, so GATE enables the falling capture
* edge. A late decision by stage 1 has half a period to resolve before the
* latch closes. SYNC is GATE taken on that same falling edge, so it is stable
* for half a period on either side of the rising edge at which the
* controller samples it, whatever the controller's clock insertion delay.
Xsync1     SYNC1      CLK        KEY    CLR_N  VDD VSS  sg13g2_dfrbpq_1  $ unit drive, one latch input
Xgate      GATE       SYNC1      CLK    CLR_N  VDD VSS  sg13g2_dlhrq_1   $ unit drive, clock gate and SYNC stage
Xsync2     SYNC       CLK_N      GATE   CLR_N  VDD VSS  sg13g2_dfrbpq_1  $ unit drive, SYNC port and its wire

* ------------------------------------------------------------------------------
* Capture clock
* ------------------------------------------------------------------------------
* CK follows CLK low while GATE is high, so it rises on the falling CLK edge.
* GATE changes only while CLK is high, when CK is already held low.
Xclk_n     CLK_N      CLK                      VDD VSS  sg13g2_inv_1     $ one gate and one clock input
Xck_n      CK_N       CLK_N      GATE          VDD VSS  sg13g2_nand2_2   $ drives the 8x clock inverter
Xck        CK         CK_N                     VDD VSS  sg13g2_inv_8     $ 25 capture bits and their wire, edge near 40 ps

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_sync1   SYNC1      VSS  2f    $ wire estimate, stage 1 to latch, about 10 um
Cw_gate    GATE       VSS  2f    $ wire estimate, latch to clock gate and SYNC stage, about 10 um
Cw_ck_n    CK_N       VSS  2f    $ wire estimate, about 10 um

.ends lacramp_tdcctl
