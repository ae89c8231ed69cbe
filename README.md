# lacramp

lacramp is a 10-bit coarse-fine single-slope ADC for the peak-held output of a
SiPM calorimeter channel, on IHP SG13G2 with 1.2 V sg13_lv devices. A cascoded
NMOS sink of 6.5 uA discharges a 2 pF hold capacitor toward a 0.35 V threshold
while the controller counts clock periods (173.33 MHz, 32 periods of ramp for
the range 0.35 to 0.95 V). A gated 15-stage NAND ring, started by the
comparator trip, is captured on the falling clock edge after the first rising
edge that follows the trip, and again one period later. The first word gives
the fine interval, the difference the calibration count of one period, so the
fine code is normalised to the clock at every corner:

    code = 32 kf - 16 - 32 Nf / Ncal

The circuits are hand-written SPICE for ngspice, the controller, the
code-forming function and the INL measurement are SystemVerilog, and the
controller runs in ngspice through d_cosim (Icarus). The hold capacitor, the
ramp sink and the comparator are drawn in Magic from the kit's device
generators (layout/), and every converter bench simulates their extracted
layouts.

## 1 Block diagram

```
 VIN --[switch]--+-- HOLD --[comp]-- TRIP --[tdcctl]--KEY--[ring]--P[14:0]---+
                 |   |        ^VTH      ^RAMP  |   |CK         |taps         |
          [holdcap] [sink]--RAMP,RAMP_N        |   +-------[counter x2]--[capture]
                     ^VBN,VBNC (filtered)     SYNC                          |
 IBIAS --[bias]------+--VBP--> comp            v                            |
 CLK -------------------------------------> controller (SV) <--- capture word
                                            DOUT[10:0] DFRAC[2:0] VALID ERR, TRK, TRK_N, RAMP, CLR_N
```

## 2 Results

The figures in this section were printed by the CI run of 21 December 2026 on a
clean clone of commit b12e76b, `make test` with an empty HOME, unless a
paragraph names another run. `make test` runs signoff on each configuration
in signoff/. The three drawn blocks ended SIGNOFF PASS, and the converter
(signoff/lacramp.toml) ended SIGNOFF OPEN, every open item being listed in
signoff/pending with its reason.

In every converter bench the hold capacitor, sink and comparator are
simulated from their extracted layouts (Magic, capacitance only), and the
other blocks (bias, switch, TDC, the cells at the logic boundary) from their
schematics, with junction areas and estimated wire loads. signoff marks such
a row "met on the schematic", because not every block of the bench is drawn.
No figure comes from the real-number model, which is not built yet.

### 2.1 Converter

The rows of signoff/lacramp.toml are given in the following table.

| Row | Figure | Limit | typ | slow | cold | fast |
|---|---|---|---|---|---|---|
| inl | convert.inl_lsb | -3 to 3 LSB | 0.25 | -1.00 | -0.50 | 1.00 |
| function_typ | convert.code_065 | 448 to 576 (typ only) | 562 | 611 | 611 | 513 |
| function | convert.gain | 0.8 to 1.2 | 1.016 | 1.095 | 1.108 | 0.937 |
| ring_reset | convert.ring_periods | at most 4 periods | 3.28 | 3.41 | 3.43 | 3.30 |
| under_range (project) | convert.under_range_faults | 0 | 0 | 0 | 0 | 0 |
| conversion_time | fullscale.t_conv_ns | at most 250 ns | 243.5 | 243.6 | 243.6 | 243.5 |
| ring_reset_fullscale | fullscale.ring_periods | at most 4 periods | 3.28 | 3.00 | 3.12 | 3.31 |
| fs_missed (project) | fullscale.fs_missed | 0 | 0 | 0 | 0 | 0 |
| fs_line_err (project) | fullscale.fs_line_err_lsb | at most 4 LSB | 0.94 | 0.26 | 0.35 | 0.17 |
| timeout_faults (project) | fullscale.timeout_faults | 0 | 0 | 0 | 0 | 0 |
| ring_reset_edge | edge.ring_periods | at most 4 periods | 3.28 | 3.51 | 3.56 | 3.31 |
| code_step (project) | edge.code_step_lsb | at most 2 LSB | 0.51 | 1.03 | 0.46 | 0.36 |
| cal_count | ring.cal_phases | at least 64 phases | 111 | 68 | 68 | 165 |
| noise | noise.vn_uv | at most 400 uV rms | 227 | 223 | 220 | 231 |
| track_err (project) | track.track_err_uv | at most 58.6 uV | 0.4 | 1.4 | 32.1 | 0.1 |
| power | power.power_mw | at most 0.8 mW (typ only) | 0.772 |  |  |  |

