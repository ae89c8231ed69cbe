lacramp edge probe: synchroniser decision point on a timed ramp
* ==============================================================================
* edge_probe.sp   Decision point on the TDC control block
* ==============================================================================
* The comparator trips on the same timed ramp as in benches/edge.sp, and TRIP
* reaches the KEY latch, synchroniser and clock gate with the loads that the
* TDC and the logic give them: ring stages 0 and 1 and the counter clear
* buffer on KEY, and the clock through the top level's input buffers. The
* ring stands open after stage 1, with its input held high, because the
* running ring would only slow the search. Edge 1 of the run stands for
* edge 0 of a conversion, and edge 3 for the edge 2 that the bench aims at.

.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/front.sp

.param ramp_start  = 4n
.param second      = 1u
.param clear_start = 1u
.param ramp_rise   = 1u
.param ramp_fall   = 1.1u
.param ramp_again  = 1.2u
.param lead        = 10n
.param tail        = 10n
.param back        = {4*period}
.param slope       = 3.25e6
.param v_top       = {0.35+slope*lead}
.param v_bottom    = {0.35-slope*tail}

* ------------------------------------------------------------------------------
* Timed ramp on HOLD
* ------------------------------------------------------------------------------
* A second ramp, 13 periods after the first, runs in trial 0 alone.
VHOLDS hold_src 0   pwl(0 {v_top} {ramp_start} {v_top} {ramp_start+lead+tail} {v_bottom}
+                       {ramp_start+lead+back} {v_bottom} {ramp_start+lead+back+1n} {v_top}
+                       {second} {v_top} {second+lead+tail} {v_bottom})
RHOLD  hold_src hold     500
Xfront hold vth ibias trip pd ramp_n vdd 0  edge_front

* ------------------------------------------------------------------------------
* TDC control and its loads
* ------------------------------------------------------------------------------
* RAMP rises as the controller's output through the top level's cells
* would, 1 ns after the logic clock's edge 0, so that the comparator's
* first stage is released as long before the crossing as in the edge bench.
VRAMPS ramp_src 0   pwl(0 0 {ramp_rise} 0 {ramp_rise+60p} {vdd} {ramp_fall} {vdd} {ramp_fall+60p} 0
+                       {ramp_again} 0 {ramp_again+60p} {vdd})
RRAMP  ramp_src rampl    1k
Xout_ramp  rampb  rampl  vdd 0  sg13g2_dlygate4sd3_1  $ output cells of lacramp_timing
Xout_rampn ramp_n rampb  vdd 0  sg13g2_inv_2
Xout_rampp ramp   ramp_n vdd 0  sg13g2_inv_2
Cw_ramp    ramp   0    20f    $ wire estimate to sink and TDC
Cg_ramp    ramp   0    10f    $ steering gates of the sink
Cg_rampn   ramp_n 0    10f    $ steering gates of the sink
VCLRS  clr_src  0   pwl(0 0 0.5n 0 0.56n {vdd} {clear_start} {vdd} {clear_start+60p} 0
+                       {clear_start+period} 0 {clear_start+period+60p} {vdd})
RCLR   clr_src  clr_n    1k
Xclock clk      clki     clkl vdd 0  lacramp_clock
Xctl   clki trip ramp clr_n key ck sync pd vdd 0  lacramp_tdcctl

Xstage0  p0       p14  key  vdd 0  sg13g2_nand2_2   $ ring stages 0 and 1, as in lacramp_ring
Xstage1  p1       p0   vdd  vdd 0  sg13g2_nand2_2
Xp14     p14      vdd  vdd 0       sg13g2_buf_1     $ holds the ring input high
Xclear   clear_n  key  vdd 0       sg13g2_buf_2     $ counter clear, as in lacramp_tdc
Cw_p0    p0       0    6f     $ capture bit and wire
Cw_p1    p1       0    6f
Cw_key   key      0    8f
Cw_ck    ck       0    25f
Cw_clear clear_n  0    8f
Cw_sync  sync     0    12f    $ wire and the logic's SYNC input

.control
set num_threads=1
save v(vdd) v(hold_src) v(trip) v(sync) v(clkl)

