lacramp edge bench: trips aimed at the synchroniser's decision point and near a clock edge
* ==============================================================================
* edge.sp   Whole converter, trips aimed at the decision point
* ==============================================================================
* benches/edge.py runs benches/edge_probe.sp first and writes what it finds
* below: the decision point in seconds from the clock edge (DECISION_POINT),
* the input whose trip lies 20 ps before it (FIRST_INPUT) and the slope from
* input to trip time in V/s (INPUT_SLOPE).

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Each conversion's input is set by the control script while the previous
* conversion's switch is open, so that its trip falls at an aimed time near
* edge 3 after its own edge 0: 20 ps either side of the decision point, then
* 50 ps either side of the clock edge itself. The same input
* gives trips some 10 ps apart from one conversion to the next at typical
* and up to 40 ps at the slow corner, with the history of the sink's filtered
* bias, so an input only aims a trip, and
* every figure is taken from the trip times measured. Each aim starts from
* the last conversion's input and trip with the probe's slope. Where no trip
* that edge 3 took lies within 10 ps of one that it did not, up to six more
* conversions aim at the middle of the closest such pair.
VINS   vin_src  0   pwl(0 FIRST_INPUT 1 FIRST_INPUT)
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
save v(xdut.xtiming.sync)
let period = 5.7693e-9
let tfirst = 2e-9
let target = 3
let step = period / 2
let x_point = DECISION_POINT
let slope = INPUT_SLOPE
let extra_most = 6
let most = 10

* aimed trips from the decision point (0, 1) or from the clock edge (2, 3);
* the first is aimed by the probe's input
let offset = vector(4)
let offset[0] = -20e-12
let offset[1] = 20e-12
let offset[2] = -50e-12
let offset[3] = 50e-12

* ------------------------------------------------------------------------------
* Conversion by conversion
* ------------------------------------------------------------------------------
* SYNC rises half a period and a clock-to-output delay after the edge that
* decides, and stays high to kf + 1. A poll every half period sees it rise
* early enough to step the input before the switch closes. An edge-3 decision
* ("made") gives SYNC between edges 3 and 4.
* aiming is cleared when the last conversion is running
let vin = vector(most)
let made = vector(most)
let xtrip = vector(most)
let vin[0] = FIRST_INPUT
let vnow = FIRST_INPUT
let aiming = 1
let placed = 1
let extra = 0
let x_next = 0
let vnext = FIRST_INPUT
let pair_apart = 1
let pair_made = 0
let pair_missed = 0
let near_made = -1
let near_missed = 1
stop when time gt 1n
* Steps of at most 200 ps, as in the full-scale bench (lacramp design notes,
* section 4.14).
tran 10p 2u 0 200p
let half = vdd[length(vdd) - 1] / 2
let trace = v(xdut.xtiming.sync)
let was_high = trace[length(trace) - 1] gt half
let polls = 0
let c = 0
while aiming
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 600
    echo "error: conversion $&c did not synchronise"
    quit 1
  end
  let trace = v(xdut.xtiming.sync)
  let is_high = trace[length(trace) - 1] gt half
  let rising = is_high gt was_high
  let was_high = is_high
  if rising
    let nth = c + 1
    let tnow = time[length(time) - 1]
    let ttrk = -1
    meas tran ttrk when v(xdut.trk)=$&half fall=$&nth
    let ttrip = -1
    meas tran ttrip when v(xdut.trip)=$&half rise=$&nth
    let tsync = -1
    meas tran tsync when v(xdut.xtiming.sync)=$&half rise=$&nth
    if ttrk lt 0 or ttrip lt 0 or tsync lt 0
      echo "error: conversion $&nth has no edge 0, trip or SYNC"
      quit 1
    end
    let tedge0 = tfirst + floor((ttrk - tfirst) / period) * period
    let made[c] = floor((tsync - tedge0) / period) eq target
    let xtrip[c] = ttrip - (tedge0 + target * period)

    * the closest pair across the decision so far, and the latest trip
    * that made edge 3 and the earliest that did not, near the decision
    let pair_apart = 1
    let near_made = -1
    let near_missed = 1
    let i = 0
    while i le c
      if abs(xtrip[i] - x_point) lt 300e-12
        if made[i] and (xtrip[i] gt near_made)
          let near_made = xtrip[i]
        end
        if (made[i] eq 0) and (xtrip[i] lt near_missed)
          let near_missed = xtrip[i]
        end
      end
      let j = 0
      while j le c
        if made[i] and (made[j] eq 0)
          let apart = abs(xtrip[j] - xtrip[i])
          if apart lt pair_apart
            let pair_apart = apart
            let pair_made = xtrip[i]
            let pair_missed = xtrip[j]
          end
        end
        let j = j + 1
      end
      let i = i + 1
    end

    * next aim: the rest of the four offsets, then the middle of the
    * closest pair, or 40 ps beyond the trips near the decision where
    * they all fell on one side of it
    if placed lt 4
      if placed lt 2
        let x_next = x_point + offset[placed]
      else
        let x_next = offset[placed]
      end
      let placed = placed + 1
    else
      if (pair_apart le 10e-12) or (extra ge extra_most)
        let aiming = 0
      else
        if near_made lt -0.5
          let x_next = near_missed - 40e-12
        else
          if near_missed gt 0.5
            let x_next = near_made + 40e-12
          else
            let x_next = (pair_made + pair_missed) / 2
          end
        end
        let extra = extra + 1
      end
    end
    if c ge most - 1 and aiming
      echo "error: the aims did not end within $&most conversions"
      quit 1
    end
    if aiming
      let vnext = vin[c] + slope * (x_next - xtrip[c])
      let vin[c + 1] = vnext
      let t_step = tnow + 0.2e-9
      let t_stepb = t_step + 1e-9
      alter @vins[pwl] = [ 0 $&vnow $&t_step $&vnow $&t_stepb $&vnext ]
      let vnow = vnext
    end
    let c = c + 1
  end
