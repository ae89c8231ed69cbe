lacramp convert bench: 0.30 V under range, then 0.40, 0.65 and 0.90 V back to back
* ==============================================================================
* convert.sp   Whole converter, four conversions back to back
* ==============================================================================

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The first conversion takes 0.30 V, below the threshold, so the comparator
* has tripped before RAMP rises and the conversion ends at kf = 2, with a
* code near the offset. 0.40 V arrives one and a half periods after its edge
* 0, 0.65 V two periods after the edge 0 of the 0.40 V conversion (eleven
* periods after the first) and 0.90 V seventeen periods after that. At every
* corner each step falls while the switch is open, so each conversion tracks
* its step from the previous residue.
VINS   vin_src  0   pwl(0 0.30 {tstart+1.5*period} 0.30 {tstart+1.5*period+1n} 0.40
+                       {tstart+13*period} 0.40 {tstart+13*period+1n} 0.65
+                       {tstart+28*period} 0.65 {tstart+28*period+1n} 0.90)
RIN    vin_src  vin      500

* Steps of at most 50 ps, half those of the other converter benches. At the
* typical corner on the extracted core the INL figure was 0.25 LSB with
* reltol and step both halved and both quartered, 0.00 with 1e-3 and 100 ps,
* and 0.44 with 1e-3 and 50 ps: within 0.2 LSB of the converged figure at
* 13 % less CPU than halving both.

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
let period = 5.7693e-9
let tfirst = 2e-9
let step = 2 * period
let tfourth = -1
stop when time gt 1n
tran 10p 645n 0 50p
let half = vdd[length(vdd) - 1] / 2

* The run ends two periods after the fourth strobe, which it polls for every
* two periods, so that no corner runs on past its last conversion. The
* strobe comes three to four periods after the trip, so the ring's reset is
* still seen to five periods after the trip.
let polls = 0
while tfourth lt 0
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 60
    echo "error: no fourth strobe within 120 periods"
    quit 1
  end
  let tfourth = -1
  meas tran tfourth when v(valid)=$&half rise=4
end
let step = tfourth + 2 * period - time[length(time) - 1]
.include $ROOT/benches/lib/advance.inc
rusage time

let tend = time[length(time) - 1]
shell rm -f codes.txt
let worst_ring = 0

* ------------------------------------------------------------------------------
* Each conversion
* ------------------------------------------------------------------------------
let nth = 1
foreach label 030 040 065 090
.include $ROOT/benches/lib/conversion.inc
  if nth gt 1
    echo "$label $&dout $&dfrac $&errbit" >> codes.txt
  end
  echo "dout_$label = $&dout"
  echo "dfrac_$label = $&dfrac"
  echo "err_$label = $&errbit"
  echo "t_conv_ns_$label = $&tconv"
  echo "ring_periods_$label = $&ring"
  let trip_ns = (ttrip - tedge0) * 1e9
  echo "trip_ns_$label = $&trip_ns"
  let code_$label = code
  let dout_$label = dout
  let err_$label = errbit
  if ring gt worst_ring
    let worst_ring = ring
  end

  * tracking error at edge 0
  let vhold = -1
  let vpin = -1
  meas tran vhold find v(xdut.xcore.hold) at=$&tedge0
  meas tran vpin find v(vin) at=$&tedge0
  let track = (vhold - vpin) * 1e6
  echo "track_err_uv_$label = $&track"

  let nth = nth + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let gain = (code_090 - code_040) / 853.33

* under range: ERR low, a code below that of 0.40 V, and one strobe before
* the next edge 0
let under = 0
if err_030 ne 0
  let under = under + 1
end
if dout_030 ge dout_040
  let under = under + 1
end
let second_edge0 = -1
let second_valid = -1
meas tran second_edge0 when v(xdut.trk)=$&half fall=2
meas tran second_valid when v(valid)=$&half rise=2
if second_valid lt second_edge0
  let under = under + 1
end
echo "under_range_faults = $&under"
echo "code_065 = $&dout_065"
echo "gain = $&gain"
echo "ring_periods = $&worst_ring"
.endc
.end
