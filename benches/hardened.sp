lacramp hardened bench: 0.40, 0.65 and 0.90 V with the switch driven by the synthesised controller's cells
* ==============================================================================
* hardened.sp   Converter with the hardened switch drive
* ==============================================================================
* The convert bench's three measured conversions, with TRK and TRK_N coming
* from the synthesised netlist's own registers and output cells in
* transistors (ctrl_drive.sp) in place of the RTL's.

.include $ROOT/benches/lib/harness.sp
.include $ROOT/benches/lib/ctrl_drive.sp
.include $ROOT/build/lacramp_switch_drive.sp
.model lacramp_ctrl_drive_vvp d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/lacramp_ctrl_drive.vvp"]

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* As in the convert bench, each step falls two periods after the edge 0 of
* the conversion before, while the switch is open.
VINS   vin_src  0   pwl(0 0.40 {tstart+2*period} 0.40 {tstart+2*period+1n} 0.65
+                       {tstart+17*period} 0.65 {tstart+17*period+1n} 0.90)
RIN    vin_src  vin      500

.control
set num_threads=1
.include $ROOT/benches/lib/save.inc
save v(xdut.trk_n)
let period = 5.7693e-9
let tfirst = 2e-9
let step = 2 * period
let tthird = -1
stop when time gt 1n
tran 10p 560n 0 50p
let half = vdd[length(vdd) - 1] / 2

* polled every two periods, to two periods after the third strobe
let polls = 0
while tthird lt 0
.include $ROOT/benches/lib/advance.inc
  let polls = polls + 1
  if polls gt 60
    echo "error: no third strobe within 120 periods"
    quit 1
  end
  let tthird = -1
  meas tran tthird when v(valid)=$&half rise=3
end
let step = tthird + 2 * period - time[length(time) - 1]
.include $ROOT/benches/lib/advance.inc
rusage time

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
  if ring gt worst_ring
    let worst_ring = ring
  end

  * gate skew as the switch opens, TRK_N rise less TRK fall
  let tgate = -1
  meas tran tgate when v(xdut.trk_n)=$&half rise=$&nth
  let skew = (tgate - ttrk) * 1e12
  echo "gate_skew_ps_$label = $&skew"

  let nth = nth + 1
end
echo "ring_periods = $&worst_ring"
.endc
.end
