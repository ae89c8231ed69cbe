lacramp sink: ramp current against HOLD and the start of the ramp
* ==============================================================================
* sink.sp   Sink current linearity and ramp start
* ==============================================================================
* Two copies of the sink, each with its own bias block. Copy D has HOLD held by
* a source and swept, copy R discharges the hold capacitor from a tracked
* input as in a conversion.

.include $ROOT/spice/lacramp_bias.sp
.include $ROOT/spice/lacramp_switch.sp
.include $ROOT/spice/lacramp_holdcap.sp
.include $ROOT/spice/lacramp_comp.sp
.include $ROOT/spice/lacramp_tdcctl.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VHI    hi     0      {vdd}
VLO    lo     0      0
VTHS   vths   0      0.35
RTH    vths   vth    1k                    $ threshold reference output
CTH    vth    0      2p                    $ its decoupling at the pin

* ------------------------------------------------------------------------------
* Copy D: current against HOLD
* ------------------------------------------------------------------------------
* RAMP is held high, so the current is steered onto HOLD.

IIBD   vdd    ibd    6.5u
RIBD   vdd    ibd    100meg                $ source output resistance
CIBD   ibd    0      2p                    $ source and pad capacitance
RHI    hi     hib    30
RLO    lo     lob    30
XBHI   ctlhi  hib    vdd    0      sg13g2_buf_4
XBLO   ctllo  lob    vdd    0      sg13g2_buf_4
VHD    hd     0      0.65
XBD    ibd    vbnd   vbncd  vbpd   vdd    0      lacramp_bias
XSD    hd     ctlhi  ctllo  vbnd   vbncd  vdd    0      lacramp_sink
CWBND  vbnd   0      15f                   $ wire estimates as in lacramp_core
CWBCD  vbncd  0      15f

* ------------------------------------------------------------------------------
* Copy R: ramp start
* ------------------------------------------------------------------------------
* TRK falls at 10 ns. RAMP leaves its source at the same time and reaches the
* sink through the delay cell and the two inverters of the converter top, some
* 0.5 ns later at typical.

IIBR   vdd    ibr    6.5u
RIBR   vdd    ibr    100meg
CIBR   ibr    0      2p
VINS   vins   0      0.95
RIN    vins   vin    500                   $ shaper output resistance

VTRK   trks   0      pwl(0 {vdd} 10n {vdd} 10.1n 0)
VTRKN  trkns  0      pwl(0 0 10n 0 10.1n {vdd})
VRMP   rmps   0      pwl(0 0 10n 0 10.1n {vdd})
RTRK   trks   trkb   30
RTRKN  trkns  trknb  30
RRMP   rmps   rmpb   30
XBTRK  trk    trkb   vdd    0      sg13g2_buf_4
XBTRKN trk_n  trknb  vdd    0      sg13g2_buf_4
XDLY   rampb  rmpb   vdd    0      sg13g2_dlygate4sd3_1
XINVN  ramp_n rampb  vdd    0      sg13g2_inv_2
XINVP  ramp   ramp_n vdd    0      sg13g2_inv_2

XBR    ibr    vbn    vbnc   vbp    vdd    0      lacramp_bias
XSW    vin    hold   trk    trk_n  vdd    0      lacramp_switch
XCH    hold   0      lacramp_holdcap
XSR    hold   ramp   ramp_n vbn    vbnc   vdd    0      lacramp_sink
XCMP   vth    hold   trip   vbp    pd     ramp_n vdd    0      lacramp_comp

* next stage: the KEY latch of the TDC, held in its clear, which keeps the
* comparator on through PD
XKEY   0      trip   ramp   0      key    ck     sync   pd     vdd    0      lacramp_tdcctl

* wire estimates as in lacramp_core and lacramp
CWH    hold   0      25f
CWBN   vbn    0      15f
CWBC   vbnc   0      15f
CWBP   vbp    0      15f
CWTP   trip   0      10f
CWPD   pd     0      10f
CWRP   ramp   0      20f
CWTK   trk    0      10f
CWTN   trk_n  0      10f

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(hd) i(vhd) v(hold) v(ramp) v(vdd)

* ------------------------------------------------------------------------------
* Ramp start
* ------------------------------------------------------------------------------
* Slopes are taken over whole clock periods from the RAMP edge. The reference
* runs from period 10 to period 25. The kick is HOLD 2 ns after the RAMP edge
* against the reference line drawn through HOLD 0.2 ns before it, so it takes
* in the charge coupled by the steering gates and any delay of the current.

tran 20p 240n 0 100p

