lacramp ring bench
* ==============================================================================
* ring.sp   TDC capture swept across one ring cycle
* ==============================================================================

.include $ROOT/spice/lacramp_tdc.sp

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Every trip gets a slot of five periods. Edge 0 of slot i is at (1 + 5 i) T.
* The trip comes 0.3 T after edge 1, so edge 2 is m, edge 3 is kf and edge 4
* is kf + 1, and each slot moves the trip one step later against the clock.
* The step is a sixth of a ring cycle, measured on the first trip, so six
* trips cover the cycle five phases apart.
.param period  = 5.769n
.param slot    = {5*period}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
Vdd      vdd       0        {vdd}
Vclk     clk_src   0        pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclk     clk_src   clk_in   30
Xclk     clk       clk_in   vdd 0  sg13g2_buf_4
Cw_clk   clk       0        20f    $ wire estimate, as at the top level

* ------------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------------
* CLR_N rises just after edge 0 and falls just after edge 4. RAMP rises a
* fixed delay after edge 0 and falls just after edge 3.
Vclr     clr_src   0        pulse(0 {vdd} {period+0.2n} 100p 100p {4*period} {slot})
Rclr     clr_src   clr_in   100
Xclr     clr_n     clr_in   vdd 0  sg13g2_buf_2
Cw_clr   clr_n     0        20f    $ wire estimate, across the TDC

Vramp    ramp_src  0        pulse(0 {vdd} {period+0.6n} 100p 100p {3*period-0.4n} {slot})
Rramp    ramp_src  ramp_in  100
Xramp    ramp      ramp_in  vdd 0  sg13g2_buf_2
Cw_ramp  ramp      0        20f    $ wire estimate, to sink and TDC

* ------------------------------------------------------------------------------
* Comparator output stage
* ------------------------------------------------------------------------------
* The source repeats every slot plus one step, which walks the trip across
* the ring cycle. TRIP falls again 3 T later, after the clear. It repeats
* every slot alone until the step is known.
Vtrip    trip_src  0        pulse({vdd} 0 {2.3*period} 200p 200p {3*period} {slot})
Rtrip    trip_src  trip_in  1k
Xtrip    trip      trip_in  vdd 0  sg13g2_inv_2
Cw_trip  trip      0        10f    $ wire estimate, comparator to KEY latch

* ------------------------------------------------------------------------------
* TDC
* ------------------------------------------------------------------------------
Xtdc clk trip ramp clr_n sync pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 vdd 0  lacramp_tdc

* PD drives the gates of the comparator's tail switch and n1 pull-down, drawn
* here with source and drain on their rails.
Xpd_tail vdd     pd    vdd vdd  sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
Xpd_n1   0       pd    0   0    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_pd    pd      0     10f    $ wire estimate, KEY latch to comparator

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
Xin_sync  sync_l  sync  vdd 0  sg13g2_buf_1
Xin_q0    ql0     q0    vdd 0  sg13g2_buf_1
Xin_q1    ql1     q1    vdd 0  sg13g2_buf_1
Xin_q2    ql2     q2    vdd 0  sg13g2_buf_1
Xin_q3    ql3     q3    vdd 0  sg13g2_buf_1
Xin_q4    ql4     q4    vdd 0  sg13g2_buf_1
Xin_q5    ql5     q5    vdd 0  sg13g2_buf_1
Xin_q6    ql6     q6    vdd 0  sg13g2_buf_1
Xin_q7    ql7     q7    vdd 0  sg13g2_buf_1
Xin_q8    ql8     q8    vdd 0  sg13g2_buf_1
Xin_q9    ql9     q9    vdd 0  sg13g2_buf_1
Xin_q10   ql10    q10   vdd 0  sg13g2_buf_1
Xin_q11   ql11    q11   vdd 0  sg13g2_buf_1
Xin_q12   ql12    q12   vdd 0  sg13g2_buf_1
Xin_q13   ql13    q13   vdd 0  sg13g2_buf_1
Xin_q14   ql14    q14   vdd 0  sg13g2_buf_1
Xin_q15   ql15    q15   vdd 0  sg13g2_buf_1
Xin_q16   ql16    q16   vdd 0  sg13g2_buf_1
Xin_q17   ql17    q17   vdd 0  sg13g2_buf_1
Xin_q18   ql18    q18   vdd 0  sg13g2_buf_1
Xin_q19   ql19    q19   vdd 0  sg13g2_buf_1
Xin_q20   ql20    q20   vdd 0  sg13g2_buf_1
Xin_q21   ql21    q21   vdd 0  sg13g2_buf_1
Xin_q22   ql22    q22   vdd 0  sg13g2_buf_1
Xin_q23   ql23    q23   vdd 0  sg13g2_buf_1
Xin_q24   ql24    q24   vdd 0  sg13g2_buf_1