end
let total = c

* last conversion through its strobe, which comes at most three periods
* after SYNC is seen
let step = 5 * period
.include $ROOT/benches/lib/advance.inc
rusage time

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every conversion near edge 3 counts. The decision point lies between the
* latest trip that made edge 3 and the earliest that did not (the two overlap
* by the scatter of the decision itself). The code step compares each trip
* that made the edge with each that did not, within 10 ps of it, after taking
* out the code that the time between them is worth, 32 LSB a period. Where
* the scatter of the trips leaves no such pair after the extra aims, the
* pairs within 25 ps count instead, and the window used is printed. A pair
* within 25 ps must exist.
let tend = time[length(time) - 1]
let codes = vector(total)
let worst_ring = 0
let c = 0
while c lt total
  let nth = c + 1
.include $ROOT/benches/lib/conversion.inc
  let codes[c] = code
  let x_ps = xtrip[c] * 1e12
  let made_c = made[c]
  echo "conversion $&nth: trip $&x_ps ps from edge 3, made $&made_c, dout $&dout, dfrac $&dfrac, err $&errbit, ring $&ring periods"
  if ring gt worst_ring
    let worst_ring = ring
  end
  let c = c + 1
end
let latest_made = -1
let earliest_missed = 1
let step_2 = -1
let step_25 = -1
let i = 0
while i lt total
  let made_i = made[i]
  let x_i = xtrip[i]
  let code_i = codes[i]
  if made_i eq 1
    if x_i gt latest_made
      let latest_made = x_i
    end
  else
    if x_i lt earliest_missed
      let earliest_missed = x_i
    end
  end
  let j = 0
  while j lt total
    let made_j = made[j]
    let x_j = xtrip[j]
    let code_j = codes[j]
    if (made_i eq 1) and (made_j eq 0)
      let apart = x_j - x_i
      let jump = abs(code_j - code_i - 32 * apart / period)
      if (abs(apart) le 10e-12) and (jump gt step_2)
        let step_2 = jump
      end
      if (abs(apart) le 25e-12) and (jump gt step_25)
        let step_25 = jump
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
if (latest_made lt -0.5) or (earliest_missed gt 0.5)
  echo "error: no conversion on one side of the decision at edge 3"
  quit 1
end
let window_used = 10
if step_2 lt 0
  let step_2 = step_25
  let window_used = 25
end
if step_2 lt 0
  echo "error: no trips within 25 ps of each other either side of the decision"
  quit 1
end
let decision_ps = (latest_made + earliest_missed) / 2 * 1e12
let window_ps = (latest_made - earliest_missed) * 1e12
echo "conversions = $&total"
echo "decision_ps = $&decision_ps"
echo "decision_overlap_ps = $&window_ps"
echo "code_step_25ps_lsb = $&step_25"
echo "code_step_window_ps = $&window_used"
echo "code_step_lsb = $&step_2"
echo "ring_periods = $&worst_ring"
.endc
.end
