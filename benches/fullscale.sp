lacramp fullscale bench: 0.95 V and trips on either side of the last converting edge
* ==============================================================================
* fullscale.sp   Full scale, last converting edge and timeout
* ==============================================================================

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Conversion 1 takes 0.95 V. The control script stops at its trip and, from
* the slope and trip time measured there, places the trip of conversion 2 a
* quarter period before edge 38 (kf = 39, the last converting edge) and the
* trip of conversion 3 a quarter period after it (a timeout). Each new input
* arrives while the switch is open.
VINS   vin_src  0   pwl(0 0.95 1 0.95)
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
save v(xdut.xtiming.xtdc.key)
let period = 5.7693e-9
let tfirst = 2e-9
let step = period / 2
stop when time gt 1n
* Steps of at most 100 ps. On the slow approach to a trip longer steps ran
* into the comparator's regeneration and stopped the run (timestep too
* small), at 200 ps too, near the last converting edge at typical.
tran 10p 1.3u 0 100p
let half = vdd[length(vdd) - 1] / 2

* ------------------------------------------------------------------------------
* Up to the trip of conversion 1
* ------------------------------------------------------------------------------
* TRIP is high only from a trip until KEY turns the comparator off, but KEY
* stays high until kf + 1, so a poll of KEY every half period sees each trip
* at least 1.5 periods before then. Each rise of KEY counts as a trip.
let trips = 0
let trace = v(xdut.xtiming.xtdc.key)
let was_high = trace[length(trace) - 1] gt half
let polls = 0
while trips lt 1
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 300
    echo "error: conversion 1 did not trip"
    quit 1
  end
  let trace = v(xdut.xtiming.xtdc.key)
  let is_high = trace[length(trace) - 1] gt half
  if is_high gt was_high
    let trips = trips + 1
  end
  let was_high = is_high
end

* slope and trip time of the 0.95 V conversion
let tnow = time[length(time) - 1]
let ttrk = -1
meas tran ttrk when v(xdut.trk)=$&half fall=1
let tedge0 = tfirst + floor((ttrk - tfirst) / period) * period
let ttrip = -1
meas tran ttrip when v(xdut.trip)=$&half rise=1 from=$&ttrk
let ta = tedge0 + 4 * period
let tb = ttrip - 2 * period
let hold_a = -1
let hold_b = -1
meas tran hold_a find v(xdut.xcore.hold) at=$&ta
meas tran hold_b find v(xdut.xcore.hold) at=$&tb
let slope = (hold_a - hold_b) / (tb - ta)
let tau = ttrip - tedge0
let vin_before = 0.95 + slope * (37.75 * period - tau)
let vin_after = 0.95 + slope * (38.25 * period - tau)
let slope_vus = slope * 1e-6
echo "slope_v_per_us = $&slope_vus"
echo "vin_before = $&vin_before"
echo "vin_after = $&vin_after"
* trip of the 0.95 V conversion in periods after its edge 0, against 38
let trip_periods_095 = tau / period
echo "trip_periods_095 = $&trip_periods_095"

* conversion 2 input, while the switch is still open
let t2 = tnow + 0.2e-9
let t2b = t2 + 1e-9
alter @vins[pwl] = [ 0 0.95 $&t2 0.95 $&t2b $&vin_before ]

* conversion 3 input, one period after edge 0 of conversion 2
let seen_high = 0
let polls = 0
let done = 0
while done eq 0
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 40
    echo "error: conversion 2 did not start"
    quit 1
  end
  let trace = v(xdut.trk)
  let level = trace[length(trace) - 1]
  if level gt half
    let seen_high = 1
  end
  if seen_high and level lt half
    let done = 1
  end
end
let tnow3 = time[length(time) - 1]
let t3 = tnow3 + period
let t3b = t3 + 1e-9
alter @vins[pwl] = [ 0 0.95 $&t2 0.95 $&t2b $&vin_before $&t3 $&vin_before $&t3b $&vin_after ]

* on to five periods past the timeout strobe of conversion 3 (edge 40 after
* its edge 0 at kf + 9 = 48 periods after that of conversion 2)
let step = tnow3 + 93 * period - time[length(time) - 1]
.include $ROOT/benches/lib/advance.inc
rusage time

* ------------------------------------------------------------------------------
* Each conversion
* ------------------------------------------------------------------------------
let tend = time[length(time) - 1]
let worst_conv = 0
let worst_ring = 0
let nth = 1
foreach label 095 before after
.include $ROOT/benches/lib/conversion.inc
  echo "dout_$label = $&dout"
  echo "dfrac_$label = $&dfrac"
  echo "err_$label = $&errbit"
  echo "t_conv_ns_$label = $&tconv"
  echo "ring_periods_$label = $&ring"
  let code_$label = code
  let tau_$label = ttrip - tedge0
  let dout_$label = dout
  let err_$label = errbit
  if tconv gt worst_conv
    let worst_conv = tconv
  end
  if ring gt worst_ring
    let worst_ring = ring
  end
  let nth = nth + 1
end

* ------------------------------------------------------------------------------
* Last converting edge against the 0.95 V code
* ------------------------------------------------------------------------------
* The last-edge code must exceed the 0.95 V code by what the time between
* their trips is worth, 32 LSB a period.
let missed = 0
if dout_095 eq 2047 or err_095 eq 1
  let missed = missed + 1
end
if dout_before eq 2047 or err_before eq 1
  let missed = missed + 1
end
echo "fs_missed = $&missed"
if missed eq 0
  let line_before = code_095 + 32 * (tau_before - tau_095) / period
  let line_err = abs(code_before - line_before)
  echo "fs_line_err_lsb = $&line_err"
end

* ------------------------------------------------------------------------------
* Timeout: one strobe, code 2047, ERR low
* ------------------------------------------------------------------------------
let faults = 0
if dout_after ne 2047 or err_after eq 1
  let faults = faults + 1
end
let extra_valid = -1
meas tran extra_valid when v(valid)=$&half rise=4
if extra_valid gt 0
  let faults = faults + 1
end
echo "timeout_faults = $&faults"

echo "t_conv_ns = $&worst_conv"
echo "ring_periods = $&worst_ring"
.endc
.end
