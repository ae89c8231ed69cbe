* ==============================================================================
* lacramp_bias.sp   Cascode bias mirror fed by IBIAS
* ==============================================================================

.subckt lacramp_bias IBIAS VBN VBNC VBP VDD VSS

* ------------------------------------------------------------------------------
* Reference stack
* ------------------------------------------------------------------------------
* The gate of XMR is taken from the top of the stack, so nref sits at the same
* drain voltage as the sink's main device and the 1:1 copy carries no
* channel-length error.

XMR    nref   IBIAS  VSS    VSS    sg13_lv_nmos w=32u  l=10u  ng=4  ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ replica of sink XM1, 320 um2 for slope match
XMRC   IBIAS  VBNC   nref   VSS    sg13_lv_nmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ replica of sink XMC, sets nref equal to x1

* ------------------------------------------------------------------------------
* VBN filter
* ------------------------------------------------------------------------------
* Corner near 30 kHz. Reference noise above it is removed, and what is left is
* nearly static over one ramp.

XRF    IBIAS  VBN    VSS                 rhigh        w=0.5u l=73.5u                                        $ about 240 kohm, gate leakage of XCF drops under 0.3 mV
XCF    VSS    VBN    VSS    VSS    sg13_lv_nmos w=200u l=10u  ng=40 ad=38p   as=39.5p pd=215.2u ps=225.8u $ MOS capacitor, about 20 pF in inversion

* ------------------------------------------------------------------------------
* VBP branch
* ------------------------------------------------------------------------------

XMN2   VBP    IBIAS  VSS    VSS    sg13_lv_nmos w=32u  l=10u  ng=4  ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ copy of XMR, uncascoded so that VBNC cannot hold it off
XP1    VBP    VBP    VDD    VDD    sg13_lv_pmos w=8u   l=1u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u  $ unit for the comparator tail and load (x7), same L

* ------------------------------------------------------------------------------
* VBNC branch
* ------------------------------------------------------------------------------
* XBB runs in triode and sets the sink's main-device drain (about 0.19 V at
* typical). XBT adds one cascode gate-source drop on top of it.

XP2    VBNC   VBP    VDD    VDD    sg13_lv_pmos w=8u   l=1u   ng=2  ad=1.52p as=2.72p pd=8.76u  ps=17.36u  $ same as XP1, 6.5 uA into the VBNC stack
XBT    VBNC   VBNC   ny     VSS    sg13_lv_nmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u  ps=4.68u   $ replica of sink XMC
XBB    ny     VBNC   VSS    VSS    sg13_lv_nmos w=1u   l=2.5u ng=1  ad=0.34p as=0.34p pd=2.68u  ps=2.68u   $ triode, W/L puts x1 just above the knee of XM1
XCB    VSS    VBNC   VSS    VSS    sg13_lv_nmos w=24u  l=10u  ng=6  ad=4.56p as=5.76p pd=26.28u ps=34.88u  $ MOS decoupling, about 2.8 pF against steering kicks

.ends lacramp_bias