Cw_sync  sync  0  10f   $ wire estimate, TDC to logic
Cw_q0    q0    0  10f   $ wire estimate, TDC to logic, about 50 um
Cw_q1    q1    0  10f   $ wire estimate
Cw_q2    q2    0  10f   $ wire estimate
Cw_q3    q3    0  10f   $ wire estimate
Cw_q4    q4    0  10f   $ wire estimate
Cw_q5    q5    0  10f   $ wire estimate
Cw_q6    q6    0  10f   $ wire estimate
Cw_q7    q7    0  10f   $ wire estimate
Cw_q8    q8    0  10f   $ wire estimate
Cw_q9    q9    0  10f   $ wire estimate
Cw_q10   q10   0  10f   $ wire estimate
Cw_q11   q11   0  10f   $ wire estimate
Cw_q12   q12   0  10f   $ wire estimate
Cw_q13   q13   0  10f   $ wire estimate
Cw_q14   q14   0  10f   $ wire estimate
Cw_q15   q15   0  10f   $ wire estimate
Cw_q16   q16   0  10f   $ wire estimate
Cw_q17   q17   0  10f   $ wire estimate
Cw_q18   q18   0  10f   $ wire estimate
Cw_q19   q19   0  10f   $ wire estimate
Cw_q20   q20   0  10f   $ wire estimate
Cw_q21   q21   0  10f   $ wire estimate
Cw_q22   q22   0  10f   $ wire estimate
Cw_q23   q23   0  10f   $ wire estimate
Cw_q24   q24   0  10f   $ wire estimate

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
let trips = 6

save v(vdd) v(clk_src) v(xtdc.key)
+ v(xtdc.p0) v(xtdc.p1) v(xtdc.p2) v(xtdc.p3) v(xtdc.p4) v(xtdc.p5) v(xtdc.p6) v(xtdc.p7)
+ v(xtdc.p8) v(xtdc.p9) v(xtdc.p10) v(xtdc.p11) v(xtdc.p12) v(xtdc.p13) v(xtdc.p14)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24)

* Ring cycle from the first trip, which the run stops after. Every vector
* that outlives the stop is made before the run starts.
let period = 5.769e-9
let vsupply = 0
let t_stop = (5*trips + 2)*period
let t_first = 25e-9
set t_firstv = "$&t_first"
stop when time gt $t_firstv
tran 10p $&t_stop 0 100p
let half = v(vdd)[0]/2
let vsupply = v(vdd)[0]
let c2 = -1
let c3 = -1
meas tran c2 when v(clk_src)=$&half rise=2
meas tran c3 when v(clk_src)=$&half rise=3
let period = c3 - c2
let t_trip = 2.3*period
let rise_a = -1
let rise_b = -1
meas tran rise_a when v(xtdc.p7)=$&half rise=2 td=$&t_trip
meas tran rise_b when v(xtdc.p7)=$&half rise=4 td=$&t_trip
if rise_a < 0 or rise_b le rise_a
  echo "error: the ring did not run in the first trip"
  quit 1
end
let cycle = (rise_b - rise_a)/2
let step = cycle/6
echo "ring cycle $&cycle s, trip step $&step s"

* Whole sweep, the later trips placed from the step
let trip_delay = 2.3*period
let trip_width = 3*period
let trip_period = 5*period + step
alter @vtrip[pulse] = [ $&vsupply 0 $&trip_delay 200e-12 200e-12 $&trip_width $&trip_period ]
delete all
resume
let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo "error: the sweep ended at $&t_end before $&t_stop"
  quit 1
end

let i = 0
while i < trips
  let edge0 = (1 + 5*i)*period
  let t_fine = edge0 + 3*period
  let t_cal = edge0 + 4*period
  let t_capture = edge0 + 2.5*period

  * Words at kf and kf + 1
  let fine = vector(25)*0
  let cal = vector(25)*0
  let k = 0
  while k < 25
    let level = -1
    meas tran level find v(q$&k) at=$&t_fine
    let fine[k] = level gt half
    let level = -1
    meas tran level find v(q$&k) at=$&t_cal
    let cal[k] = level gt half
    let k = k + 1
  end

  * Phase time over the calibration period
  let t_end = t_capture + period
  let rise_a = -1
  let rise_b = -1
  let rise_z = -1
  meas tran rise_a when v(xtdc.p7)=$&half rise=1 td=$&t_capture
  meas tran rise_b when v(xtdc.p7)=$&half rise=2 td=$&t_capture
  meas tran rise_z when v(xtdc.p7)=$&half rise=LAST from=$&t_capture to=$&t_end
  if rise_a < 0 or rise_b le rise_a or rise_z le rise_a
    echo "error: no ring cycle measured in trip $&i"
    quit 1
  end
  let cycles = floor((rise_z - rise_a)/(rise_b - rise_a) + 0.5)
  let phase = (rise_z - rise_a)/(30*cycles)

  * Ring reset after KEY falls
  let key_off = -1
  meas tran key_off when v(xtdc.key)=$&half fall=1 td=$&t_cal
  if key_off < 0
    echo "error: KEY never fell in trip $&i"
    quit 1
  end
  let window = (time gt key_off)*(time lt (key_off + 1.5*period))
  let settled = key_off
  let k = 0
  while k < 15
    let wrong = (v(xtdc.p$&k) gt half) ne ((k % 2) eq 0)
    let last = vecmax(time*wrong*window)
    if last > settled
      let settled = last
    end
    let k = k + 1
  end
  let reset_time = settled - key_off
  if reset_time > 1.4*period
    echo "error: ring not back in its reset pattern in trip $&i"
    quit 1
  end

  echo "fine $&i $&fine"
  echo "cal $&i $&cal"
  echo "trip $&i period $&period phase $&phase reset $&reset_time"
  let i = i + 1
end
.endc

.end
