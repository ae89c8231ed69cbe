lacramp edge bench: trips aimed at the synchroniser's decision point and at a clock edge
* ==============================================================================
* edge.sp   Comparator, TDC and controller on a timed ramp
* ==============================================================================
* benches/edge.py runs benches/edge_probe.sp first and writes what it finds
* below: the decision point in seconds from the clock edge (DECISION_POINT)
* and the comparator's delay from the source's threshold crossing to the
* trip, from rest (REST_DELAY) and as it wakes between conversions
* (REPEAT_DELAY).

.include $ROOT/spice/lacramp_tdc.sp
.include $ROOT/spice/lacramp_timing.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/front.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Converter on a driven hold node
* ------------------------------------------------------------------------------
* The switch and the sink are left out, and their gates stay on the logic
* outputs as loads.
.subckt edge_converter HOLD VTH IBIAS CLK RST_N CONV
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS
Xfront   HOLD VTH IBIAS TRIP PD RAMP_N VDD VSS  edge_front
Xtiming  CLK RST_N CONV TRIP PD TRK TRK_N RAMP RAMP_N
+        DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+        DFRAC0 DFRAC1 DFRAC2 VALID ERR VDD VSS  lacramp_timing
Cg_trk    TRK     VSS  190f   $ switch gates XSN and XDP
Cg_trkn   TRK_N   VSS  210f   $ switch gates XSP and XDN
Cg_ramp   RAMP    VSS  10f    $ steering gates of the sink
Cg_rampn  RAMP_N  VSS  10f    $ steering gates of the sink
.ends edge_converter

* The control script writes the ramp of each conversion.
VHOLDS hold_src 0   pwl(0 0.3825 1 0.3825)
RHOLD  hold_src hold     500

XDUT hold vth ibias clk rst_n conv
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dfrac0 dfrac1 dfrac2 valid err vdd 0  edge_converter

.include $ROOT/benches/lib/loads.sp

.control
set num_threads=1
save v(vdd) v(hold_src) v(valid) v(err) v(dfrac0) v(dfrac1) v(dfrac2)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(xdut.trip) v(xdut.ramp) v(xdut.trk) v(xdut.xtiming.sync)
+ v(xdut.xtiming.xtdc.p0) v(xdut.xtiming.xtdc.p1) v(xdut.xtiming.xtdc.p2)
+ v(xdut.xtiming.xtdc.p3) v(xdut.xtiming.xtdc.p4) v(xdut.xtiming.xtdc.p5)
+ v(xdut.xtiming.xtdc.p6) v(xdut.xtiming.xtdc.p7) v(xdut.xtiming.xtdc.p8)
+ v(xdut.xtiming.xtdc.p9) v(xdut.xtiming.xtdc.p10) v(xdut.xtiming.xtdc.p11)
+ v(xdut.xtiming.xtdc.p12) v(xdut.xtiming.xtdc.p13) v(xdut.xtiming.xtdc.p14)

* ------------------------------------------------------------------------------
* Ramp and aims
* ------------------------------------------------------------------------------
* Each conversion's ramp holds 0.3825 V, falls at 3.25 V/us through 0.35 V
* 10 ns after it starts, stops 10 ns after that and rises back 4 periods
* after the crossing, as in the probe. Each trip is aimed at edge 2 after
* its conversion's edge 0, so kf is 3 or 4 and a cycle 12 or 13 periods.
* Edge 1 is too early: the comparator holds its first stage until RAMP
* rises, and its delay of some 5 ns from the crossing then ends after the
* decision point of edge 1.
*
* The comparator's delay follows its own switching over the last 100 ns or
* so, through VBP. It is off from a trip to kf + 1, eight periods before the
* next edge 0, so with every trip at edge 2 it has been awake for the same
* time before each trip. It still trips some 5 ps later at typical after a
* conversion whose edge 2 took the trip than after one that missed it, and
* stays off for a period less. The first trip is aimed with the probe's
* delay from rest, and each later one with the delay of the latest trip
* that followed a conversion ending the same way as the one before it, or
* else of the trip before it, the second corrected by the probe's
* difference between a trip after a wake and one from rest. A trip then
* lands a few ps from its aim, where the probe's delays alone put it up to
* 65 ps off at the slow corner.
*
* The trips near the decision come first. The first is aimed 1.25 ps after
* the probe's decision point. Each later one bisects the closest trips on
* either side of the decision, or, where they all fell on one side, aims at
* the probe's decision point again or 5 ps beyond the trips, whichever lies
* further, until a trip that its edge took and one that it missed lie
* within 5 ps of each other. The last two trips lie 50 ps either side of
* edge 2, aimed with a settled delay, and must land within 100 ps of it.
let period = 5.7693e-9
let tfirst = 2e-9
let lead = 10e-9
let tail = 10e-9
let back = 4 * period
let slope = 3.25e6
let v_top = 0.35 + slope * lead
let v_bottom = 0.35 - slope * tail
let x_point = DECISION_POINT
let rest_delay = REST_DELAY
let delay = rest_delay
let repeat_delay = REPEAT_DELAY
let spacing = 2.5e-12
let window = 5e-12
let most = 8

