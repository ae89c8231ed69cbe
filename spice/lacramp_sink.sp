* ==============================================================================
* lacramp_sink.sp   Cascoded ramp current sink
* ==============================================================================

.subckt lacramp_sink HOLD RAMP RAMP_N VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Main device and fixed cascode
* ------------------------------------------------------------------------------
* A single cascode holds the current only to about 0.3 % over 0.40 to 0.90 V,
* because the kit's halo devices keep a large drain conductance even at long L.
* XMC is a second, fixed cascode below the steering pair for that reason.

XM1    x1     VBN    VSS    VSS    sg13_lv_nmos w=32u  l=10u  ng=4  ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ L of 10 um and 320 um2 for slope match
XMC    x2     vbncf  x1     VSS    sg13_lv_nmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ about 0.13 V more VGS than XMH, so it stays saturated

* ------------------------------------------------------------------------------
* Cascode gate filter
* ------------------------------------------------------------------------------
* The steering gates draw their charge from VBNC at every RAMP edge, and VBNC
* recovers over tens of ns. XMC takes its gate through a 1 us filter so that
* x1, and with it the ramp current, does not follow that recovery.

XRC    VBNC   vbncf  VSS                 rhigh        w=0.5u l=184u                                         $ about 600 kohm, gate leakage drop near 1 mV
XCC    VSS    vbncf  VSS    VSS    sg13_lv_nmos w=20u  l=8u   ng=4  ad=3.8p  as=5.3p  pd=21.52u ps=32.12u  $ MOS capacitor, about 1.9 pF

* ------------------------------------------------------------------------------
* Steering pair
* ------------------------------------------------------------------------------

XMH    HOLD   gh     x2     VSS    sg13_lv_nmos w=16u  l=0.5u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ weak inversion, small VDSAT for HOLD down to 0.40 V
XMD    VDD    gd     x2     VSS    sg13_lv_nmos w=16u  l=0.5u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ same as XMH, so x2 does not move when steered

* ------------------------------------------------------------------------------
* Steering gate drive
* ------------------------------------------------------------------------------
* Each steering gate is switched between VBNC and VSS. The main device gate never
* moves, and x2 holds its level across the change.

XTHN   gh     RAMP   VBNC   VSS    sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u   $ small switch, gate node is only capacitive
XTHP   gh     RAMP_N VBNC   VDD    sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ passes VBNC near 0.6 V at the cold corner
XPH    gh     RAMP_N VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u   $ pull-down, turns XMH fully off
XTDN   gd     RAMP_N VBNC   VSS    sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u   $ mirror of XTHN
XTDP   gd     RAMP   VBNC   VDD    sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ mirror of XTHP
XPD    gd     RAMP   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u   $ mirror of XPH

.ends lacramp_sink