function_typ holds at the typical corner alone; the codes at the other
corners are printed for information. The noise figure is an estimate from
.noise (at typical: kT/C 48 uV, sink 203 uV of which 39 uV flicker and 199
uV thermal, comparator 90 uV). The offset sigma over 30 fixed-seed samples
at the typical corner is 2.11 mV (limit 5). The full-scale bench holds the
last-edge code against the line through its own 0.40 V and 0.95 V codes.

The edge rows in the table come from the edge bench of commit b12e76b,
which aimed whole conversions at the synchroniser's decision point and took
pairs of trips within 10 ps of each other across it (25 ps at slow). The
edge bench now finds the decision point on the TDC control block alone,
then drives the comparator's input with a timed ramp of the nominal slope
and runs the comparator, TDC and controller, so that each trip lands within
2.4 ps of its aim: 50 ps either side of the clock edge, and 1.25 ps either
side of the decision point (lacramp design notes, sections 4.19 to 4.22).
The code_step row takes two trips at most 5 ps apart on either side of the
decision point. `signoff sim` of commit a51ec3a gave the figures in the
following table, with the comparator and the hold capacitor from their
extracted layouts. A conversion-equivalent is the 105 CPU-s of `make
convert` on the same machine.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| edge.ring_periods | 3.28 | 3.50 | 3.55 | 3.31 |
| edge.code_step_lsb | 0.49 | 0.49 | 0.02 | 0.35 |
| decision point, ps from the clock edge | -246.9 | -441.1 | -419.9 | -151.3 |
| trips across it, ps apart | 2.6 | 1.7 | 3.5 | 4.3 |
| code step across the clock edge, LSB | 0.05 | 0.33 | 1.30 | 0.33 |
| conversions | 4 | 5 | 4 | 4 |
| CPU-s (conversion-equivalents) | 187 (1.8) | 202 (1.9) | 169 (1.6) | 244 (2.3) |

At the cold corner the two trips either side of the clock edge gave codes
1.30 LSB from the 0.55 LSB that the 100 ps between them is worth, more than
the quantisation of one ring phase (0.47 LSB there) and of DFRAC explains.
No row holds this figure, and its cause has not been found.

