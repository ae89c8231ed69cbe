lacramp edge probe: synchroniser decision point and the input that reaches it
* ==============================================================================
* edge_probe.sp   Decision point on the front end and TDC control
* ==============================================================================
* The front end converts one input from its operating point: the four
* controller outputs switch at edge 0 as the co-simulated controller drives
* them, through the output cells of the top level, and TRIP reaches the KEY
* latch, synchroniser and clock gate, which see the loads that the TDC gives
* them: ring stage 0 and the counter clear buffer on KEY, the SYNC input of
* the logic and the clock through the same two buffers. Stage 0 stands alone,
* as the same cell with its ring input high, because the running ring would
* only slow the search. Each run looks for SYNC before edge 4, which is there
* only if edge 3 took the trip, and the input is searched until the trips on
* either side of the decision lie within 2 ps, a fifth of the scatter of the
* whole converter's trips.

.include $ROOT/spice/lacramp_core.sp

.param period  = 5.7693n
.param tfirst  = 2n
.param level   = 0.385
.param t_edge0 = 7.85n

* ------------------------------------------------------------------------------
* Supply, clock and references, as in the harness
* ------------------------------------------------------------------------------
VDD    vdd      0   {vdd}
VCKS   clk_src  0   pulse(0 {vdd} {tfirst-50p} 100p 100p {period/2-100p} {period})
RCK    clk_src  clk      50
Xclk_buf clki   clk      vdd 0  sg13g2_buf_4
Xin_clk  clkl   clki     vdd 0  sg13g2_buf_8
Cw_clk   clki   0        20f
VTHS   vth_src  0        0.35
RTH    vth_src  vth      1k
CTH    vth      0        2p
IBS    vdd      ibias    6.5u
RIB    vdd      ibias    20Meg
CIB    ibias    0        0.5p
VINS   vin_src  0        {level}
RIN    vin_src  vin      500

* ------------------------------------------------------------------------------
* Controller outputs at edge 0
* ------------------------------------------------------------------------------
* t_edge0 is where the logic clock crosses mid-supply at edge 0 (edge 1 of
* the run), as the control script measures it; the co-simulation bridges
* give 60 ps edges from there.
VTRKL  trkl     0   pwl(0 {vdd} {t_edge0} {vdd} {t_edge0+60p} 0)
VTRKNL trk_nl   0   pwl(0 0 {t_edge0} 0 {t_edge0+60p} {vdd})
VRAMPL rampl    0   pwl(0 0 {t_edge0} 0 {t_edge0+60p} {vdd})
VCLRL  clr_nl   0   pwl(0 0 {t_edge0} 0 {t_edge0+60p} {vdd})
Xout_trk   trk    trkl   vdd 0  sg13g2_buf_4
Xout_trkn  trk_n  trk_nl vdd 0  sg13g2_buf_4
Xout_ramp  rampb  rampl  vdd 0  sg13g2_dlygate4sd3_1
Xout_rampn ramp_n rampb  vdd 0  sg13g2_inv_2
Xout_rampp ramp   ramp_n vdd 0  sg13g2_inv_2
Xout_clr   clr_n  clr_nl vdd 0  sg13g2_buf_2
Cw_ramp    ramp   0   20f
Cw_trk     trk    0   10f
Cw_trkn    trk_n  0   10f
Cw_clr     clr_n  0   20f

* ------------------------------------------------------------------------------
* Front end, TDC control and its loads
* ------------------------------------------------------------------------------
Xcore   vin vth ibias trk trk_n ramp ramp_n trip pd vdd 0  lacramp_core
Xctl    clki trip ramp clr_n key ck sync pd vdd 0          lacramp_tdcctl
Xstage0 p0      p14     key vdd 0  sg13g2_nand2_2  $ ring stage 0, as in lacramp_ring
Xp14    p14     vdd     vdd 0  sg13g2_buf_1     $ holds the ring input high
Xclear  clear_n key     vdd 0  sg13g2_buf_2     $ counter clear, as in the TDC
Xin_sync syncl  sync    vdd 0  sg13g2_buf_1     $ logic input, as at the top level
Cw_p0    p0       0  3f
Cw_key   key      0  8f
Cw_ck    ck       0  25f
Cw_clear clear_n  0  8f
Cw_sync  sync     0  10f

