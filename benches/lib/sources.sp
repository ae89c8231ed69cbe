* ==============================================================================
* sources.sp   Supplies, references, clock and reset of the benches
* ==============================================================================
* Rising clock edges cross mid-supply at tfirst + k period. Reset ends between
* edges 1 and 2, so edge 0 of the first conversion is edge 9 (tstart), after
* eight periods of tracking. CONV stays high, so each later edge 0 follows at
* kf + 9.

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
