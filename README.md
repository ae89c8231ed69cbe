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
controller runs in ngspice through d_cosim (Icarus).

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

All figures below are from the schematic: no block is drawn yet, so no
value comes from an extracted layout, and the real-number model is not built
yet. Except for power, every value was printed by the CI run of 21 December
2026, `signoff run signoff/lacramp.toml` on a clean clone of commit 4c910f7
(`make test`), which ended SIGNOFF OPEN. Power comes from `make power` on
the same design (the controller as its synthesised kit-cell netlist), run
once at the typical corner outside CI.

| Row | Figure | Limit | typ | slow | cold | fast |
|---|---|---|---|---|---|---|
| inl | convert.inl_lsb | -3 to 3 LSB | 0.56 | -0.13 | -0.38 | -0.13 |
| function_typ | convert.code_065 | 448 to 576 (typ only) | 549 | (599) | (597) | (500) |
| function | convert.gain | 0.8 to 1.2 | 0.998 | 1.078 | 1.087 | 0.917 |
| ring_reset | convert.ring_periods | at most 4 periods | 3.25 | 3.41 | 3.12 | 2.93 |
| conversion_time | fullscale.t_conv_ns | at most 250 ns | 243.5 | 243.6 | 243.6 | 243.5 |
| ring_reset_fullscale | fullscale.ring_periods | at most 4 periods | 3.28 | 3.50 | 3.44 | 2.97 |
| fs_missed (project) | fullscale.fs_missed | 0 | 0 | 0 | 0 | 0 |
| fs_line_err (project) | fullscale.fs_line_err_lsb | at most 4 LSB | 1.43 | 0.69 | 1.17 | 1.09 |
| timeout_faults (project) | fullscale.timeout_faults | 0 | 0 | 0 | 0 | 0 |
| ring_reset_edge | edge.ring_periods | at most 4 periods | 3.28 | 3.52 | 3.56 | 3.30 |
| code_step (project) | edge.code_step_lsb | at most 2 LSB | 0.47 | 1.45 | 0.74 | 0.39 |
| cal_count | ring.cal_phases | at least 64 phases | 111 | 69 | 68 | 165 |
| noise | noise.vn_uv | at most 400 uV rms | 239 | 235 | 232 | 243 |
| offset_sigma | offset.offset_mv, 30 samples | sigma at most 5 mV | 2.29 | | | |
| power | power.power_mw | at most 0.8 mW | **0.806, unmet** | | | |

function_typ holds at the typical corner alone; the bracketed codes at the
other corners are printed for information. The noise figure is the root sum
of squares of kT/C (49 uV), sink thermal noise (200 uV), sink flicker noise
(75 uV) and comparator noise (95 uV) at typical, each printed by the noise
bench. The offset samples have a mean of 15.1 mV (9.4 to 18.4 mV), the
offset before trim, comparator delay included, that function_typ's window
holds. The tracking error HOLD
- VIN at edge 0 is at most 0.7 uV at every corner, and the conversion times
of 0.40, 0.65 and 0.90 V are 47 to 53, 117 to 134 and 186 to 221 ns. The
edge bench finds the synchroniser's decision point at -241, -432, -419 and
-143 ps from the clock edge at typ, slow, cold and fast (a trip must come
that much before the edge to be taken on it); code_step compares trips that
lie within 10 ps of each other on either side of it.

Power is unmet: 0.806 mW at the typical corner with conversions of 0.36 V
back to back (a 12-period cycle), of which the synthesised controller draws
0.500 mW and the front end and TDC 0.306 mW. The row stays in
signoff/pending. The power bench itself took 94 CPU minutes, which is why
it runs outside CI.

Every row not yet built (the model, linearity, logic and flow benches, the
drawn blocks and the planted faults) is listed in signoff/pending with its
reason, and CI prints that list.

### CPU time

Each run is one ngspice thread. The times are the elapsed time of each run
in that CI run, from its deck's and log's time stamps, with eight runs
sharing eight cores; the offset figure is the sum of its 30 samples.

| Bench | typ | slow | cold | fast |
|---|---|---|---|---|
| convert | 9.4 min | 8.7 min | 7.6 min | 9.8 min |
| fullscale | 16.2 min | 15.2 min | 15.8 min | 17.4 min |
| edge | 25.3 min | 24.0 min | 23.5 min | 29.3 min |
| ring | 8.5 min | 5.8 min | 6.3 min | 11.4 min |
| noise | 0.8 min | 0.6 min | 0.6 min | 0.6 min |
| offset | 3.5 min (30 samples, typical only) | | | |

Outside CI, the power bench took 94 minutes at typical, one conversion of
`make convert` about 3 minutes at typical, and the pedestal bench about a
minute a corner. The whole `make test` took 46 minutes on eight cores, over
the 30 minutes aimed at, and a whole conversion takes about 2.5 to 3.3 CPU
minutes (convert bench: three conversions in 7.6 to 9.8 minutes), over the
2 minutes budgeted at the fast corner. Most of the time is model evaluation of some
900 PSP transistors, 730 of them in the TDC.

## 3 Set-up

    make          # RTL images for Icarus and d_cosim, and the synthesised controller
    make test     # the CI command: RTL tests, then signoff run signoff/lacramp.toml

`make sim BENCH=convert CORNER=slow` runs one bench at one corner, `make
convert` converts 0.65 V once at the typical corner and prints the code,
`make power` runs the power bench, which is too long for CI (section 2), and
`make pedestal CORNER=cold` runs the front end alone at the three convert
inputs and prints the switch's step on HOLD and the front end's own INL.

The project needs the `signoff` command (read `signoff help`), which judges
every row of the specification on the project's own benches. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending with its reason. It also needs
ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang and the
IHP SG13G2 kit under PDK_ROOT.
