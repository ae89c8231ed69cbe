.. ==============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ==============================================================================

=====================
lacramp design notes
=====================

Each entry is a failure met while the first cut was designed, its cause and
its fix. Figures come from schematic simulations unless stated.

1. Front end
============

1.1 Wide single-finger devices
  A 32 um PMOS drawn as one finger showed a higher VSG than a 16 um one in the
  kit's model. Every device wider than about 5 um is now split into fingers of
  5 um or less.

1.2 Sink current not flat with one cascode
  With a single steering cascode the ramp current moved by about 0.3 % from
  0.40 to 0.90 V, because the kit's halo devices keep a large output
  conductance even at long L (cascode gain 30 to 45). A second, fixed cascode
  was added below the steering pair, with its gate taken from a triode device
  in the bias.

1.3 Steering charge on the cascode bias
  Each RAMP edge pulled VBNC down by 17 mV, which recovered over about 60 ns
  and moved the ramp current by up to 2 %. The fixed cascode now takes its
  gate through its own RC filter (about 600 kohm and 1.9 pF), and VBNC has
  2.8 pF of decoupling.

1.4 Gate leakage of MOS filter capacitors
  Through 1 Mohm and 2 Mohm filter resistors the gate leakage of the MOS
  capacitors dropped 1.1 mV and 4 mV, and 1.1 mV on VBN moves the sink current
  by about 1.5 %. The resistors were cut to about 240 kohm and 600 kohm, which
  puts the VBN filter corner near 30 kHz.

1.5 Switch too small at the cold corner
  With 32 um and 48 um devices the switch settled only to 73 uV near 0.55 V
  within the track time at ss, 1.08 V, -40 C. It is now 40 um and 56 um, and
  settles to 26 uV in the worst case (block deck, cold corner).

1.6 Comparator tail headroom
  At the cold corner with both inputs at 0.35 V the tail has 0.19 V, and at
  L = 0.5 um it carried only 91 % of its current. The tail, the second-stage
  load and their bias device are now 1 um long (94 %).

1.7 Switch gates driven one inverter apart
  The first whole-converter run at the cold corner gave INL -5.5 LSB (convert
  bench, schematic). The ramp alone was straight to 0.2 LSB and the TDC alone
  was linear across a clock period (block decks, not kept), but the step on
  HOLD as the switch opened was +2.7, +0.3 and +3.5 mV at 0.40, 0.65 and
  0.90 V (convert bench with HOLD probed, not kept). TRK came through buf_4
  and TRK_N through inv_4 from the same controller output, so TRK_N rose 36
  to 57 ps before TRK fell. One main device then turned off while the other
  still joined HOLD to VIN, so a dummy's charge came partly from VIN instead
  of from HOLD. The residue is largest where one device carries all the
  charge, at either end of the range. The controller now has a TRK_N
  register of its own, and both gates are driven through buf_4 from the same
  clock edge. The pedestal bench (make pedestal, front end alone, gates
  driven that way) gives front-end INL of -0.84, +0.42, +0.26 and -0.25 LSB
  at cold, typical, fast and slow, and the convert bench then gave INL
  -1.81, +0.75, +0.13 and -1.44 LSB. Delaying TRK_N through a weaker
  inverter (inv_2) instead was also run on the front end: it cut the cold
  error to -1.0 LSB but bent the curve the other way, to +2.6 LSB at typical
  and +3.2 LSB at fast.

2. TDC
======

2.1 True single-phase capture flip-flop
  Rising and falling data were sampled 60 to 230 ps apart (up to 2.9 ring
  phases), enough for bubbles: a late rising input could still stop the
  evaluate discharge after CK rose, while a falling input had to charge
  through two PMOS first. The capture bit is now a clocked-inverter
  master-slave cell with a weak keeper.

2.2 Transmission-gate master loading the ring
  The master loaded its ring node only while CK was low, so the ring ran 13 %
  faster while CK was high and Ncal was biased by about 9 phases against the
  clock period. The ring node now drives only the outer gates of a
  clocked-inverter master, which loads it equally at either CK level.

2.3 Keeper too strong at the cold corner
  A 0.15/0.5 um keeper in a transmission-gate slave took about 500 ps to
  overwrite at the cold corner. A weaker keeper fixed it, before 2.2 replaced
  that slave.

2.4 Counter B settling late
  Clocked from P14 through three inversions, counter B settled 8.3 phases
  after P14 fell at the slow corner, beyond the 8-phase margin of the counter
  pick. It is now clocked from P13 through two inversions with wider taps,
  and settles in 4.8 phases.

2.5 SYNC changing while the controller samples it
  SYNC was first the output of the clock-gate latch, which is transparent
  while CLK is high, so it rose 0.2 to 0.5 ns after the rising edge m. The
  controller samples SYNC on that same edge, and a hardened controller with a
  clock insertion delay of that order would have taken SYNC one edge early
  and read a fine word not yet captured. SYNC is now the latch output taken
  by a flip-flop on the falling edge, the edge that the capture clock uses,
  so it is stable for half a period on both sides of the sampling edge.

3. Logic
========

3.1 Code path too slow for the slow library
  An area-mapped radix-2 array divider took 26 ns at the slow library against
  the 11.5 ns of a two-period path, and the first radix-4 design still took
  18.4 ns against the 10 to 13 ns that the plan had estimated. The divider is
  now one radix-2 row and four radix-4 rows, the counter pick no longer waits
  for the phase encoder, the calibration word is held by a latch open only
  while CLK is low between kf + 1/2 and kf + 1, which gives the path two and a
  half periods, and the sign of W is read from kf and the quotient instead of
  a full subtraction. A delay-oriented mapping then meets the slow library
  with 1.7 ns of slack. The area-oriented netlist that the power bench uses
  still misses it by 3.4 ns.

