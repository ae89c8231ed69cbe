lacramp power bench: back-to-back conversions at the bottom of the range
* ==============================================================================
* power.sp   Supply power while converting back to back
* ==============================================================================

.include $ROOT/benches/lib/harness.sp
.include $ROOT/build/lacramp_ctrl_syn.sp
.include $ROOT/spice/lacramp_ctrl_gates.sp

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Just above the threshold a conversion ends at about kf = 3 and the next edge
* 0 follows at kf + 9, the shortest cycle, so the ring, counters, capture and
* code path run most often per second here.
VINS   vin_src  0        0.36
RIN    vin_src  vin      500

* ------------------------------------------------------------------------------
* Controller supply
* ------------------------------------------------------------------------------
* Same level as VDD, ramped up over 5 ns while reset is held, so the logic
* starts from a power-up instead of an operating point (lacramp_ctrl_gates.sp).
* The ramp needs the tighter tolerance below; at the default one ngspice stops
* with a time step too small.
.global vdd_logic
VLOG   vdd_logic 0   pwl(0 0 0.5n 0 5.5n {vdd})
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(xdut.trk) i(vdd) i(vlog)
stop when time gt 12n
tran 10p 128n 0 1n
delete all
option reltol=1e-3
resume
rusage time

* ------------------------------------------------------------------------------
* One whole cycle, edge 0 of conversion 1 to edge 0 of conversion 2
* ------------------------------------------------------------------------------
* The first cycle after reset stands for every later one: each is eight
* periods of tracking and a conversion that ends at kf = 3.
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
let t_from = tfirst + floor((ttrk1 - tfirst) / period) * period
let t_to = tfirst + floor((ttrk2 - tfirst) / period) * period
let cycle = (t_to - t_from) / period
let analog = -1
let logic = -1
meas tran analog avg i(vdd) from=$&t_from to=$&t_to
meas tran logic avg i(vlog) from=$&t_from to=$&t_to
let vsupply = v(vdd)[0]
let power_logic = -logic * vsupply * 1e3
let power = (-analog - logic) * vsupply * 1e3
echo "cycle_periods = $&cycle"
echo "power_logic_mw = $&power_logic"
echo "power_mw = $&power"
.endc
.end
