lacramp offset: front end alone, one conversion at VIN = 0.40 V
* ==============================================================================
* offset.sp   Front-end offset from one ramp conversion
* ==============================================================================
* The comparator output is loaded by the KEY latch of lacramp_tdcctl. VIN is
* held at its level from the start, so the operating point stands for a fully
* settled track phase.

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
VINS   vins   0      0.40
RIN    vins   vin    500                   $ shaper output resistance

* ------------------------------------------------------------------------------
* Control edges
* ------------------------------------------------------------------------------
* Edge 0 (TRK falls) at 10 ns, RAMP rises 1 ns later. Each control line comes
* from its own source through 30 ohm into a kit buffer, so both polarities see
* the same cell delay.

VTRK   trks   0      pwl(0 {vdd} 10n {vdd} 10.1n 0)
VTRKN  trkns  0      pwl(0 0 10n 0 10.1n {vdd})
VRMP   rmps   0      pwl(0 0 11n 0 11.1n {vdd})
VRMPN  rmpns  0      pwl(0 {vdd} 11n {vdd} 11.1n 0)
RTRK   trks   trkb   30
RTRKN  trkns  trknb  30
RRMP   rmps   rmpb   30
RRMPN  rmpns  rmpnb  30
XBTRK  trk    trkb   vdd    0      sg13g2_buf_4
XBTRKN trk_n  trknb  vdd    0      sg13g2_buf_4
XBRMP  ramp   rmpb   vdd    0      sg13g2_buf_2
XBRMPN ramp_n rmpnb  vdd    0      sg13g2_buf_2

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

Xcore  vin    vth    ibias  trk    trk_n  ramp   ramp_n trip   pd     vdd    0      lacramp_core

* next stage: the KEY latch of the TDC, held in its clear, which keeps the
* comparator on through PD
Xload  0      trip   ramp   0      key    ck     sync   pd     vdd    0      lacramp_tdcctl

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(xcore.hold) v(trip) v(ramp) v(vth)
tran 10p 36n 0 20p

let vdd   = v(vdd)[0]
let vmid  = vdd / 2
let t_rmp = -1
let t_trp = -1
meas tran t_rmp when v(ramp)=vmid rise=1
meas tran t_trp when v(trip)=vmid rise=1

* slope over 3 to 11 ns after RAMP, clear of the start transient
let ok = 1
if t_rmp < 0
  echo "error: RAMP edge not found"
  let ok = 0
end
if t_trp < t_rmp
  echo "error: comparator did not trip after RAMP"
  let ok = 0
end
if ok = 1
  let t_a  = t_rmp + 3n
  let t_b  = t_rmp + 11n
  let v_a  = -1
  let v_b  = -1
  meas tran v_a find v(xcore.hold) at=t_a
  meas tran v_b find v(xcore.hold) at=t_b
  let v_th = v(vth)[0]
  let slope = (v_a - v_b) / (t_b - t_a)
  if slope > 0
    let offset = v_th + slope * (t_trp - t_rmp) - 0.40
    let offset_mv = offset * 1000
    let slope_vus = slope * 1e-6
    let delay_ns  = (t_trp - t_rmp) * 1e9
    echo "slope_v_per_us = $&slope_vus"
    echo "trip_after_ramp_ns = $&delay_ns"
    echo "offset_mv = $&offset_mv"
  else
    echo "error: HOLD does not fall"
  end
end
.endc

.end