* ------------------------------------------------------------------------------
* Trials
* ------------------------------------------------------------------------------
* Edge 3 of the run takes or misses each trip, and SYNC is read at edge 3
* plus three quarters of a period, half a period after the falling edge that
* passes the decision on. Trials 1 and 2 aim 700 ps before and 100 ps after
* edge 3, which brackets the decision at every corner, and the bracket of
* measured trip times is then halved down to 1 ps. Each trial is aimed with
* the delay of the one before, because a trip lands up to 1 ps from its aim.
*
* The comparator's delay from the source's threshold crossing to the trip
* depends on its own switching over the last 100 ns or so, through VBP.
* Trial 0 therefore runs a second conversion 13 periods after the first:
* RAMP falls at edge 3 and rises again, and KEY is cleared at edge 4, as
* CLR_N clears it at kf + 1, so that the comparator wakes nine periods
* before the second crossing, as before each trip of the edge bench. It
* gives the delay from rest and after a wake. Every vector that outlives a
* run is made here, because one first made after a run belongs to that
* run's plot. A short first run finds the logic clock's edge 0, which times
* RAMP.
let period = 5.7693e-9
let tfirst = 2e-9
let lead = 10e-9
let pitch = 13 * period
let edge = tfirst + 3 * period
let tread = edge + 0.75 * period
let tend = tread + 0.1e-9
let most = 16
let delay = 5.5e-9
let rest_delay = 0
let repeat_delay = 0
let aim = -300e-12
let start = 0
let second = 1e-6
let clear_start = 1e-6
let trials = 0
let searching = 1
let x_made = -1
let x_missed = 1
let have_made = 0
let have_missed = 0
let x = 0
let made = 0
let tclk = -1
let rise = 0
let fall = 1e-6
let again = 1.1e-6
let tpre = tfirst + 1.5 * period
tran 10p $&tpre 0 100p
let half = v(vdd)[0] / 2
meas tran tclk when v(clkl)=$&half rise=2
if tclk lt 0
  echo "error: no edge 0 of the logic clock"
  quit 1
end
let rise = tclk + 1e-9
while searching
  let start = edge + aim - delay - lead
  let tlast = tend
  if trials eq 0
    let second = start + pitch
    let fall = tclk + 3 * period + 1e-9
    let again = tclk + pitch + 1e-9
    let clear_start = tclk + 4 * period + 1e-9
    let tlast = second + lead + delay + 1e-9
  else
    let second = 1e-6
    let fall = 1e-6
    let again = 1.1e-6
    let clear_start = 1e-6
  end
  alterparam ramp_start = $&start
  alterparam second = $&second
  alterparam clear_start = $&clear_start
  alterparam ramp_rise = $&rise
  alterparam ramp_fall = $&fall
  alterparam ramp_again = $&again
  reset
  tran 10p $&tlast 0 100p
  let half = v(vdd)[0] / 2
  let tcross = -1
  meas tran tcross when v(hold_src)=0.35 fall=1
  let ttrip = -1
  meas tran ttrip when v(trip)=$&half rise=1
  let before = -9
  meas tran before find v(sync) at=$&edge
  let level = -9
  meas tran level find v(sync) at=$&tread
  if tcross lt 0 or ttrip lt 0 or before lt -1 or level lt -1
    echo "error: no threshold crossing, trip or SYNC level in trial $&trials"
    quit 1
  end
  if before gt half
    echo "error: SYNC rose before edge 3 in trial $&trials"
    quit 1
  end
  let x = ttrip - edge
  let made = level gt half
  let x_ps = x * 1e12
  let aim_ps = aim * 1e12
  echo "trial $&trials: aim $&aim_ps ps, trip $&x_ps ps from edge 3, made $&made"
  let delay = ttrip - tcross
  if trials eq 0
    let tcross_next = -1
    meas tran tcross_next when v(hold_src)=0.35 fall=2
    let ttrip_next = -1
    meas tran ttrip_next when v(trip)=$&half rise=2
    if tcross_next lt 0 or ttrip_next lt 0
      echo "error: no second threshold crossing or trip in trial 0"
      quit 1
    end
    let rest_delay = delay
    let repeat_delay = ttrip_next - tcross_next
  end
  if made
    let have_made = 1
    if x gt x_made
      let x_made = x
    end
  else
    let have_missed = 1
    if x lt x_missed
      let x_missed = x
    end
  end
  let trials = trials + 1

  * next aim
  if trials eq 1
    let aim = -700e-12
  end
  if trials eq 2
    let aim = 100e-12
  end
  if trials ge 3
    if have_made eq 0 or have_missed eq 0
      echo "error: trips 700 ps before and 100 ps after edge 3 fell on one side of the decision"
      quit 1
    end
    if x_made ge x_missed
      echo "error: a trip that edge 3 took lies after one that it missed"
      quit 1
    end
    if (x_missed - x_made) le 1e-12
      let searching = 0
    else
      let aim = (x_made + x_missed) / 2
    end
  end
  if searching and (trials ge most)
    echo "error: the decision point was not found within $&most trials"
    quit 1
  end
end

let decision_ps = (x_made + x_missed) / 2 * 1e12
let bracket_ps = (x_missed - x_made) * 1e12
let delay_ns = rest_delay * 1e9
let repeat_ns = repeat_delay * 1e9
echo "probe_trials = $&trials"
echo "probe_delay_ns = $&delay_ns"
echo "probe_repeat_delay_ns = $&repeat_ns"
echo "probe_bracket_ps = $&bracket_ps"
echo "decision_probe_ps = $&decision_ps"
rusage time
.endc
.end
