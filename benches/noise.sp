lacramp noise: input-referred noise estimate of the front end
* ==============================================================================
* noise.sp   Front-end noise estimate from .noise
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate from small-signal .noise runs on four
* separate copies of the front end, each held at a fixed operating point.
* Each comparator output is loaded by the KEY latch of lacramp_tdcctl, held
* in its clear, which keeps the comparator on through PD. RAMP_N of each
* comparator is low where its sink ramps and high where the sink dumps.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VHI    hi     0      {vdd}
VLO    lo     0      0
VTHS   vths   0      0.35
RTH    vths   vth    1k
CTH    vth    0      10p                   $ threshold decoupling
CWTH   vth    0      20f                   $ wire estimate as in lacramp_core

* static control levels through kit buffers
RHI    hi     hib    30
RLO    lo     lob    30
XBHI   ctlhi  hib    vdd    0      sg13g2_buf_4
XBLO   ctllo  lob    vdd    0      sg13g2_buf_4

* ------------------------------------------------------------------------------
* Copy S: sink current noise
* ------------------------------------------------------------------------------
* RAMP is high and HOLD is held at 0.65 V through a noiseless 1 kohm sense
* resistor, so v(hs) is the sink current noise times 1 kohm up to the GHz range.

IIBS   vdd    ibs    6.5u
RIBS   vdd    ibs    100meg                $ source output resistance
CIBS   ibs    0      2p
VHS    vhs    0      0.6565 ac 1
RSNS   vhs    hs     1k noisy=0
XBS    ibs    vbns   vbncs  vbps   vdd    0      lacramp_bias
XSS    hs     ctlhi  ctllo  vbns   vbncs  vdd    0      lacramp_sink
CWBNS  vbns   0      15f                   $ wire estimates as in lacramp_core
CWBCS  vbncs  0      15f

* ------------------------------------------------------------------------------
* Copy K: sampling noise
* ------------------------------------------------------------------------------
* The switch tracks a 0.65 V input behind 500 ohm with the sink dumping.

IIBK   vdd    ibk    6.5u
RIBK   vdd    ibk    100meg
CIBK   ibk    0      2p
VINK   vink   0      0.65 ac 1
RINK   vink   vik    500                   $ shaper output resistance
XBK    ibk    vbnk   vbnck  vbpk   vdd    0      lacramp_bias
XSWK   vik    hk     ctlhi  ctllo  vdd    0      lacramp_switch
XCHK   hk     0      lacramp_holdcap
CWHK   hk     0      25f                   $ HOLD wire estimate as in lacramp_core
XSK    hk     ctllo  ctlhi  vbnk   vbnck  vdd    0      lacramp_sink
XCK    vth    hk     tripk  vbpk   pdk    ctlhi  vdd    0      lacramp_comp
XLK    lo     tripk  ctlhi  lo     keyk   ckk    synck  pdk    vdd    0      lacramp_tdcctl
CWBNK  vbnk   0      15f
CWBCK  vbnck  0      15f
CWBPK  vbpk   0      15f
CWTRK  tripk  0      10f
CWPDK  pdk    0      10f

* ------------------------------------------------------------------------------
* Copy C: comparator at its trip point
* ------------------------------------------------------------------------------
* INN is moved to the point where OUT sits at mid-supply before .noise runs.

IIBC   vdd    ibc    6.5u
RIBC   vdd    ibc    100meg
CIBC   ibc    0      2p
VINN   vinn   0      0.35 ac 1
RINN   vinn   hc     500
CHC    hc     0      2p                    $ hold capacitance seen by INN
XBC    ibc    vbnc_c vbncc  vbpc   vdd    0      lacramp_bias
XCC    vth    hc     tripc  vbpc   pdc    ctllo  vdd    0      lacramp_comp
XLC    lo     tripc  ctlhi  lo     keyc   ckc    syncc  pdc    vdd    0      lacramp_tdcctl
CWBPC  vbpc   0      15f
CWTRC  tripc  0      10f
CWPDC  pdc    0      10f

* ------------------------------------------------------------------------------
* Copy H: hold capacitance during the ramp
* ------------------------------------------------------------------------------

IIBH   vdd    ibh    6.5u
RIBH   vdd    ibh    100meg
CIBH   ibh    0      2p
VINH   vinh   0      0.65
RINH   vinh   vih    500
VHH    hh     0      0.65 ac 1
XBH    ibh    vbnh   vbnch  vbph   vdd    0      lacramp_bias
XSWH   vih    hh     ctllo  ctlhi  vdd    0      lacramp_switch
XCHH   hh     0      lacramp_holdcap
CWHH   hh     0      25f                   $ HOLD wire estimate as in lacramp_core
XSH    hh     ctlhi  ctllo  vbnh   vbnch  vdd    0      lacramp_sink
XCH    vth    hh     triph  vbph   pdh    ctllo  vdd    0      lacramp_comp
XLH    lo     triph  ctlhi  lo     keyh   ckh    synch  pdh    vdd    0      lacramp_tdcctl
CWBNH  vbnh   0      15f
CWBCH  vbnch  0      15f
CWBPH  vbph   0      15f
CWPDH  pdh    0      10f

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
option itl1=500

