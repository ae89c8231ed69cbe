* ==============================================================================
* lacramp_switch.sp   Transmission-gate sampling switch
* ==============================================================================

.subckt lacramp_switch VIN HOLD TRK TRK_N VDD VSS

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
* Sized for the cold corner, where neither device has much overdrive near
* 0.55 V. HOLD is on the shared inner strips to keep its junction small.

XSN    HOLD   TRK    VIN    VSS    sg13_lv_nmos w=40u  l=0.13u ng=10 ad=7.6p  as=8.8p  pd=43.8u  ps=52.4u   $ settles 0.1 LSB in 46 ns at cold near 0.55 V with XSP
XSP    HOLD   TRK_N  VIN    VDD    sg13_lv_pmos w=56u  l=0.13u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u $ 1.4 x XSN for the upper half of the range

* ------------------------------------------------------------------------------
* Half-size dummies
* ------------------------------------------------------------------------------

XDN    HOLD   TRK_N  HOLD   VSS    sg13_lv_nmos w=20u  l=0.13u ng=5  ad=4.4p  as=4.4p  pd=26.2u  ps=26.2u   $ takes back the hold-side half of the XSN channel charge
XDP    HOLD   TRK    HOLD   VDD    sg13_lv_pmos w=28u  l=0.13u ng=7  ad=5.92p as=5.92p pd=34.96u ps=34.96u  $ takes back the hold-side half of the XSP channel charge

.ends lacramp_switch