The power row is judged at the typical corner by a command bench of two
decks: the converter with the co-simulated controller (extracted core,
conversions of 0.36 V back to back, the shortest cycle) records the
controller's inputs as the boundary cells drive them, and the controller's
synthesised kit-cell netlist then runs alone in transistors on those inputs
over one whole cycle. The bench gave 0.772 mW against 0.8 mW: 0.294 mW in the
front end, TDC and boundary cells, 0.458 mW in the controller, and 0.020 mW
of charge into the controller's input pins. The controller's share follows
the data: an earlier run with the same controller (commit f22f3d9, with the
sink's main device at a quarter of its area) captured words one ring phase
apart and gave 0.403 mW for it and 0.720 mW in all (lacramp design notes,
section 3.6). This leaves less than the 0.08 mW aimed at for the clock
tree of the hardened controller.

### 2.2 Drawn blocks

Each drawn block has a configuration of kind analog with one row on the block
alone, judged on its extracted layout at the four corners. The results are
given in the following table.

| Block | Area | DRC, LVS | Row | Limit | typ | slow | cold | fast |
|---|---|---|---|---|---|---|---|---|
| lacramp_holdcap | 51.6 x 50.3 um | clean, match | hold capacitance at 0.65 V | 1.6 to 2.1 pF | 1.84 | 2.02 | 2.02 | 1.66 |
| lacramp_sink | 82.1 x 23.3 um | clean, match | ramp INL from the sink current against HOLD | -0.5 to 0.5 LSB | 0.15 | 0.19 | 0.16 | 0.13 |
| lacramp_comp | 27.3 x 25.4 um | clean, match | delay on the nominal ramp | at most 5.77 ns | 4.39 | 5.14 | 4.31 | 3.71 |

The sink bench also prints its current from 0.30 to 0.95 V (flat to 0.16 %
over 0.40 to 0.90 V at every corner), the step on HOLD as RAMP rises (3.9 to
8.2 mV) and the slope over the first five periods and the last two before
the threshold against the settled slope (-2.5 to -3.9 % and -2.1 to -4.2
%). The slowing at the end comes from the comparator's input capacitance as
it turns on, since the sink's current at 0.40 V is within 0.2 % of its
value at 0.65 V. The sink's main device and its reference in the bias block
are 320 um2 each, for the range under mismatch (section 2.3). Pictures of the three layouts are in doc/ (lacramp_holdcap.png,
lacramp_sink.png, lacramp_comp.png), made by `make layout-png`.

### 2.3 Runs outside CI

`make crossings` ran the track, ring, hold capacitor, sink and comparator
benches once at six crossed corners, on 21 December 2026 on commit 39652e5,
with the sink's main device and its reference at 320 um2 and the drawn
blocks from their extracted layouts. Every row was met at every crossing,
and nothing failed. The figures are given in the following table.

| Corner | track_err | cal_count | hold capacitance | ramp INL | comp delay |
|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 0.4 uV | 107 | 1.66 pF | 0.16 LSB | 4.54 ns |
| ff, 1.32 V, 85 C, bcs | 0.2 uV | 153 | 1.66 pF | 0.16 LSB | 4.40 ns |
| tt, 1.2 V, 27 C, wcs | 0.4 uV | 111 | 2.02 pF | 0.15 LSB | 4.39 ns |
| tt, 1.2 V, 27 C, bcs | 0.4 uV | 111 | 1.66 pF | 0.15 LSB | 4.39 ns |
| ss, 1.08 V, 85 C, bcs | 1.5 uV | 68 | 1.66 pF | 0.19 LSB | 5.14 ns |
| ff, 1.32 V, -40 C, wcs | 0.1 uV | 165 | 2.02 pF | 0.12 LSB | 3.71 ns |

An earlier run on the tree before commit d8e6175, with the sink's main
device at a quarter of its present area, had also met every row.

`make mismatch` ran the full-scale bench at the slow and cold corners with
ten fixed mismatch seeds each (the kit's mismatch models on every device,
the drawn blocks from their extracted layouts, 21 December 2026, on the
design of commit 4b2cd1f, whose full-scale bench stepped at up to 200 ps and
still converted 0.90 V, so that its line ran through the 0.40 V and 0.90 V
codes).
Every row was met in every sample: no full-scale or
last-edge conversion gave 2047 or ERR, the 0.95 V and last-edge codes lay at
most 2.60 LSB (slow) and 2.64 LSB (cold) from the line through the 0.40 V
and 0.90 V codes, and the worst conversion took 243.6 ns. The 0.95 V
conversion trips 36.63 periods after its edge 0 on the mean at slow and
36.81 at cold, with a sigma of 0.23 and 0.34 periods, so the mean plus
three sigma is 37.33 and 37.82 periods against the last converting edge at
38. The input that trips at edge 38 is 0.970 V on the mean with a sigma of
5.9 mV at cold, 3.4 sigma above 0.95 V. Ten samples give the sigma to
within about a quarter. The same run with the sink's main device and its
reference at a quarter of their present area gave a sigma of 0.55 periods
at cold and a three-sigma point past edge 38 (lacramp design notes,
section 1.8).

`make sweep` has not been run whole. Four of its points were run on the
extracted core on commit adebb19, once the start of the converter benches
converged at every input tried (lacramp design notes, section 4.23). They
gave 1178.625 for 0.95 V and 11.375 for 0.30 V at the cold corner, 1023.750
for 0.97 V at the fast corner and 561.750 for 0.65 V at the typical corner,
the code that `make convert` gave before.

The numerical accuracy of the INL figure was checked at the typical corner
on the extracted core with the convert bench (lacramp design notes, section
4.13). inl_lsb was 0.00 with reltol 1e-3 and steps of 100 ps, 0.25 with both
halved and 0.25 with both quartered, 0.50 with reltol alone halved and 0.44
with the step alone halved. The codes move in steps of one ring phase, 0.29
LSB at typical. The convert bench steps at up to 50 ps.

### 2.4 CPU time

Each run is one ngspice thread. The times below are the elapsed time of each
run in the CI run of section 2, from its deck's and log's time stamps, with
eight runs sharing eight cores.

| Bench | typ | slow | cold | fast |
|---|---|---|---|---|
| power | 19.7 min |  |  |  |
| convert | 13.5 min | 11.8 min | 12.2 min | 14.5 min |
| fullscale | 15.6 min | 14.5 min | 14.8 min | 16.8 min |
| edge | 13.3 min | 15.3 min | 12.5 min | 17.2 min |
| ring | 6.1 min | 4.2 min | 4.9 min | 8.3 min |
| noise | 1.4 min | 1.3 min | 1.6 min | 1.3 min |
| track | 1.1 min | 1.1 min | 1.2 min | 1.2 min |
| offset | 6.6 min (30 samples) | | | |
| drawn blocks | DRC, LVS, extraction and the three rows at four corners, about 1.5 min in all | | | |
| faults | the switch fault's track runs at four corners, about 1.5 min; the layout fault's LVS, seconds | | | |

The runs in the table take 232 minutes together and the whole of `make test`
234 CPU minutes (user time of the CI run, synthesis, RTL tests, layouts, DRC
and LVS included), under the 240 that CI may take but 52 over the 180 aimed
at for this stage, which leaves 6 for the model, linearity, logic and flow
benches still to come instead of 60. The longest run was the power bench at
19.7 minutes, under the 20 that a run may take. `make test` took 42 minutes
on eight cores against the 30 aimed at.

Since the CI run of commit 9c0b5d3 (226 minutes of runs without the power
bench), the full-scale bench no longer converts 0.90 V (lacramp design
notes, section 4.18), which cut it by 16 %, and the edge bench dropped its
two 2 ps aims, so that its search for a pair of trips within 10 ps starts
two conversions earlier and ended after seven or eight conversions at three
corners, which cut it by 7 %. That made room for
the power bench inside the 240, but not inside the 180. The convert bench
now ends two periods after its last strobe, which changed its time by -6 to
+4 % from corner to corner, because the idle tail after the last conversion
costs little, and the operating point now goes to source stepping at once,
which saves some 45 s only where gmin stepping had failed (section 4.17). The whole converter costs about
0.75 CPU-s per simulated ns: about 4 Newton iterations and 9 ms of model
evaluation for each time point over some 900 PSP transistors, and about 64
time points a clock period, which follow the clock edges and the ring more
than the step limit. Every conversion costs at least the eight periods of
tracking that the switch needs, so the converter benches (convert 4, full
scale 4 and edge up to 10 conversions a corner, the edge probe's 13 to 15
trials, and the power bench) take 192 of the 232. No further cut was found
that keeps every case that a row needs.

## 3 Set-up

    make          # RTL images, the synthesised controller and the layouts
    make test     # the CI command: RTL tests, then signoff run on every configuration

`make sim BENCH=convert CORNER=slow` runs one bench at one corner. `make
convert` converts 0.65 V once at the typical corner and prints the code,
DOUT, DFRAC, ERR, the conversion time and the run's CPU time on one line.
`make convert VIN=0.55 CORNER=cold` converts another input at another of the
four corners, and an input outside 0 V to that corner's supply or an unknown
corner is refused before anything runs. `make sweep` converts 0.30 to 0.95 V
in steps of 50 mV and 0.97 V at the four corners, JOBS runs at a time (the
number of cores unless set), into one run folder each under build/sweep,
and `make sweep SWEEP_RUNS="cold-0.95 typ-0.65"` converts only those.
`make power` runs the power bench of section 2.1 alone. `make pedestal CORNER=cold`
runs the front end alone at the three convert inputs and prints the switch's
step on HOLD and the front end's own INL. `make crossings` and `make
mismatch` run the sweeps of section 2.3, and `make layout` writes the GDS of
the drawn blocks to build/layout.

The project needs the `signoff` command (read `signoff help`), which judges
every row of the specification on the project's own benches. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending with its reason. It also needs
ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic and
the IHP SG13G2 kit under PDK_ROOT.