* lowest integration frequency, Hz
set flow = 1

* operating point, sink current and hold capacitance
op
let isink = -i(vhs)
set vdd_v = "$&v(vdd)"
set isink_v = "$&isink"
ac lin 1 1meg 1meg
let chold = -imag(i(vhh)) / (2 * pi * 1meg)
set chold_v = "$&chold"

* comparator trip point, coarse then fine
dc vinn 0.30 0.40 0.5m
let vmid  = $vdd_v / 2
let vtrip = -1
meas dc vtrip when v(tripc)=vmid cross=1
if vtrip lt 0
  echo "error: comparator trip point not found"
  set failed
  let vtrip = 0.35
end
let vlo = vtrip - 1m
let vhi = vtrip + 1m
dc vinn $&vlo $&vhi 2u
let vmid  = $vdd_v / 2
let vtrip = -1
meas dc vtrip when v(tripc)=vmid cross=1
if vtrip lt 0
  echo "error: comparator fine trip point not found"
  set failed
  let vtrip = 0.35
end
alter vinn dc = $&vtrip

* Sink current noise is taken as charge on HOLD over one full-scale ramp,
* var(Q) = integral of Si(f) (sin(pi f T) / (pi f))^2 df, with T the time of a
* 0.60 V ramp at this sink current and hold capacitance. Above 4.25 / T, where
* sin^2 is at its mean, the weight uses 1/2 in place of sin^2.
noise v(hs) vhs dec 100 $flow 10g
setplot previous
let tramp = $chold_v * 0.60 / $isink_v
let f     = frequency
let n     = length(f)
let above = f gt (4.25 / tramp)
let wt    = (1 - above) * (sin(pi * f * tramp) / (pi * f))^2 + above / (2 * (pi * f)^2)
let gtot  = (onoise_spectrum / 1k)^2 * wt
let seg   = (gtot[1,n-1] + gtot[0,n-2]) * (f[1,n-1] - f[0,n-2]) / 2
let qtot  = mean(seg) * length(seg)
let vsink = sqrt(qtot) / $chold_v
set tramp_v = "$&tramp"
set vsink_v = "$&vsink"

* The same densities device by device, on a coarser grid, for the flicker
* share. The drawn sink's devices are named by its extraction, so
* benches/noise_post.py takes the flicker generator of every device under
* xss, and of the reference xbs.xmr, from the file written here.
noise v(hs) vhs dec 10 $flow 10g 1
setplot previous
let f     = frequency
let above = f gt (4.25 / $tramp_v)
let wt    = (1 - above) * (sin(pi * f * $tramp_v) / (pi * f))^2 + above / (2 * (pi * f)^2)
write sink_flicker.raw

* sampling noise on HOLD with the switch closed
noise v(hk) vink dec 20 $flow 10g
setplot previous
let f     = frequency
let n     = length(f)
let sk    = onoise_spectrum^2
let seg   = (sk[1,n-1] + sk[0,n-2]) * (f[1,n-1] - f[0,n-2]) / 2
let vktc  = sqrt(mean(seg) * length(seg))
set vktc_v = "$&vktc"

* comparator, output noise over its low-frequency gain
noise v(tripc) vinn dec 50 $flow 10g
setplot previous
let f     = frequency
let n     = length(f)
let gain  = onoise_spectrum[0] / inoise_spectrum[0]
let so    = onoise_spectrum^2
let seg   = (so[1,n-1] + so[0,n-2]) * (f[1,n-1] - f[0,n-2]) / 2
let vcmp  = sqrt(mean(seg) * length(seg)) / gain
set vcmp_v = "$&vcmp"
set gain_v = "$&gain"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $?vktc_v = 0
  set failed
end
if $?vsink_v = 0
  set failed
end
if $?vcmp_v = 0
  set failed
end
if $?failed
  echo "error: a noise term could not be measured, no figure printed"
else
  let vn_uv   = sqrt($vktc_v^2 + $vsink_v^2 + $vcmp_v^2) * 1e6
  let ktc_uv  = $vktc_v * 1e6
  let sink_uv = $vsink_v * 1e6
  let cmp_uv  = $vcmp_v * 1e6
  let hold_pf = $chold_v * 1e12
  let ramp_ns = $tramp_v * 1e9
  echo "hold_pf = $&hold_pf"
  echo "ramp_full_scale_ns = $&ramp_ns"
  echo "comparator_gain = $gain_v"
  echo "ktc_uv = $&ktc_uv"
  echo "sink_uv = $&sink_uv"
  echo "comparator_uv = $&cmp_uv"
  echo "flicker_f_low_hz = $flow"
  echo "vn_uv = $&vn_uv"
end
.endc

.end
