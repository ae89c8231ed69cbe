lacramp single conversion of the input vin
* ==============================================================================
* single.sp   One conversion of the input vin
* ==============================================================================
* make convert sets vin through signoff sim --at vin=VOLTS. The default is
* for a run by hand.

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

.param vin = 0.65
VINS   vin_src  0        {vin}
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
let period = 5.7693e-9
let tfirst = 2e-9
let step = period
* Steps of at most 100 ps: on the slow approach to a trip, longer steps ran
* into the comparator's regeneration and stopped the run (timestep too small).
stop when time gt 230n
tran 10p 340n 0 100p
let half = v(vdd)[0] / 2

* ------------------------------------------------------------------------------
* On to the strobe
* ------------------------------------------------------------------------------
* Every run lasts at least 230 ns, so the conversion of 0.65 V at typical
* costs what it always has. A later strobe, above about 0.8 V, is polled
* for every period. The latest comes some 244 ns after edge 0, near 298 ns.
let tvalid = -1
meas tran tvalid when v(valid)=$&half rise=1
let tend = time[length(time) - 1]
let polls = 0
while tvalid lt 0 or tend lt tvalid + period
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 20
    echo "error: no strobe within 20 periods after 230 ns"
    quit 1
  end
  let tvalid = -1
  meas tran tvalid when v(valid)=$&half rise=1
  let tend = time[length(time) - 1]
end

* ------------------------------------------------------------------------------
* Word and conversion time
* ------------------------------------------------------------------------------
* An input above full scale never trips before its timeout, so no trip is
* asked for here.
let ttrk = -1
meas tran ttrk when v(xdut.trk)=$&half fall=1
if ttrk lt 0 or ttrk gt tvalid
  echo "error: no edge 0 before the strobe (TRK $&ttrk, VALID $&tvalid)"
  quit 1
end
let tedge0 = tfirst + floor((ttrk - tfirst) / period) * period
let tconv = (tvalid - tedge0) * 1e9
.include $ROOT/benches/lib/word.inc
echo "code = $&code"
echo "dout = $&dout"
echo "dfrac = $&dfrac"
echo "err = $&errbit"
echo "t_conv_ns = $&tconv"
.endc
.end
