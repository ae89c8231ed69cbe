lacramp pedestal: front end alone, switch step and ramp time at 0.40, 0.65 and 0.90 V
* ==============================================================================
* pedestal.sp   Switch step and front-end straightness
* ==============================================================================
* The front end alone converts 0.40, 0.65 and 0.90 V, each from its own
* operating point. TRK and TRK_N come, as at the top level, from two edges at
* the same instant through the same kit buffer (buf_4), so the bench shows
* what the switch step and the ramp leave of INL before the TDC counts.
* It prints the step on HOLD as the switch opens (HOLD just before RAMP less
* HOLD just before edge 0), the time from RAMP to the trip, and the INL of
* those times at 0.65 V against the line through 0.40 and 0.90 V, in LSB of
* T/32. It runs outside CI (make pedestal CORNER=name), through
* sweeps/lacramp.toml.

.include $ROOT/spice/lacramp_core.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
IIB    vdd    ibias  6.5u
RIB    vdd    ibias  100meg                $ source output resistance
CIB    ibias  0      2p                    $ source and pad capacitance
VTHS   vths   0      0.35
RTH    vths   vth    1k
CTH    vth    0      10p                   $ threshold decoupling
VINS   vins   0      dc 0.40
RIN    vins   vin    500                   $ shaper output resistance

* ------------------------------------------------------------------------------
* Control edges
* ------------------------------------------------------------------------------
* Edge 0 at 10 ns: TRK and TRK_N switch together, with 60 ps edges
* as the logic bridge gives them. RAMP rises 1 ns later.
VTRK   trks   0      pwl(0 {vdd} 10n {vdd} 10.06n 0)
VTRKN  trkns  0      pwl(0 0 10n 0 10.06n {vdd})
VRMP   rmps   0      pwl(0 0 11n 0 11.1n {vdd})
VRMPN  rmpns  0      pwl(0 {vdd} 11n {vdd} 11.1n 0)
RTRK   trks   trkb   30
RTRKN  trkns  trknb  30
RRMP   rmps   rmpb   30
RRMPN  rmpns  rmpnb  30
XBTRK  trk    trkb   vdd    0      sg13g2_buf_4   $ as Xout_trk at the top level
XBTRKN trk_n  trknb  vdd    0      sg13g2_buf_4   $ as Xout_trkn at the top level
CWT    trk    0      10f                          $ wire estimate to switch
CWTN   trk_n  0      10f                          $ wire estimate to switch
XBRMP  ramp   rmpb   vdd    0      sg13g2_buf_2
XBRMPN ramp_n rmpnb  vdd    0      sg13g2_buf_2

* ------------------------------------------------------------------------------
* Front end and its load
* ------------------------------------------------------------------------------
Xcore  vin    vth    ibias  trk    trk_n  ramp   ramp_n trip   pd     vdd    0      lacramp_core
Xload  0      trip   ramp   0      key    ck     sync   pd     vdd    0      lacramp_tdcctl

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(xcore.hold) v(trip) v(ramp) v(trk) v(trk_n)
let period = 5.7693e-9
let times = vector(3)
let k = 0
foreach vi 0.40 0.65 0.90
  alter vins dc = $vi
  tran 10p 230n 0 200p
  let vmid = v(vdd)[0] / 2
  let tr = -1
  let tt = -1
  let a1 = -1
  let a2 = -1
  meas tran tr when v(ramp)=vmid rise=1
  meas tran tt when v(trip)=vmid rise=1
  meas tran a1 when v(trk)=vmid fall=1
  meas tran a2 when v(trk_n)=vmid rise=1
  if tr lt 0 or tt le tr or a1 lt 0 or a2 lt 0
    echo "error: no ramp, trip or switch edge at $vi V"
    quit 1
  end
  let vb = -1
  let vh = -1
  meas tran vb find v(xcore.hold) at=9.9n
  meas tran vh find v(xcore.hold) at=10.9n
  let step_mv = (vh - vb) * 1e3
  let t_ns = (tt - tr) * 1e9
  let skew_ps = (a2 - a1) * 1e12
  let times[k] = tt - tr
  echo "step_mv_$vi = $&step_mv"
  echo "ramp_ns_$vi = $&t_ns"
  echo "gate_skew_ps_$vi = $&skew_ps"
  let k = k + 1
  destroy all
end
let lsb = period / 32
let inl = (times[1] - (times[0] + times[2]) / 2) / lsb
echo "inl_frontend_lsb = $&inl"
.endc
.end
