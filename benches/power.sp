lacramp power bench, converter: back-to-back conversions at the bottom of the range
* ==============================================================================
* power.sp   Supply power of the converter around its logic
* ==============================================================================
* The converter with the co-simulated controller: front end, TDC and the
* cells at the logic boundary draw from VDD. The controller's own supply is
* taken by benches/power_logic.sp from the logic inputs recorded here.

.include $ROOT/benches/lib/harness.sp
.include $ROOT/spice/lacramp_ctrl_cosim.sp
.model lacramp_ctrl_vvp d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/lacramp_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Just above the threshold a conversion ends at about kf = 3 and the next edge
* 0 follows at kf + 9, the shortest cycle, so the ring, counters, capture and
* code path run most often per second here.
VINS   vin_src  0        0.36
RIN    vin_src  vin      500

.control
set num_threads=1
save v(vdd) i(vdd) v(xdut.trk) v(xdut.xtiming.clkl) v(xdut.xtiming.rstl)
+ v(xdut.xtiming.convl) v(xdut.xtiming.syncl) v(xdut.xtiming.ql0) v(xdut.xtiming.ql1)
+ v(xdut.xtiming.ql2) v(xdut.xtiming.ql3) v(xdut.xtiming.ql4) v(xdut.xtiming.ql5)
+ v(xdut.xtiming.ql6) v(xdut.xtiming.ql7) v(xdut.xtiming.ql8) v(xdut.xtiming.ql9)
+ v(xdut.xtiming.ql10) v(xdut.xtiming.ql11) v(xdut.xtiming.ql12) v(xdut.xtiming.ql13)
+ v(xdut.xtiming.ql14) v(xdut.xtiming.ql15) v(xdut.xtiming.ql16) v(xdut.xtiming.ql17)
+ v(xdut.xtiming.ql18) v(xdut.xtiming.ql19) v(xdut.xtiming.ql20) v(xdut.xtiming.ql21)
+ v(xdut.xtiming.ql22) v(xdut.xtiming.ql23) v(xdut.xtiming.ql24)
tran 10p 130n 0 100p
rusage time

* ------------------------------------------------------------------------------
* One whole cycle
* ------------------------------------------------------------------------------
* A cycle of kf + 9 periods holds the conversion from edge 0 to the load at
* kf + 3 and five periods of tracking. The window takes the five tracking
* periods before edge 0 of conversion 1, after reset, and that conversion
* through its load, so the controller's deck need not run into conversion 2.
let half = v(vdd)[0] / 2
let period = 5.7693e-9
let tfirst = 2e-9
let ttrk1 = -1
let ttrk2 = -1
meas tran ttrk1 when v(xdut.trk)=$&half fall=1
meas tran ttrk2 when v(xdut.trk)=$&half fall=2
if ttrk1 lt 0 or ttrk2 lt 0
  echo "error: fewer than two conversions in the run"
  quit 1
end
let tedge0 = tfirst + floor((ttrk1 - tfirst) / period) * period
let cycle = floor((ttrk2 - ttrk1) / period + 0.5)
let t_from = tedge0 - 5 * period
let t_to = tedge0 + (cycle - 5) * period
let analog = -1
meas tran analog avg i(vdd) from=$&t_from to=$&t_to
if analog gt 0
  echo "error: the supply delivers no current"
  quit 1
end
let power_analog = -analog * v(vdd)[0] * 1e3
let from_ns = t_from * 1e9
let to_ns = t_to * 1e9
echo "cycle_periods = $&cycle"
echo "window_from_ns = $&from_ns"
echo "window_to_ns = $&to_ns"
echo "power_analog_mw = $&power_analog"

* logic inputs as the boundary cells drive them
wrdata logic_inputs.txt v(xdut.xtiming.clkl) v(xdut.xtiming.rstl) v(xdut.xtiming.convl)
+ v(xdut.xtiming.syncl) v(xdut.xtiming.ql0) v(xdut.xtiming.ql1) v(xdut.xtiming.ql2)
+ v(xdut.xtiming.ql3) v(xdut.xtiming.ql4) v(xdut.xtiming.ql5) v(xdut.xtiming.ql6)
+ v(xdut.xtiming.ql7) v(xdut.xtiming.ql8) v(xdut.xtiming.ql9) v(xdut.xtiming.ql10)
+ v(xdut.xtiming.ql11) v(xdut.xtiming.ql12) v(xdut.xtiming.ql13) v(xdut.xtiming.ql14)
+ v(xdut.xtiming.ql15) v(xdut.xtiming.ql16) v(xdut.xtiming.ql17) v(xdut.xtiming.ql18)
+ v(xdut.xtiming.ql19) v(xdut.xtiming.ql20) v(xdut.xtiming.ql21) v(xdut.xtiming.ql22)
+ v(xdut.xtiming.ql23) v(xdut.xtiming.ql24)
.endc
.end