let aim = vector(most)
let target = vector(most)
let xtrip = vector(most)
let made = vector(most)
let edge0 = vector(most)
let near = vector(most)
let delays = vector(most)
let aim[0] = x_point + spacing / 2
let target[0] = 2
let edge0[0] = tfirst + 9 * period
let total = 0
let aiming = 1
let searching = 1
let edge_trips = 0
let have_pair = 0
let t_cross = edge0[0] + target[0] * period + aim[0] - delay
let t_start = t_cross - lead
let t_end = t_cross + tail
let t_back = t_cross + back
let t_top = t_back + 1e-9
alter @vholds[pwl] = [ 0 $&v_top $&t_start $&v_top $&t_end $&v_bottom $&t_back $&v_bottom $&t_top $&v_top ]

* ------------------------------------------------------------------------------
* Conversion by conversion
* ------------------------------------------------------------------------------
* The run stops 1.75 periods after the edge that the trip is aimed at, when
* SYNC has risen half a period after whichever edge took it, and the next
* ramp is written from what that conversion did.
let tstop = edge0[0] + (target[0] + 1.75) * period
set tstopv = "$&tstop"
stop when time gt $tstopv
tran 10p 2u 0 100p
let half = vdd[length(vdd) - 1] / 2
let c = 0
while aiming
  let nth = c + 1
  let tnow = time[length(time) - 1]
  let ttrk = -1
  meas tran ttrk when v(xdut.trk)=$&half fall=$&nth
  if ttrk lt 0
    echo "error: conversion $&nth has no edge 0"
    quit 1
  end
  let tedge0 = tfirst + floor((ttrk - tfirst) / period) * period
  if abs(tedge0 - edge0[c]) gt period / 2
    echo "error: edge 0 of conversion $&nth is not where its ramp was aimed"
    quit 1
  end
  let ttrip = -1
  meas tran ttrip when v(xdut.trip)=$&half rise=1 from=$&tedge0
  let tsync = -1
  meas tran tsync when v(xdut.xtiming.sync)=$&half rise=1 from=$&tedge0
  if ttrip lt 0 or tsync lt 0
    echo "error: conversion $&nth has no trip or no SYNC by $&tnow s"
    quit 1
  end
  let edge = target[c]
  let taken = floor((tsync - tedge0) / period)
  if taken lt edge or taken gt edge + 1
    echo "error: SYNC of conversion $&nth rose outside the two periods after edge $&edge"
    quit 1
  end
  let made[c] = taken eq edge
  let xtrip[c] = ttrip - (tedge0 + edge * period)
  let near[c] = searching
  let delays[c] = ttrip - t_cross
  let delay = delays[c]
  if c eq 0
    let delay = delay + repeat_delay - rest_delay
  end

  * the next trip's delay follows whether this conversion's edge took its
  * trip, so it is taken from the latest trip after a conversion that ended
  * the same way
  let m = c
  let found = 0
  while (m ge 1) and (found eq 0)
    if made[m - 1] eq made[c]
      let delay = delays[m]
      let found = 1
    end
    let m = m - 1
  end
  let kf = edge + 2 - made[c]
  let total = nth
  let aim_ps = aim[c] * 1e12
  let x_ps = xtrip[c] * 1e12
  let made_c = made[c]
  echo "aimed $&nth: edge $&edge, aim $&aim_ps ps, trip $&x_ps ps, made $&made_c"

  * pairs across the decision, and the closest trips on either side
  let have_pair = 0
  let latest_made = -1
  let earliest_missed = 1
  let i = 0
  while i le c
    if near[i] and made[i] and (xtrip[i] gt latest_made)
      let latest_made = xtrip[i]
    end
    if near[i] and (made[i] eq 0) and (xtrip[i] lt earliest_missed)
      let earliest_missed = xtrip[i]
    end
    let j = 0
    while j le c
      if near[i] and near[j] and made[i] and (made[j] eq 0) and (abs(xtrip[j] - xtrip[i]) le window)
        let have_pair = 1
      end
      let j = j + 1
    end
    let i = i + 1
  end

  * next aim
  if searching and have_pair
    let searching = 0
  end
  if searching and (c ge most - 3)
    echo "error: no trips within 5 ps of each other on either side of the decision after $&nth conversions"
    quit 1
  end
  if searching
    if earliest_missed gt 0.5
      let aim[c + 1] = latest_made + 2 * spacing
      if x_point + spacing / 2 gt aim[c + 1]
        let aim[c + 1] = x_point + spacing / 2
      end
    else
      if latest_made lt -0.5
        let aim[c + 1] = earliest_missed - 2 * spacing
        if x_point - spacing / 2 lt aim[c + 1]
          let aim[c + 1] = x_point - spacing / 2
        end
      else
        let aim[c + 1] = (latest_made + earliest_missed) / 2
      end
    end
  else
    if edge_trips gt 0 and (abs(xtrip[c]) gt 100e-12)
      echo "error: trip $&nth lies $&x_ps ps from edge $&edge, not within 100 ps of it"
      quit 1
    end
    let aiming = edge_trips lt 2
    if edge_trips eq 0
      let aim[c + 1] = -50e-12
    end
    if edge_trips eq 1
      let aim[c + 1] = 50e-12
    end
    let edge_trips = edge_trips + 1
  end

  if aiming
    if t_end gt tnow
      echo "error: the ramp of conversion $&nth had not ended by $&tnow s"
      quit 1
    end
    let target[c + 1] = edge
    let edge0[c + 1] = tedge0 + (kf + 9) * period
    let t_back_now = t_back
    let t_top_now = t_top
    let t_cross = edge0[c + 1] + target[c + 1] * period + aim[c + 1] - delay
    let t_start = t_cross - lead
    let t_end = t_cross + tail
    let t_back = t_cross + back
    let t_top = t_back + 1e-9
    alter @vholds[pwl] = [ 0 $&v_bottom $&t_back_now $&v_bottom $&t_top_now $&v_top $&t_start $&v_top $&t_end $&v_bottom $&t_back $&v_bottom $&t_top $&v_top ]
    let step = edge0[c + 1] + (target[c + 1] + 1.75) * period - tnow
  else
    let step = tedge0 + (kf + 3.8) * period - tnow
  end
