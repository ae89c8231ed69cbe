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

The comparator decides once a conversion, so it is switched off from its
trip until the ring is cleared, half a period after the calibration
capture, and it wakes eight periods before the next ramp. In the controller only the
free-running coarse counter is clocked every period, and every other
register has a gated clock.

The circuits are hand-written SPICE for ngspice, the controller, the
code-forming function and the INL measurement are SystemVerilog, and the
controller runs in ngspice through d_cosim (Icarus). The hold capacitor, the
ramp sink and the comparator are drawn in Magic from the kit's device
generators (layout/), and every converter bench simulates their extracted
layouts.

## 1 Block diagram

```
 VIN --[switch]--+-- HOLD --[comp]-- TRIP --[tdcctl]--KEY--[ring]--P[14:0]---+
                 |   |        ^VTH ^PD <---PD--+   |CK         |taps         |
          [holdcap] [sink]--RAMP,RAMP_N        |   +-------[counter x2]--[capture]
                     ^VBN,VBNC (filtered)     SYNC                          |
 IBIAS --[bias]------+--VBP--> comp            v                            |
 CLK -------------------------------------> controller (SV) <--- capture word
                                            DOUT[10:0] DFRAC[2:0] VALID ERR, TRK, TRK_N, RAMP, CLR_N
```

IBIAS takes 6.5 uA into the pin from a current source referred to VDD, and
the sink copies it 1:1.

## 2 Results

The figures in this section were printed by the CI run of 22 December 2026
on a clean clone of commit 18dc80f, `.ci/run` with an empty HOME, unless a
paragraph names another run. `make test` runs signoff on each configuration
in signoff/. The three drawn blocks ended SIGNOFF PASS, and the converter
(signoff/lacramp.toml) ended SIGNOFF OPEN, every open item being listed in
signoff/pending with its reason. Both planted faults were caught: the
switch's NMOS at a tenth of its width fails track_err, and the comparator's
input labels swapped in its drawing fail LVS.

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
| inl | convert.inl_lsb | -3 to 3 LSB | 0.19 | -0.94 | -1.38 | -0.44 |
| function_typ | convert.code_065 | 448 to 576 (typ only) | 563 | 612 | 612 | 513 |
| function | convert.gain | 0.8 to 1.2 | 1.015 | 1.095 | 1.105 | 0.936 |
| ring_reset | convert.ring_periods | at most 4 periods | 3.29 | 3.38 | 3.41 | 3.28 |
| under_range (project) | convert.under_range_faults | 0 | 0 | 0 | 0 | 0 |
| conversion_time | fullscale.t_conv_ns | at most 250 ns | 243.5 | 243.6 | 243.6 | 243.5 |
| ring_reset_fullscale | fullscale.ring_periods | at most 4 periods | 2.47 | 2.66 | 2.69 | 3.31 |
| fs_missed (project) | fullscale.fs_missed | 0 | 0 | 0 | 0 | 0 |
| fs_line_err (project) | fullscale.fs_line_err_lsb | at most 4 LSB | 0.24 | 0.15 | 0.81 | 0.33 |
| timeout_faults (project) | fullscale.timeout_faults | 0 | 0 | 0 | 0 | 0 |
| ring_reset_edge | edge.ring_periods | at most 4 periods | 3.29 | 3.52 | 3.56 | 3.31 |
| code_step (project) | edge.code_step_lsb | at most 2 LSB | 0.48 | 0.48 | 1.27 | 0.35 |
| cal_count | ring.cal_phases | at least 64 phases | 111 | 68 | 68 | 165 |
| noise | noise.vn_uv | at most 400 uV rms | 228 | 224 | 220 | 232 |
| track_err (project) | track.track_err_uv | at most 58.6 uV | 0.1 | 0.1 | 37.8 | 0.0 |
| power | power.power_mw | at most 0.8 mW (typ only) | 0.652 |  |  |  |
| inl_hardened (project) | hardened.inl_lsb | -3 to 3 LSB (cold only) |  |  | -1.38 |  |

function_typ holds at the typical corner alone; the codes at the other
corners are printed for information. The noise figure is an estimate from
.noise (at typical: kT/C 48 uV, sink 203 uV of which 39 uV flicker and 199
uV thermal, comparator 92 uV). The offset sigma over 30 fixed-seed samples
at the typical corner is 2.17 mV (limit 5). The full-scale bench converts
0.95 V first and holds the last-edge code against the 0.95 V code plus 32
LSB a period of the time between their trips. The INL at the cold corner
moved from -0.50 LSB (CI run of commit b12e76b) to -1.38 LSB with the
comparator that switches off after its trip, whose delay is 0.15 ns longer
(lacramp design notes, section 1.9).

