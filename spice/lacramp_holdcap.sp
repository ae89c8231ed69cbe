* ==============================================================================
* lacramp_holdcap.sp   MIM hold capacitor array
* ==============================================================================

.subckt lacramp_holdcap HOLD VSS

* ------------------------------------------------------------------------------
* Unit array
* ------------------------------------------------------------------------------
* Sixteen equal units in a 4 x 4 array. The top plate (PLUS) is on HOLD.

XC1    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ 113 fF, HOLD then carries 2.0 pF at 0.65 V with device and wire loads
XC2    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC3    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC4    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC5    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC6    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC7    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC8    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC9    HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC10   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC11   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC12   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC13   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC14   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC15   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit
XC16   HOLD   VSS    cap_cmim w=8.62u l=8.62u  $ unit

* ------------------------------------------------------------------------------
* Dummy ring
* ------------------------------------------------------------------------------
* Four MIM strips 1.80 um outside the array give the outer units the same
* neighbours as the inner ones. Both plates are on VSS.

XD1    VSS    VSS    cap_cmim w=47.48u l=2u    $ north strip, spans the corners
XD2    VSS    VSS    cap_cmim w=47.48u l=2u    $ south strip
XD3    VSS    VSS    cap_cmim w=2u     l=39.88u $ west strip, as long as the array
XD4    VSS    VSS    cap_cmim w=2u     l=39.88u $ east strip

.ends lacramp_holdcap