3.2 Double clocking through the bridge
  An adc_bridge with different low and high thresholds passed CLK through the
  unknown state, so Icarus saw two rising edges per period. Every bridge into
  the logic now has equal thresholds at half the supply.

3.3 Registers clocked every period
  The first controller's 94 storage cells were clocked every period and drew
  about 0.7 mW by the kit's Liberty, most of the power budget. Registers that
  change once a conversion now have gated clocks, and the word latch opens
  only for the two captures.

3.4 Second top module in the co-simulation image
  Once lacramp_code.sv held a module that the controller does not use,
  Icarus made it a second top module, d_cosim connected to both (29 of 56
  inputs, 19 of 35 outputs) and the controller did nothing. Every Icarus
  build now names its top module.

3.5 Undriven outputs reported after mapping
  Yosys's check reported every output of the mapped netlist as undriven,
  because it did not know the kit cells' pin directions. The script now reads
  the Liberty with read_liberty -lib first.

3.6 Power above its limit at the shortest cycle (open)
  With conversions of 0.36 V back to back, a 12-period cycle, the power
  bench gave 0.806 mW at the typical corner against 0.8 mW (make power,
  schematic, synthesised controller in kit-cell transistors). The
  controller draws 0.500 mW of it, the front end and TDC 0.306 mW. This is
  the first recorded attempt; the row stays open in signoff/pending.

4. Simulation
=============

4.1 Operating point of the whole converter
  The operating point of the converter failed through gmin and source
  stepping, and ngspice then starts the transient from a point that is not a
  solution, with latches left half way. The dynamic nodes of the capture and
  counter cells have no DC path of their own. Every run now adds 1e12 ohm
  from each node to ground (option rshunt), which leaves the circuit
  unchanged at the bench's time scale and lets the operating point converge.

4.2 Operating point of the synthesised controller
  With the supply present from the start, the operating point of the
  synthesised controller (about 9,300 transistors) did not converge in 20
  CPU minutes. The power bench powers it from its own source, ramped up in
  1 ns while reset is held, so its state comes from a power-up.

4.3 d_cosim across a reset
  A second transient after ngspice's reset command left the co-simulated
  controller frozen, so a bench cannot rerun its deck with a new input. The
  edge and full-scale benches therefore run one transient, stop it at set
  events, and alter the input source before resuming.

4.4 A trip counted before the first conversion
  The full-scale bench counted rises of TRIP by polling its level, starting
  from "low". At the cold corner the comparator starts high: the
  co-simulated controller's outputs are low at the operating point, so the
  switch is open, HOLD sits at 0.33 V below VTH, and TRIP stays high until
  reset closes the switch. The first poll took that level for a trip, the
  bench placed its last-edge inputs from a slope of zero and stopped with
  conversion 5 missing. The polls now start from the level that the first
  stop finds (edge bench likewise for SYNC).

4.5 Bench run times against the time-outs
  In the first whole CI run the edge bench (16 conversions) ran past its
  20-minute time-out at every corner, and the full-scale bench at one
  corner. A run of the whole converter cost about 1 CPU second per
  simulated nanosecond, 90 % of it in model evaluation of some 900 PSP
  transistors, 730 of them in the TDC. Part of it was ngspice's own: with
  any XSPICE device in the circuit it lowers the truncation-error tolerance
  trtol from 7 to 1, which more than doubled the time points. The
  converter benches now keep the default (set xtrtol=7, in the [spice]
  section of the sign-off configuration), as the benches without the
  controller have it: one conversion of 0.65 V at typical moved by one
  DFRAC step (549.000 to 548.875) and ran 1.85 times faster. The time-outs
  were raised to 45 and 60 minutes for the full-scale and edge benches.

4.6 Timestep too small on the approach to a trip
  With trtol at 7 the edge bench stopped at the cold corner with "timestep
  too small" about 0.4 ns before TRIP crossed mid-supply, at the 13th of
  16 conversions; with xtrtol=3 it stopped the same way at the 8th. The
  ramp approaches the threshold slowly, the step grew to 1 ns, and the step
  into the comparator's regeneration did not converge. The converter
  benches now hold the step to 100 ps; the same bench then ran through at
  the cold corner.

4.7 Edge bench searched the wrong interval
  The edge bench took its input-to-trip slope from conversion 1, whose trip
  lies 1.2 periods from the edge searched, and bisected between -500 and
  +150 ps from edge 3 on that slope. At the cold corner the slope was a few
  per cent off, the interval actually tried was -330 to +300 ps, and the
  decision point lay outside it: no trip made edge 3, the bisection ran
  into the end of its interval, and the bench printed a code step from
  trips that did not straddle any decision. A second version stepped out by
  250 ps on measured trip times, which found the decision (about -240 ps at
  typical, -415 ps at cold), but bisecting down to a 2 ps bracket never
  ended: the same input gives trips some 10 ps apart from one conversion to
  the next, with the history of the sink's filtered bias. The bench now
  steps out, bisects seven times and aims six trips, and takes every figure
  from the measured trip times: the decision lies between the latest trip
  that made edge 3 and the earliest that did not, and the code step pairs
  trips on either side that lie within 10 ps of each other. A first cut
  with 5 ps found no such pair at the slow corner (closest 5.6 ps, CI run of
  commit 3a5ea90). It fails when no such pair exists.
