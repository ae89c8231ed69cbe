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
                                            DOUT[10:0] DFRAC[2:0] VALID ERR, TRK, RAMP, CLR_N
```

## 2 Results

RESULTS_TABLE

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
