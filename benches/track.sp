lacramp track bench: switch settling from the ramp residue over the track time
* ==============================================================================
* track.sp   Tracking error of the front end at the switch's weak levels
* ==============================================================================
* The front end alone, as the converter runs it: HOLD is ramped from 0.40 V
* to its residue below the threshold, RAMP is released, VIN steps to the
* level while the switch is still open, and the switch closes one period
* later. Eight periods after that the switch opens again (edge 0 of the next
* conversion), and HOLD - VIN 20 ps before the TRK source moves, ahead of
* the buffers' delay, is the tracking error.
* The levels cover the middle of the range, where the two devices of the
* transmission gate have the least overdrive at the cold corner.

.include $ROOT/spice/lacramp_core.sp

.param period = 5.7693n
.param level  = 0.55

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
IIB    vdd    ibias  6.5u
RIB    vdd    ibias  100meg                $ source output resistance
CIB    ibias  0      2p                    $ source and pad capacitance
VTHS   vths   0      0.35
RTH    vths   vth    1k
CTH    vth    0      2p                    $ threshold decoupling

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* 0.40 V while the first track ends, then the level, 1 ns edge, 20 ns after
* RAMP starts, while the switch is open.
VINS   vins   0      pwl(0 0.40 31n 0.40 32n {level})
RIN    vins   vin    500                   $ shaper output resistance

* ------------------------------------------------------------------------------
* Control edges
* ------------------------------------------------------------------------------
* The switch opens at 10 ns and RAMP rises 1 ns later, RAMP falls at 45 ns
* (kf), the switch closes at 45 ns + one period (kf + 1) and opens again
* eight periods later (the next edge 0). TRK and TRK_N come from their own
* sources through equal buffers, as from the co-simulated logic.
.param t_kf   = 45n
.param t_kf1  = {t_kf + period}
.param t_next = {t_kf1 + 8*period}
VTRK   trks   0      pwl(0 {vdd} 10n {vdd} 10.06n 0 {t_kf1} 0 {t_kf1+60p} {vdd} {t_next} {vdd} {t_next+60p} 0)
VTRKN  trkns  0      pwl(0 0 10n 0 10.06n {vdd} {t_kf1} {vdd} {t_kf1+60p} 0 {t_next} 0 {t_next+60p} {vdd})
VRMP   rmps   0      pwl(0 0 10n 0 10.06n {vdd} {t_kf} {vdd} {t_kf+60p} 0)
RTRK   trks   trkb   30
RTRKN  trkns  trknb  30
RRMP   rmps   rmpb   30
XBTRK  trk    trkb   vdd    0      sg13g2_buf_4                 $ as Xout_trk at the top level
XBTRKN trk_n  trknb  vdd    0      sg13g2_buf_4                 $ as Xout_trkn at the top level
CWT    trk    0      10f                                        $ wire estimate to switch
CWTN   trk_n  0      10f                                        $ wire estimate to switch
XDRMP  rampd  rmpb   vdd    0      sg13g2_dlygate4sd3_1         $ as Xout_ramp at the top level
XIRMPN ramp_n rampd  vdd    0      sg13g2_inv_2
XIRMP  ramp   ramp_n vdd    0      sg13g2_inv_2
CWR    ramp   0      20f                                        $ wire estimate to sink and TDC
XBCLR  clr_n  trknb  vdd    0      sg13g2_buf_2                 $ CLR_N is the complement of TRK, as Xout_clr
CWC    clr_n  0      20f                                        $ wire estimate across the TDC

* ------------------------------------------------------------------------------
* Front end and its load
* ------------------------------------------------------------------------------
* The KEY latch is armed while the switch is open, so the trip sets KEY and
* turns the comparator off, and CLR_N turns it on again as the switch closes.
Xcore  vin    vth    ibias  trk    trk_n  ramp   ramp_n trip   pd     vdd    0      lacramp_core
Xload  0      trip   ramp   clr_n  key    ck     sync   pd     vdd    0      lacramp_tdcctl

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(xcore.hold) v(vin) v(trk)
let levels = vector(7)
let levels[0] = 0.45
let levels[1] = 0.50
let levels[2] = 0.53
let levels[3] = 0.55
let levels[4] = 0.57
let levels[5] = 0.60
let levels[6] = 0.65
let worst = 0
let worst_level = 0
let residue = 0
let t_kf1 = 45e-9 + 5.7693e-9
let t_edge0 = t_kf1 + 8 * 5.7693e-9
let k = 0
while k lt 7
  let lv = levels[k]
  alterparam level = $&lv
  reset
  tran 10p 105n 0 100p
  let vmid = v(vdd)[0] / 2
  let t_open = -1
  meas tran t_open when v(trk)=$&vmid fall=2
  if t_open lt 0
    echo "error: the switch did not open a second time at $&lv V"
    quit 1
  end
  let t_before = t_edge0 - 20p
  let vhold = -1
  let vpin = -1
  let vres = -1
  meas tran vhold find v(xcore.hold) at=$&t_before
  meas tran vpin find v(vin) at=$&t_before
  meas tran vres find v(xcore.hold) at=$&t_kf1
  if vhold lt 0 or vpin lt 0 or vres lt 0
    echo "error: no HOLD or VIN level at $&lv V"
    quit 1
  end
  let err_uv = (vhold - vpin) * 1e6
  let res_mv = vres * 1e3
  echo "level $&lv V: residue $&res_mv mV, HOLD - VIN $&err_uv uV"
  if abs(err_uv) gt worst
    let worst = abs(err_uv)
    let worst_level = lv
  end
  let residue = res_mv
  let k = k + 1
end
echo "residue_mv = $&residue"
echo "worst_level_v = $&worst_level"
echo "track_err_uv = $&worst"
.endc
.end