The edge bench finds the synchroniser's decision point on the TDC control
block alone, then drives the comparator's input with a timed ramp of the
nominal slope and runs the comparator, its bias, the TDC and the controller,
each trip aimed at edge 2 of its conversion with the measured delay of an
earlier trip (lacramp design notes, sections 4.19 to 4.22 and 4.25). Trips
near the decision come first, until a trip that the edge took and one that
it missed lie within 5 ps of each other, and two trips 50 ps either side of
the clock edge come last. The bench's own figures are given in the following
table.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| decision point, ps from the clock edge | -269.5 | -466.4 | -447.0 | -153.4 |
| trips across it, ps apart | 3.3 | 3.2 | 3.0 | 4.3 |
| code step across the clock edge, LSB | 0.04 | 0.62 | 1.30 | 0.07 |
| conversions | 6 | 6 | 6 | 6 |

The code step holds the quantisation of Nf and Ncal. At the cold corner one
ring phase is 0.47 LSB, and one phase more or less in Ncal moves a code
with 1.5 periods of fine interval by about 0.7 LSB, so the 1.27 and 1.30
LSB there are within that quantisation and the code_step row's 2 LSB.

The power row is judged at the typical corner by a command bench of two
decks: the converter with the co-simulated controller (extracted core,
conversions of 0.36 V back to back, the shortest cycle) records the
controller's inputs as the boundary cells drive them, and the controller's
synthesised kit-cell netlist then runs alone in transistors on those inputs
over one whole cycle. The bench gave 0.652 mW against 0.8 mW: 0.254 mW in the
front end, TDC and boundary cells, 0.384 mW in the controller, and 0.014 mW
of charge into the controller's input pins. Before the comparator was
switched off after its trip and the controller's sequence registers were
clock-gated, the same bench gave 0.772 mW (CI run of commit b12e76b):
0.294, 0.458 and 0.020 mW. The controller's share moves by about 10 % with
the data, and about 0.15 mW is left for the clock tree and wire load of the
hardened controller (lacramp design notes, sections 1.9 and 3.8).

