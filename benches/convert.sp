lacramp convert bench: 0.40, 0.65 and 0.90 V back to back
* ==============================================================================
* convert.sp   Whole converter, three conversions back to back
* ==============================================================================

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* 0.65 V arrives two periods after the first edge 0 and 0.90 V seventeen
* periods after it. At every corner both steps fall while the switch is open,
* so each conversion tracks its step from the previous residue.
VINS   vin_src  0   pwl(0 0.40 {tstart+2*period} 0.40 {tstart+2*period+1n} 0.65
+                       {tstart+17*period} 0.65 {tstart+17*period+1n} 0.90)
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
* Steps of at most 100 ps: on the slow approach to a trip, longer steps ran
* into the comparator's regeneration and stopped the run (timestep too small).
tran 10p 580n 0 100p
rusage time

let half = v(vdd)[0] / 2
let period = 5.7693e-9
let tfirst = 2e-9
let tend = time[length(time) - 1]
shell rm -f codes.txt
let worst_ring = 0

* ------------------------------------------------------------------------------
* Each conversion
* ------------------------------------------------------------------------------
let nth = 1
foreach label 040 065 090
.include $ROOT/benches/lib/conversion.inc
  echo "$label $&dout $&dfrac $&errbit" >> codes.txt
  echo "dout_$label = $&dout"
  echo "dfrac_$label = $&dfrac"
  echo "err_$label = $&errbit"
  echo "t_conv_ns_$label = $&tconv"
  echo "ring_periods_$label = $&ring"
  let code_$label = code
  let dout_$label = dout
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
echo "code_065 = $&dout_065"
echo "gain = $&gain"
echo "ring_periods = $&worst_ring"
.endc
.end
