* ==============================================================================
* lacramp_comp.sp   Two-stage continuous-time ramp comparator
* ==============================================================================

.subckt lacramp_comp INP INN OUT VBP PD RAMP_N VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* The pair sits in its own n-well tied to the tail, so no body effect adds to
* its VSG. With both inputs at 0.35 V at the cold corner the tail keeps about
* 0.19 V of headroom.
*
* The load fingers share their drains with the dummies at the row ends, so
* the dummies hang on na with gate and source on VSS. The pair's dummies have
* every terminal on the tail and are left out, because LVS drops them.
*
* PD is KEY from the TDC, so the tail is switched off from the trip until
* KEY clears at kf + 1. The comparator then wakes at the start of tracking
* and has eight periods to settle before the next ramp.

XMT    ts     VBP    VDD    VDD    sg13_lv_pmos w=56u  l=1u   ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u $ 7 x bias unit, about 48 uA, L = 1u keeps it saturated at 0.19 V
XMS    tail   PD     ts     ts     sg13_lv_pmos w=24u  l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  $ tail switch, about 10 mV at the cold corner
XMA    na     INP    tail   tail   sg13_lv_pmos w=16u  l=0.3u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ wide for low VSG, 4.8 um2 for about 1.4 mV offset
XMB    n1     INN    tail   tail   sg13_lv_pmos w=16u  l=0.3u ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ matched to XMA, gate on HOLD
XMC    na     na     VSS    VSS    sg13_lv_nmos w=2u   l=1u   ng=2  ad=0.38p as=0.38p pd=2.76u  ps=2.76u   $ load, low gm so its mismatch adds about 1 mV
XMD    n1     na     VSS    VSS    sg13_lv_nmos w=2u   l=1u   ng=2  ad=0.38p as=0.38p pd=2.76u  ps=2.76u   $ matched to XMC, fingers C D D C
XDUM1  na     VSS    VSS    VSS    sg13_lv_nmos w=1u   l=1u   ng=1  ad=0.19p as=0.34p pd=1.38u  ps=2.68u   $ one load finger, held off at the left end of the row
XDUM2  na     VSS    VSS    VSS    sg13_lv_nmos w=1u   l=1u   ng=1  ad=0.19p as=0.34p pd=1.38u  ps=2.68u   $ one load finger, held off at the right end of the row

* ------------------------------------------------------------------------------
* Second stage and output
* ------------------------------------------------------------------------------

* n1 is held low outside RAMP and once PD is set, so the second stage draws
* current only from the trip until KEY turns the comparator off, and cannot
* trip again while HOLD is recharged at kf + 1.

XMP    n1     PD     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u   $ holds n1 low while the tail is off
XMR    n1     RAMP_N VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u   $ holds n1 under 70 mV against the whole tail current
XM5    n2     n1     VSS    VSS    sg13_lv_nmos w=4u   l=1u   ng=2  ad=0.76p as=1.36p pd=4.76u  ps=9.36u   $ 2 x XMD at twice its current, no systematic offset
XM6    n2     VBP    VDD    VDD    sg13_lv_pmos w=56u  l=1u   ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u $ 7 x bias unit, same as the tail
XM8    OUT    n2     VDD    VDD    sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ output inverter, drives one gate input
XM9    OUT    n2     VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u   $ output inverter

.ends lacramp_comp
