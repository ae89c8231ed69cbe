lacramp holdcap: capacitance of the hold array at 0.65 V
* ==============================================================================
* holdcap.sp   Hold capacitance from one 1 MHz AC point
* ==============================================================================
* HOLD is biased at 0.65 V through the 50 ohm output of the measurement
* source. The HOLD figures are taken from the admittance at the array's own
* pin, so the source resistance drops out of them.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

VHOLD  hs     0      0.65 ac 1
RHOLD  hs     hold   50                    $ measurement source output
VVSS   vss    0      0    ac 0             $ ground return, carries the HOLD to VSS current

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XHC    hold   vss    lacramp_holdcap

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
let omega = 2 * pi * 1meg

* HOLD driven: all of its load, and the part that returns through VSS
ac lin 1 1meg 1meg
let chold = imag(-i(vhold) / v(hold)) / omega
let cvss  = imag(i(vvss) / v(hold)) / omega
set chold_v = "$&chold"
set cvss_v  = "$&cvss"

* both plates driven together: all of the current flows to the substrate
alter vvss acmag = 1
ac lin 1 1meg 1meg
let cplates = imag(-i(vhold) - i(vvss)) / omega
set cplates_v = "$&cplates"
rusage time

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $chold_v > 0
  let hold_pf     = $chold_v * 1e12
  let hold_sub_ff = ($chold_v - $cvss_v) * 1e15
  echo "hold_pf = $&hold_pf"
  echo "hold_substrate_ff = $&hold_sub_ff"
else
  echo "error: no capacitance seen on HOLD, no figure printed"
end
if $cplates_v > 0
  let vss_sub_ff = ($cplates_v - $chold_v + $cvss_v) * 1e15
  echo "vss_substrate_ff = $&vss_sub_ff"
end
.endc

.end
