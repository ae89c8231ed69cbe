* ==============================================================================
* harness.sp   Supplies, references, clock and loads of the converter
* ==============================================================================
* The deck adds the input source, driving node vin through 500 ohm, and the
* controller: lacramp_ctrl_cosim.sp with its lacramp_ctrl_vvp model, or the
* synthesised netlist through lacramp_ctrl_gates.sp.
*
* Rising clock edges cross mid-supply at tfirst + k period. Reset ends between
* edges 1 and 2, so edge 0 of the first conversion is edge 9 (tstart), after
* eight periods of tracking. CONV stays high, so each later edge 0 follows at
* kf + 9.

.include $ROOT/spice/lacramp_core.sp
.include $ROOT/spice/lacramp_tdc.sp
.include $ROOT/spice/lacramp.sp

.param period = 5.7693n
.param tfirst = 2n
.param tstart = {tfirst + 9*period}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd      0        {vdd}
VTHS   vth_src  0        0.35
RTH    vth_src  vth      1k                       $ threshold reference output
CTH    vth      0        2p                       $ its decoupling at the pin
IBS    vdd      ibias    6.5u                     $ reference current into IBIAS
RIB    vdd      ibias    20Meg                    $ output resistance of that source
CIB    ibias    0        0.5p                     $ pin and line

* ------------------------------------------------------------------------------
* Clock, reset and convert request
* ------------------------------------------------------------------------------
VCKS   clk_src  0   pulse(0 {vdd} {tfirst-50p} 100p 100p {period/2-100p} {period})
RCK    clk_src  clk      50
VRST   rst_src  0   pwl(0 0 {tfirst+1.5*period} 0 {tfirst+1.5*period+100p} {vdd})
RRST   rst_src  rst_n    1k
VCONV  conv_src 0        {vdd}
RCONV  conv_src conv     1k

* ------------------------------------------------------------------------------
* Converter and its output loads
* ------------------------------------------------------------------------------
XDUT vin vth ibias clk rst_n conv
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dfrac0 dfrac1 dfrac2 valid err vdd 0  lacramp
CL0    dout0    0   10f                           $ readout input and wire
CL1    dout1    0   10f
CL2    dout2    0   10f
CL3    dout3    0   10f
CL4    dout4    0   10f
CL5    dout5    0   10f
CL6    dout6    0   10f
CL7    dout7    0   10f
CL8    dout8    0   10f
CL9    dout9    0   10f
CL10   dout10   0   10f
CLF0   dfrac0   0   10f
CLF1   dfrac1   0   10f
CLF2   dfrac2   0   10f
CLV    valid    0   10f
CLE    err      0   10f

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* gmin stepping goes before source stepping, which alone stalled at some
* inputs, mostly at the cold corner (lacramp design notes, section 4.19).
.option gminsteps=1