.include $ROOT/benches/lib/advance.inc
  let c = c + 1
end
rusage all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Trip times count from the edge that each trip is aimed at. The decision
* point lies between the latest trip that its edge took and the earliest
* that its edge missed. The code step compares each trip that its edge took
* with each that its edge missed within 5 ps of it, after taking out the
* code that the time between them is worth from their own edges 0, 32 LSB
* a period. The same difference between the last two trips, either side of
* the clock edge, is printed as well.
let tend = time[length(time) - 1]
let codes = vector(total)
let worst_ring = 0
let c = 0
while c lt total
  let nth = c + 1
.include $ROOT/benches/lib/conversion.inc
  let codes[c] = code
  let aim_ps = aim[c] * 1e12
  let x_ps = xtrip[c] * 1e12
  let made_c = made[c]
  let edge = target[c]
  echo "conversion $&nth: edge $&edge, aim $&aim_ps ps, trip $&x_ps ps, made $&made_c, dout $&dout, dfrac $&dfrac, err $&errbit, ring $&ring periods"
  if ring gt worst_ring
    let worst_ring = ring
  end
  let c = c + 1
end

let latest_made = -1
let earliest_missed = 1
let code_step = -1
let closest = 1
let i = 0
while i lt total
  if near[i] and made[i] and (xtrip[i] gt latest_made)
    let latest_made = xtrip[i]
  end
  if near[i] and (made[i] eq 0) and (xtrip[i] lt earliest_missed)
    let earliest_missed = xtrip[i]
  end
  let j = 0
  while j lt total
    if near[i] and near[j] and made[i] and (made[j] eq 0)
      let apart = xtrip[j] - xtrip[i]
      if abs(apart) le window
        let between = xtrip[j] - xtrip[i] + (target[j] - target[i]) * period
        let jump = abs(codes[j] - codes[i] - 32 * between / period)
        if jump gt code_step
          let code_step = jump
        end
        if abs(apart) lt closest
          let closest = abs(apart)
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
if (latest_made lt -0.5) or (earliest_missed gt 0.5) or (code_step lt 0)
  echo "error: no trips within 5 ps of each other on either side of the decision"
  quit 1
end
let early = total - 2
let late = total - 1
let between = xtrip[late] - xtrip[early] + (target[late] - target[early]) * period
let edge_step = abs(codes[late] - codes[early] - 32 * between / period)
let decision_ps = (latest_made + earliest_missed) / 2 * 1e12
let overlap_ps = (latest_made - earliest_missed) * 1e12
let pair_ps = closest * 1e12
let delay_ns = delay * 1e9
echo "conversions = $&total"
echo "comparator_delay_ns = $&delay_ns"
echo "decision_ps = $&decision_ps"
echo "decision_overlap_ps = $&overlap_ps"
echo "pair_apart_ps = $&pair_ps"
echo "edge_code_step_lsb = $&edge_step"
echo "code_step_lsb = $&code_step"
echo "ring_periods = $&worst_ring"
.endc
.end
