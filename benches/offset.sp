lacramp offset: front end alone, one conversion at VIN = 0.40 V
* ==============================================================================
* offset.sp   Front-end offset from one ramp conversion
* ==============================================================================
* The comparator output is loaded by one sg13g2_nand2_1 input, which stands in
* for the KEY latch of lacramp_tdcctl. VIN is held at its level from the start,
* so the operating point stands for a fully settled track phase.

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

XBIAS  ibias  vbn    vbnc   vbp    vdd    0      lacramp_bias
XSW    vin    hold   trk    trk_n  vdd    0      lacramp_switch
XCH    hold   0      lacramp_holdcap
XSINK  hold   ramp   ramp_n vbn    vbnc   vdd    0      lacramp_sink
XCMP   vth    hold   trip   vbp    vdd    0      lacramp_comp
XKEY   key    trip   vdd    vdd    0      sg13g2_nand2_1

* wire estimates between blocks, as in lacramp_core
CWBN   vbn    0      15f
CWBC   vbnc   0      15f
CWBP   vbp    0      15f
CWTH   vth    0      20f
CWTR   trip   0      10f

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(hold) v(trip) v(ramp) v(vth)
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
  meas tran v_a find v(hold) at=t_a
  meas tran v_b find v(hold) at=t_b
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
