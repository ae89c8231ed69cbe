lacramp edge bench: trips at the synchroniser's decision point and near a clock edge
* ==============================================================================
* edge.sp   Trips bisected onto the synchroniser decision point
* ==============================================================================

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Conversion 1 takes 0.40 V and gives the slope and trip time. Every later
* input is set by the control script while the previous conversion's switch
* is open, so that its trip falls near edge 3 after its own edge 0: nine
* conversions bisect onto the point where the synchroniser stops making edge
* 3, and six more place trips 2 ps and 20 ps either side of that point and
* 50 ps either side of the clock edge itself.
VINS   vin_src  0   pwl(0 0.40 1 0.40)
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
save v(xdut.sync)
let period = 5.7693e-9
let tfirst = 2e-9
let target = 3
let steps = 9
let step = period / 2

* offsets of the placed trips from the decision point (0 to 3) or from the
* clock edge (4 and 5)
let offset = vector(6)
let offset[0] = -20e-12
let offset[1] = -2e-12
let offset[2] = 2e-12
let offset[3] = 20e-12
let offset[4] = -50e-12
let offset[5] = 50e-12

* ------------------------------------------------------------------------------
* Conversion by conversion
* ------------------------------------------------------------------------------
* SYNC is high from m + 1/2 to kf + 1 = m + 2. A poll every half period sees
* it rise by m + 1.25, which leaves the step to the next input time to settle
* before the switch closes.
let total = 1 + steps + 6
let vin = vector(total)
let vin[0] = 0.40
let made = vector(total)
let xtrip = vector(total)
let vnow = 0.40
stop when time gt 1n
tran 10p 1.6u 0 1n
let half = vdd[length(vdd) - 1] / 2
let trace = v(xdut.sync)
let was_high = trace[length(trace) - 1] gt half
let polls = 0
let c = 0
while c lt total
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 600
    echo "error: conversion $&c did not synchronise"
    quit 1
  end
  let trace = v(xdut.sync)
  let is_high = trace[length(trace) - 1] gt half
  let rising = is_high gt was_high
  let was_high = is_high
  if rising
    let nth = c + 1
    let tnow = time[length(time) - 1]
    let ttrk = -1
    meas tran ttrk when v(xdut.trk)=$&half fall=$&nth
    let tedge0 = tfirst + floor((ttrk - tfirst) / period) * period
    let ttrip = -1
    meas tran ttrip when v(xdut.trip)=$&half rise=$&nth
    let tsync = -1
    meas tran tsync when v(xdut.sync)=$&half rise=$&nth
    let made[c] = floor((tsync - tedge0) / period) eq target
    let xtrip[c] = ttrip - (tedge0 + target * period)

    * slope and first bracket from conversion 1
    if c eq 0
      let ta = tedge0 + period
      let tb = ttrip - 0.5 * period
      let hold_a = -1
      let hold_b = -1
      meas tran hold_a find v(xdut.xcore.hold) at=$&ta
      meas tran hold_b find v(xdut.xcore.hold) at=$&tb
      let slope = (hold_a - hold_b) / (tb - ta)
      let v_low = 0.40 + slope * (-500e-12 - xtrip[0])
      let v_high = 0.40 + slope * (150e-12 - xtrip[0])
      echo "slope_v_per_us = $&slope"
    end

    * a trip that made the edge was early, so the input may rise
    if c gt 0 and c le steps
      if made[c]
        let v_low = vin[c]
      else
        let v_high = vin[c]
      end
    end
    let v_point = (v_low + v_high) / 2
    let x_point = xtrip[0] + (v_point - 0.40) / slope

    if c lt total - 1
      if c lt steps
        let vnext = v_point
      else
        let placed = c - steps
        if placed lt 4
          let vnext = v_point + slope * offset[placed]
        else
          let vnext = v_point + slope * (offset[placed] - x_point)
        end
      end
      let vin[c + 1] = vnext
      let t_step = tnow + 0.2e-9
      let t_stepb = t_step + 1e-9
      alter @vins[pwl] = [ 0 $&vnow $&t_step $&vnow $&t_stepb $&vnext ]
      let vnow = vnext
    end
    let c = c + 1
  end
end

* last conversion through its strobe
let step = 8 * period
.include $ROOT/benches/lib/advance.inc
rusage time

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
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
let first = steps + 1
let step_2 = abs(codes[first + 2] - codes[first + 1])
let step_20 = abs(codes[first + 3] - codes[first])
let decision_ps = x_point * 1e12
echo "decision_ps = $&decision_ps"
echo "code_step_20ps_lsb = $&step_20"
echo "code_step_lsb = $&step_2"
echo "ring_periods = $&worst_ring"
.endc
.end