.control
set num_threads=1
save v(vdd) v(clkl) v(trip) v(sync)
let period = 5.7693e-9
let tfirst = 2e-9
let edge3 = tfirst + 4 * period
let edge4 = edge3 + period
let tend = edge4 + 0.2e-9

* ------------------------------------------------------------------------------
* Trials
* ------------------------------------------------------------------------------
* Trial 0 measures the clock at edge 0 and the trip of a first input. Trials
* 1 and 2 aim at 700 ps before and 100 ps after edge 3 with the nominal
* ramp, which brackets the decision at every corner, and give the slope from
* input to trip time; the bracket is then halved. Every vector that outlives
* a run is made here, before the first one, because a vector first made
* after a run belongs to that run's plot.
let trials = 0
let most = 18
let searching = 1
let v_now = 0.385
let t_edge0 = 7.85e-9
let slope = 3.25e-3 / 1e-9
let x_made = 1
let x_missed = -1
let v_made = 0
let v_missed = 0
let have_made = 0
let have_missed = 0
let v_early = 0
let v_late = 0
let x_early = 0
let x_late = 0
let x = 0
let made = 0
while searching
  alterparam level = $&v_now
  alterparam t_edge0 = $&t_edge0
  reset
  tran 10p $&tend 0 100p
  let half = v(vdd)[0] / 2
  let tclk = -1
  meas tran tclk when v(clkl)=$&half rise=2
  let ttrip = -1
  meas tran ttrip when v(trip)=$&half rise=1
  let level = -9
  meas tran level find v(sync) at=$&edge4
  if tclk lt 0 or ttrip lt 0 or level lt -1
    echo "error: no clock edge, trip or SYNC level in trial $&trials"
    quit 1
  end
  if trials eq 0
    let t_edge0 = tclk + 1e-12
  end
  let x = ttrip - edge3
  let made = level gt half
  let x_ps = x * 1e12
  echo "trial $&trials: input $&v_now V, trip $&x_ps ps from edge 3, made $&made"

  * edge 0 is taken from trial 0, which is run again with it
  if trials gt 0
    if made
      let have_made = 1
      if x gt x_made or x_made gt 0.5
        let x_made = x
        let v_made = v_now
      end
    else
      let have_missed = 1
      if x lt x_missed or x_missed lt -0.5
        let x_missed = x
        let v_missed = v_now
      end
    end
  end
  if trials eq 2
    let v_early = v_now
    let x_early = x
  end
  if trials eq 3
    let v_late = v_now
    let x_late = x
    let slope = (v_late - v_early) / (x_late - x_early)
  end
  let trials = trials + 1
  if trials ge most
    echo "error: the decision point was not found within $&most trials"
    quit 1
  end

  * next input
  if trials eq 1
    let v_now = v_now
  end
  if trials eq 2
    let v_now = v_now + slope * (-700e-12 - x)
  end
  if trials eq 3
    let v_now = v_now + slope * (100e-12 - x)
  end
  if trials gt 3
    if have_made eq 0 or have_missed eq 0
      echo "error: trips 700 ps before and 100 ps after edge 3 fell on one side of the decision"
      quit 1
    end
    if (x_missed - x_made) lt 2e-12
      let searching = 0
    else
      let v_now = (v_made + v_missed) / 2
    end
  end
end

let decision = (x_made + x_missed) / 2
let vin_decision = v_made + (v_missed - v_made) * (decision - x_made) / (x_missed - x_made)
let decision_ps = decision * 1e12
let slope_mv_per_ns = slope * 1e3 * 1e-9
echo "probe_trials = $&trials"
echo "probe_slope_mv_per_ns = $&slope_mv_per_ns"
echo "vin_decision = $&vin_decision"
echo "decision_probe_ps = $&decision_ps"
.endc
.end
