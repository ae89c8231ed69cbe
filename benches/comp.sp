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
* RAMP is held high through the two inverters of the converter top, as during
* a conversion. The KEY latch is held in its clear, so PD keeps the
* comparator on.

VHI    hi     0      {vdd}
RHI    hi     hib    30
XIRMPN ramp_n hib    vdd    0      sg13g2_inv_2
XIRMP  ramp   ramp_n vdd    0      sg13g2_inv_2

Xcomp  inp    inn    trip   vbp    pd     ramp_n vdd    0      lacramp_comp

* next stage: the KEY latch of the TDC
Xload  0      trip   ramp   0      key    ck     sync   pd     vdd    0      lacramp_tdcctl
CWTR   trip   0      10f                   $ wire estimate as in lacramp_core
CWPD   pd     0      10f                   $ wire estimate as in lacramp_core

* ------------------------------------------------------------------------------
* Woken comparator
* ------------------------------------------------------------------------------
* Copy W follows the converter from kf to the first trip of the next
* conversion. Its KEY latch starts set from a trip, so PD holds the
* comparator off until CLR_N falls at kf + 1, and HOLD is recharged there
* from its residue below the threshold to 0.40 V, the lowest input of the
* INL row. RAMP falls at kf and rises again at edge 0, eight
* periods after kf + 1, through the output cells of the converter top, and
* HOLD ramps from there. Copy S sees the same RAMP and ramp, but its HOLD
* starts at 0.40 V and its KEY latch is held in its clear, so it has been on
* and untripped all along. The difference of the two delays is what the trip,
* the wake and the recharge leave at the earliest trip that a row depends on.

.param period  = 5.7693n
.param t_kf    = 2n
.param t_kf1   = {t_kf + period}
.param t_edge0 = {t_kf1 + 8*period}
.param t_ramp  = {t_edge0 + 0.5n}

VRMPW  rmpw   0      pwl(0 {vdd} {t_kf} {vdd} {t_kf+60p} 0 {t_edge0} 0 {t_edge0+60p} {vdd})
VCLRW  clrw   0      pwl(0 {vdd} {t_kf1} {vdd} {t_kf1+60p} 0 {t_edge0} 0 {t_edge0+60p} {vdd})
VHW    hw     0      pwl(0 0.32 {t_kf1} 0.32 {t_kf1+1n} 0.40 {t_ramp} 0.40 {t_ramp+61.54n} 0.20)
VHS    hs     0      pwl(0 0.40 {t_ramp} 0.40 {t_ramp+61.54n} 0.20)

IIBW   vdd    ibw    6.5u
RIBW   vdd    ibw    100meg
CIBW   ibw    0      2p
IIBS   vdd    ibs    6.5u
RIBS   vdd    ibs    100meg
CIBS   ibs    0      2p
XBW    ibw    vbnw   vbncw  vbpw   vdd    0      lacramp_bias
XBS    ibs    vbns   vbncs  vbps   vdd    0      lacramp_bias
CWBPW  vbpw   0      15f
CWBPS  vbps   0      15f

VTHW   vthw   0      0.35
RTHW   vthw   inpw   1k
CTHW   inpw   0      2p
CWTHW  inpw   0      20f
VTHS2  vths2  0      0.35
RTHS   vths2  inps   1k
CTHS   inps   0      2p
CWTHS  inps   0      20f

RHW    hw     innw   500
CHW    innw   0      2p
RHS    hs     inns   500
CHS    inns   0      2p

RRMPW  rmpw   rmpwb  30
XDRMPW rampdw rmpwb  vdd    0      sg13g2_dlygate4sd3_1
XIRMNW ramp_nw rampdw vdd   0      sg13g2_inv_2
XIRMPW rampw  ramp_nw vdd   0      sg13g2_inv_2
CWRW   rampw  0      20f
RCLRW  clrw   clrwb  30
XBCLRW clr_nw clrwb  vdd    0      sg13g2_buf_2
CWCW   clr_nw 0      20f

Xcompw inpw   innw   tripw  vbpw   pdw    ramp_nw vdd   0      lacramp_comp
Xloadw 0      tripw  rampw  clr_nw keyw   ckw    syncw  pdw    vdd    0      lacramp_tdcctl
CWTRW  tripw  0      10f
CWPDW  pdw    0      10f
Xcomps inps   inns   trips  vbps   pds    ramp_nw vdd   0      lacramp_comp
Xloads 0      trips  rampw  0      keys   cks    syncs  pds    vdd    0      lacramp_tdcctl
CWTRS  trips  0      10f
CWPDS  pds    0      10f

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(trip) v(inpw) v(innw) v(tripw) v(inps) v(inns) v(trips) v(pdw)
tran 10p 80n 0 20p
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

* ------------------------------------------------------------------------------
* Wake
* ------------------------------------------------------------------------------
* PD must be high before kf + 1 and low after it in copy W, and each copy
* must trip after its crossing.
let period = 5.7693e-9
let t_kf1 = 2e-9 + period
let t_edge0 = t_kf1 + 8 * period
let t_before = t_kf1 - 1e-9
let pd_kf = -1
let pd_edge0 = -1
meas tran pd_kf find v(pdw) at=$&t_before
meas tran pd_edge0 find v(pdw) at=$&t_edge0
let t_xw = -1
let t_xs = -1
let t_tw = -1
let t_ts = -1
let vdiffw = v(inpw) - v(innw)
let vdiffs = v(inps) - v(inns)
meas tran t_xw when vdiffw=0 rise=1 from=$&t_edge0
meas tran t_xs when vdiffs=0 rise=1 from=$&t_edge0
meas tran t_tw when v(tripw)=vmid rise=1
meas tran t_ts when v(trips)=vmid rise=1
if pd_kf < vmid | pd_edge0 < -0.5 | pd_edge0 > vmid
  echo "error: PD of copy W was not high until kf + 1 and low at edge 0"
else
  if t_xw < 0 | t_xs < 0 | t_tw < t_xw | t_ts < t_xs
    echo "error: a woken copy did not trip after its crossing"
  else
    let wake_delay_ns = (t_tw - t_xw) * 1e9
    let wake_shift_ps = ((t_tw - t_xw) - (t_ts - t_xs)) * 1e12
    echo "wake_delay_ns = $&wake_delay_ns"
    echo "wake_shift_ps = $&wake_shift_ps"
  end
end
.endc

.end
