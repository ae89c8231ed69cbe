lacramp comp: comparator trip delay on the nominal ramp
* ==============================================================================
* comp.sp   Comparator delay from threshold crossing to trip
* ==============================================================================

.include $ROOT/spice/lacramp_bias.sp
.include $ROOT/spice/lacramp_tdcctl.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
IIB    vdd    ibias  6.5u
RIB    vdd    ibias  100meg                $ source output resistance
CIB    ibias  0      2p                    $ source and pad capacitance
Xbias  ibias  vbn    vbnc   vbp    vdd    0      lacramp_bias
CWBP   vbp    0      15f                   $ wire estimate as in lacramp_core

* ------------------------------------------------------------------------------
* Threshold and ramp
* ------------------------------------------------------------------------------
* HOLD starts at 0.45 V and falls at 3.25 V/us (6.5 uA into 2 pF) to 0.25 V,
* so it crosses the threshold about 31 ns after the ramp starts at 5 ns.

VTHS   vths   0      0.35
RTH    vths   inp    1k
CTH    inp    0      2p                    $ threshold decoupling
CWTH   inp    0      20f                   $ wire estimate as in lacramp_core
VRMP   rmp    0      pwl(0 0.45 5n 0.45 66.54n 0.25)
RRMP   rmp    inn    500                   $ source resistance
CHOLD  inn    0      2p                    $ hold node

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
* RAMP is held high through a kit buffer, as during a conversion.

VHI    hi     0      {vdd}
RHI    hi     hib    30
XBRMP  ramp   hib    vdd    0      sg13g2_buf_2

Xcomp  inp    inn    trip   vbp    vdd    0      lacramp_comp

* next stage: the KEY latch of the TDC, held in its clear
Xload  0      trip   ramp   0      key    ck     sync   vdd    0      lacramp_tdcctl
CWTR   trip   0      10f                   $ wire estimate as in lacramp_core

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(trip)
tran 10p 45n 0 20p
rusage time

let vmid   = v(vdd)[0] / 2
let vdiff  = v(inp) - v(inn)
let t_x    = -1
let t_trip = -1
meas tran t_x when vdiff=0 rise=1
meas tran t_trip when v(trip)=vmid rise=1

let ok = 1
if t_x < 0
  echo "error: HOLD did not cross the threshold"
  let ok = 0
end
if t_trip < t_x
  echo "error: comparator did not trip after the crossing"
  let ok = 0
end

* slope over 5 ns either side of the crossing
if ok = 1
  let t_a = t_x - 5n
  let t_b = t_x + 5n
  let v_a = -1
  let v_b = -1
  meas tran v_a find v(inn) at=t_a
  meas tran v_b find v(inn) at=t_b
  let slope = (v_a - v_b) / (t_b - t_a)
  if v_a < 0 | v_b < 0 | slope <= 0
    echo "error: HOLD slope not found around the crossing"
  else
    let delay_ns     = (t_trip - t_x) * 1e9
    let trip_err_mv  = slope * (t_trip - t_x) * 1e3
    let slope_vus    = slope * 1e-6
    echo "slope_v_per_us = $&slope_vus"
    echo "delay_ns = $&delay_ns"
    echo "trip_error_mv = $&trip_err_mv"
  end
end
.endc

.end