let period = 5.769n
let vmid   = v(vdd)[0] / 2
let t_rmp  = -1
let t_end  = -1
meas tran t_rmp when v(ramp)=vmid rise=1
meas tran t_end when v(hold)=0.35 fall=1

let ok = 1
if t_rmp < 0
  echo "error: RAMP edge not found"
  let ok = 0
end
if t_end < t_rmp + 25 * period
  echo "error: HOLD did not reach 0.35 V after 25 periods"
  let ok = 0
end

if ok = 1
  let t_pre   = t_rmp - 0.2n
  let t_post  = t_rmp + 2n
  let t_five  = t_rmp + 5 * period
  let t_ten   = t_rmp + 10 * period
  let t_last  = t_rmp + 25 * period
  let t_two   = t_end - 2 * period
  let v_pre   = -1
  let v_post  = -1
  let v_rmp   = -1
  let v_five  = -1
  let v_ten   = -1
  let v_last  = -1
  let v_two   = -1
  meas tran v_pre  find v(hold) at=t_pre
  meas tran v_post find v(hold) at=t_post
  meas tran v_rmp  find v(hold) at=t_rmp
  meas tran v_five find v(hold) at=t_five
  meas tran v_ten  find v(hold) at=t_ten
  meas tran v_last find v(hold) at=t_last
  meas tran v_two  find v(hold) at=t_two

  let missed = (v_pre lt 0) + (v_post lt 0) + (v_rmp lt 0) + (v_five lt 0)
  let missed = missed + (v_ten lt 0) + (v_last lt 0) + (v_two lt 0)
  if missed > 0
    echo "error: HOLD could not be read at every point"
  else
    let slope = (v_ten - v_last) / (15 * period)
    let kick  = (v_post - (v_pre - slope * (t_post - t_pre))) * 1000
    let start = ((v_rmp - v_five) / (5 * period) / slope - 1) * 100
    let ending = ((v_two - 0.35) / (2 * period) / slope - 1) * 100
    let slope_vus = slope * 1e-6
    let ramp_ns = (t_end - t_rmp) * 1e9
    echo "slope_v_per_us = $&slope_vus"
    echo "ramp_ns = $&ramp_ns"
    echo "kick_mv = $&kick"
    echo "start_slope_pct = $&start"
    echo "end_slope_pct = $&ending"
  end
end

* ------------------------------------------------------------------------------
* Current against HOLD
* ------------------------------------------------------------------------------
* The ramp time from V down to the 0.35 V threshold on a constant capacitance
* is tau(V) = C times the integral from 0.35 V to V of dV / I(V), taken in
* trapezoids on the 5 mV grid of the sweep. The sweep starts at 0.30 V, so
* 0.35, 0.40, 0.65, 0.90 and 0.95 V are points 10, 20, 70, 120 and 130.

* The sweep solves each point to 1e-6, because the row reads current
* differences of some 0.01 %. It runs last, so the transient keeps the
* tolerance of the configuration.
option reltol=1e-6
dc vhd 0.30 0.95 5m

let vh    = v(hd)
let isink = -i(vhd)
let n     = length(vh)
let ok    = 1
if n <> 131
  echo "error: the sweep gave $&n points, not 131"
  let ok = 0
else
  if abs(vh[70] - 0.65) > 1u
    echo "error: point 70 of the sweep is not at 0.65 V"
    let ok = 0
  end
  if vecmin(isink) <= 0
    echo "error: the sink current is not positive over the sweep"
    let ok = 0
  end
end

if ok = 1
  let inv = 1 / isink
  let tau = vh * 0
  let k = 1
  while k < n
    let tau[k] = tau[k - 1] + (vh[k] - vh[k - 1]) * (inv[k] + inv[k - 1]) / 2
    let k = k + 1
  end
  let t040 = tau[20] - tau[10]
  let t065 = tau[70] - tau[10]
  let t090 = tau[120] - tau[10]
  let inl  = (t065 - (t040 + t090) / 2) / (t090 - t040) * 853.33

  let i_mid = isink[70]
  let dev   = abs(isink[20,120] / i_mid - 1) * 100
  let flat  = vecmax(dev)

  let i030 = isink[0] * 1e6
  let i040 = isink[20] * 1e6
  let i065 = isink[70] * 1e6
  let i090 = isink[120] * 1e6
  let i095 = isink[130] * 1e6
  echo "i_030_ua = $&i030"
  echo "i_040_ua = $&i040"
  echo "i_065_ua = $&i065"
  echo "i_090_ua = $&i090"
  echo "i_095_ua = $&i095"
  echo "flat_pct = $&flat"
  echo "ramp_inl_lsb = $&inl"
end
rusage time
.endc

.end
