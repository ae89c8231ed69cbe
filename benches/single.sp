lacramp single conversion of 0.65 V
* ==============================================================================
* single.sp   One conversion of 0.65 V
* ==============================================================================

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

VINS   vin_src  0        0.65
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
* Steps of at most 100 ps: on the slow approach to a trip, longer steps ran
* into the comparator's regeneration and stopped the run (timestep too small).
tran 10p 230n 0 100p
let half = v(vdd)[0] / 2
let period = 5.7693e-9
let tfirst = 2e-9
let tend = time[length(time) - 1]
let nth = 1
.include $ROOT/benches/lib/conversion.inc
echo "code = $&code"
echo "dout = $&dout"
echo "dfrac = $&dfrac"
echo "err = $&errbit"
echo "t_conv_ns = $&tconv"
.endc
.end