The other converter benches co-simulate the controller's RTL, whose TRK
and TRK_N switch at the same instant. The hardened bench converts 0.40,
0.65 and 0.90 V as the convert bench does, with TRK and TRK_N driven as
the synthesised controller drives them: `make syn` cuts the register
behind them from the netlist (tools/switch_drive.py, which fails on any
structure that it can't reproduce), and the bench simulates it in
transistors with the rest of the controller co-simulated. That register is
one sg13g2_dfrbp_1, whose Q_N and Q drive TRK and TRK_N, and TRK_N rises
77 to 97 ps after TRK falls at the cold corner. The row inl_hardened holds
the INL limit there, where a skew between the switch gates bends the
transfer most (lacramp design notes, section 3.9).

### 2.2 Drawn blocks

Each drawn block has a configuration of kind analog with one row on the block
alone, judged on its extracted layout at the four corners. The results are
given in the following table.

| Block | Area | DRC, LVS | Row | Limit | typ | slow | cold | fast |
|---|---|---|---|---|---|---|---|---|
| lacramp_holdcap | 51.6 x 50.3 um | clean, match | hold capacitance at 0.65 V | 1.6 to 2.1 pF | 1.84 | 2.02 | 2.02 | 1.66 |
| lacramp_sink | 82.1 x 23.3 um | clean, match | ramp INL from the sink current against HOLD | -0.5 to 0.5 LSB | 0.15 | 0.19 | 0.16 | 0.13 |
| lacramp_comp | 27.3 x 25.4 um | clean, match | delay on the nominal ramp | at most 5.77 ns | 4.53 | 5.31 | 4.46 | 3.83 |

The sink bench also prints its current from 0.30 to 0.95 V (flat to 0.16 %
over 0.40 to 0.90 V at every corner), the step on HOLD as RAMP rises (3.9 to
8.2 mV) and the slope over the first five periods and the last two before
the threshold against the settled slope (-2.5 to -3.9 % and -2.1 to -4.2
%). The slowing at the end comes from the comparator's input capacitance as
it turns on, since the sink's current at 0.40 V is within 0.2 % of its
value at 0.65 V. The sink's main device and its reference in the bias block
are 320 um2 each, for the range under mismatch (section 2.3). Pictures of
the three layouts are in doc/ (lacramp_holdcap.png, lacramp_sink.png,
lacramp_comp.png), made by `make layout-png`.

### 2.3 Runs outside CI

`make crossings` ran the track, ring, hold capacitor, sink and comparator
benches once at six crossed corners on commit 63f7ae7, with the comparator
that is switched off from its trip to kf + 1 and the drawn blocks from
their extracted layouts. Every row was met at every crossing, and nothing
failed. The figures are given in the following table.

| Corner | track_err | cal_count | hold capacitance | ramp INL | comp delay |
|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 0.1 uV | 108 | 1.66 pF | 0.16 LSB | 4.68 ns |
| ff, 1.32 V, 85 C, bcs | 0.0 uV | 153 | 1.66 pF | 0.16 LSB | 4.53 ns |
| tt, 1.2 V, 27 C, wcs | 0.1 uV | 111 | 2.02 pF | 0.15 LSB | 4.53 ns |
| tt, 1.2 V, 27 C, bcs | 0.1 uV | 111 | 1.66 pF | 0.15 LSB | 4.53 ns |
| ss, 1.08 V, 85 C, bcs | 0.1 uV | 68 | 1.66 pF | 0.19 LSB | 5.31 ns |
| ff, 1.32 V, -40 C, wcs | 0.0 uV | 165 | 2.02 pF | 0.12 LSB | 3.83 ns |

The runs of commit 39652e5, with the comparator that stayed on, and of the
tree before commit d8e6175, with the sink's main device at a quarter of its
present area, had also met every row.

`make sweep` converted 0.30 to 0.95 V in steps of 50 mV and 0.97 V at the
four corners once, 60 runs on commit e3bf2e0 with the extracted core and
the start of the converter benches of lacramp design notes, section 4.23.
Every run
converted, and none failed. The codes are given in the following table,
DOUT + DFRAC / 8.

| Input | typ | slow | cold | fast |
|---|---|---|---|---|
| 0.30 V | 19.750 | 25.125 | 20.625 | 16.375 |
| 0.35 V | 44.875 | 54.500 | 48.875 | 36.375 |
| 0.40 V | 129.750 | 146.750 | 140.250 | 114.375 |
| 0.45 V | 216.000 | 239.125 | 235.375 | 193.875 |
| 0.50 V | 302.250 | 333.250 | 330.000 | 273.875 |
| 0.55 V | 389.000 | 426.500 | 423.625 | 353.875 |
| 0.60 V | 475.500 | 519.375 | 517.750 | 433.500 |
| 0.65 V | 562.250 | 612.625 | 612.000 | 513.750 |
| 0.70 V | 649.125 | 705.875 | 706.125 | 593.000 |
| 0.75 V | 735.250 | 799.125 | 800.250 | 673.375 |
| 0.80 V | 821.750 | 891.875 | 894.125 | 752.750 |
| 0.85 V | 908.875 | 985.625 | 989.125 | 833.125 |
| 0.90 V | 995.750 | 1079.375 | 1084.500 | 912.375 |
| 0.95 V | 1082.250 | 1173.500 | 1179.625 | 992.500 |
| 0.97 V | 1117.125 | 1211.000 | 2047 | 1024.500 |

ERR was low in every run. 0.97 V at the cold corner gave 2047, the
timeout code: it lies above full scale, and its trip came after the last
converting edge, as the mismatch run below puts the input that reaches
that edge at 0.970 V on the mean at cold. Each conversion took 30.0 to
243.6 ns, and each run 94 to 190 CPU-s with seven other runs on the
machine.

`make mismatch` ran the full-scale bench at the slow and cold corners with
ten fixed mismatch seeds each (the kit's mismatch models on every device,
the drawn blocks from their extracted layouts, 21 December 2026, on the
design of commit 4b2cd1f, whose full-scale bench stepped at up to 200 ps and
still converted 0.90 V, so that its line ran through the 0.40 V and 0.90 V
codes). It has not been run again on the present full-scale bench or the
present comparator. Every row was met in every sample: no full-scale or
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

The hardened bench ran once at the other corners on the tree of commit
977e36b (`make sim BENCH=hardened CORNER=typ` and so on), with INL of +0.06
LSB at typical, -2.06 LSB at slow and -0.31 LSB at fast. The same deck at
the cold corner with TRK and TRK_N from the co-simulated RTL, run by hand,
gave -1.00 LSB against -1.38 LSB with the synthesised register.

The numerical accuracy of the INL figure was checked at the typical corner
on the extracted core with the convert bench (lacramp design notes, section
4.13). inl_lsb was 0.00 with reltol 1e-3 and steps of 100 ps, 0.25 with both
halved and 0.25 with both quartered, 0.50 with reltol alone halved and 0.44
with the step alone halved. The codes move in steps of one ring phase, 0.29
LSB at typical. The convert bench steps at up to 50 ps.

### 2.4 CPU time

Each run is one ngspice thread. The times below are the elapsed time of each
run in the CI run of section 2, from its deck's and log's time stamps, with
four runs sharing eight cores, in CPU minutes and in conversion-equivalents,
the CPU time of `make convert` on the same machine (97 CPU-s, run alone in
the same session after the CI run).

| Bench | typ | slow | cold | fast | Together |
|---|---|---|---|---|---|
| power | 10.6 min (6.53) |  |  |  | 6.53 |
| convert | 7.9 min (4.90) | 6.5 min (4.00) | 6.4 min (3.97) | 8.3 min (5.16) | 18.03 |
| hardened |  |  | 4.7 min (2.90) |  | 2.90 |
| fullscale | 6.4 min (3.97) | 6.3 min (3.88) | 5.6 min (3.46) | 6.1 min (3.76) | 15.07 |
| edge | 5.6 min (3.47) | 4.7 min (2.89) | 4.9 min (3.02) | 6.0 min (3.72) | 13.09 |
| ring | 2.4 min (1.50) | 1.7 min (1.03) | 1.9 min (1.20) | 3.2 min (2.00) | 5.73 |
| noise | 0.5 min (0.33) | 0.5 min (0.29) | 0.7 min (0.41) | 0.4 min (0.25) | 1.28 |
| track | 0.5 min (0.32) | 0.4 min (0.27) | 0.5 min (0.33) | 0.5 min (0.32) | 1.24 |
| offset | 2.2 min (1.39), 30 samples | | | | 1.39 |

The bench runs take 105.5 minutes together, 65.3 conversion-equivalents,
and the whole of `make test` took 111.0 CPU minutes (user time of the CI
run: RTL tests, synthesis, layouts, the drawn blocks' DRC, LVS, extraction
and rows, the switch fault's track runs at four corners and the layout
fault's LVS included), 68.6 conversion-equivalents. This is over the 65
that `make test` may take. The hardened bench adds 2.9, and the benches
that the CI run of commit 20c2216 also ran came to 62.4 here against 58.8
there, most runs taking 5 to 20 % more CPU time against `make convert` on
this machine and the offset samples 27 % less (lacramp design notes,
section 4.28). The longest run was the power bench at 6.5, under the 8 that
a run may take. `make test` took 34 minutes on eight cores. A run of the
hardened bench took the same CPU time alone as with three copies beside
it (292 CPU-s), so the number of runs at once does not account for the
difference.

The rest is whole conversions where the front end decides the figure. The
convert bench's four conversions take 18.0 because it steps at up to 50 ps,
which keeps inl_lsb within 0.2 LSB of the converged figure (review finding
D6), and the full-scale bench's three conversions of 38 to 48 periods
15.1. The edge bench needs six conversions of 12 or 13 periods a corner,
four of them to bring a pair of trips within 5 ps across the decision,
because the probe's decision point lies 1 to 8 ps from the one the bench
finds. The power bench's controller deck, some 11,000 transistors over one
cycle and the lead-in from reset, takes 9 of its 10 minutes. The hardened
bench converts three inputs at one corner with the convert bench's steps,
and leaves out its under-range conversion.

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
`make test` runs at most SIGNOFF_JOBS benches at once, four unless set.
`make power` runs the power bench of section 2.1 alone. `make pedestal CORNER=cold`
runs the front end alone at the three convert inputs and prints the switch's
step on HOLD and the front end's own INL. `make crossings` and `make
mismatch` run the sweeps of section 2.3, and `make layout` writes the GDS of
the drawn blocks to build/layout.

After VDD and IBIAS are applied, the VBN filter of the bias (about 240 kohm
and 20 pF) must settle before conversions meet the specification, and
conversions started earlier have a wrong ramp slope. The synthesised
controller netlist takes its supply from the global node vdd_logic rather
than from VDD, so a deck that simulates lacramp with it ties vdd_logic to
VDD.

The project needs the `signoff` command (read `signoff help`), which judges
every row of the specification on the project's own benches. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending with its reason. It also needs
ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic and
the IHP SG13G2 kit under PDK_ROOT.
