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
  charge, at either end of the range. The controller's RTL was given a TRK_N
  register of its own, and both gates were driven through buf_4 from the same
  clock edge (the synthesised netlist's drive is in 3.9). The pedestal bench
  (make pedestal, front end alone, gates driven that way) gives front-end
  INL of -0.84, +0.42, +0.26 and -0.25 LSB at cold, typical, fast and slow,
  and the convert bench then gave INL -1.81, +0.75, +0.13 and -1.44 LSB. Delaying TRK_N through a weaker
  inverter (inv_2) instead was also run on the front end: it cut the cold
  error to -1.0 LSB but bent the curve the other way, to +2.6 LSB at typical
  and +3.2 LSB at fast.

1.8 Full scale under sink mismatch at the cold corner
  make mismatch ran the full-scale bench with ten fixed seeds at slow and at
  cold (the kit's mismatch models, extracted core). Every sample met its
  rows, but the 0.95 V trip came 36.72 periods after edge 0 on the mean with
  a sigma of 0.55 periods at cold (0.38 at slow), so its three-sigma point,
  38.36 periods, lay past the last converting edge at 38, and about one part
  in a hundred would have given 2047 just below 0.95 V at cold. The spread
  followed the ramp slope (sigma 1.5 % at cold, correlation 0.99 with the
  trip). The sink bench over twelve seeds at cold gave a slope sigma of 0.80
  %, the ratio of the sink's XM1 to the reference XMR of the bias block, 80
  um2 each at W/L = 3.2. The pedestal bench over twelve seeds at cold gave a
  sigma of 2.19 ns for the 0.90 V ramp time, 0.88 % in its slope part and
  0.89 ns at 0.40 V, where the slope's share is small. XM1, XMR and XMN2
  (the copy of XMR for VBP) now have four times the area at the same W/L (32
  um by 10 um, 320 um2), so their current density and VGS are unchanged, and
  the sink was redrawn around the larger device (82.1 by 23.3 um). The sink
  bench's slope sigma fell to 0.40 %, the pedestal's 0.90 V sigma to 1.41
  ns, and make mismatch then gave the 0.95 V trip at 36.81 periods with a
  sigma of 0.34 at cold (three sigma 37.82) and 36.63 with 0.23 at slow
  (37.33), every row met in every sample. Ten samples give the sigma to
  within about a quarter, so the margin at cold, 0.18 periods at three
  sigma, is shown only to that accuracy. The sink and pedestal figures come
  from their decks run with the kit's mismatch models and seeds 1 to 12
  outside the make targets, the new sizes on the schematic sink, and the
  runs were not kept.

1.9 Comparator on outside its decision
  The comparator decides once a conversion, but its first stage drew about
  51 uA at all times and its second stage another 55 uA from the trip until
  tracking pulled HOLD above the threshold again (operating points at
  typical). With 0.36 V converted back to back, the power bench gave 0.294
  mW for the front end, TDC and boundary cells (CI run of commit b12e76b,
  extracted core). KEY now reaches the comparator as PD through a buffer in
  the TDC control block. PD opens a switch in series with the tail (XMS, 24
  um at L = 0.13 um) and holds the first-stage output n1 low, and RAMP_N
  holds n1 low outside the ramp. The comparator is then off from the trip
  until KEY clears at kf + 1, and its second stage draws current only for
  the few hundred picoseconds from the trip to PD. The same bench gave
  0.2535 mW (signoff sim of commit e548c02, typical, extracted core).

  The gate charge that the tail device takes as it enters saturation pulls
  VBP, which recovers with about 13 ns. Turning the comparator on later in
  the track time, from a controller output, was simulated on the schematic
  comparator with its bias block: a trip 47 ns after the turn-on came 13 ps
  early at typical and 17 ps at slow, one 17 ns after it 128 ps early, and
  the shortest cycle would have saved only 5 to 10 uW more, so it was not
  kept. Turned on at kf + 1, when its second stage used to turn off, the
  comparator gives the 0.40 V trip of the next conversion 3.8, 6.4, 0.5 and
  0.7 ps early at typ, slow, cold and fast against a comparator that was
  never off (comp bench, extracted). The old comparator, tripped until
  kf + 1, came 8.3 and 12.9 ps late at typical and slow in the same setup
  (schematic, not kept).

  With n1 pull-downs 1 um wide the comparator was 0.2 ns slower on the
  extracted layout (4.59 ns at typical, 5.38 at slow). At 0.5 um its delay
  is 4.53, 5.31, 4.46 and 3.83 ns at typ, slow, cold and fast, against 4.39,
  5.14, 4.31 and 3.71 before (comp bench, extracted), and XMR still holds
  n1 under 70 mV against the whole tail current with HOLD at 0.30 V
  (schematic, slow, cold and fast).

  The later trips moved the convert bench's INL at the cold corner from
  -0.50 to -1.375 LSB (commits 0d7d2d2 and e548c02, extracted core). Every
  code moved by about 0.9 LSB with its trip, and the 0.40 V code by 2.9 LSB,
  because its fine count came out 76 phases against 80 and its calibration
  count 70 against 68 for a trip 0.17 ns later. One phase is about 0.5 LSB
  at the cold corner (words read from the same runs with the capture outputs
  saved, not kept). At typical the INL is 0.19 LSB against 0.25.

  TRIP is now high only from a trip until PD turns the comparator off, so
  the full-scale bench counts trips by polling KEY, which stays high until
  kf + 1. The track bench arms its KEY latch as a conversion does, and its
  worst error at the cold corner is 37.8 uV, against 32.1 before and 34.1
  with the new comparator and the latch held in its clear.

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

3.6 Power above its limit at the shortest cycle
  With conversions of 0.36 V back to back, a 12-period cycle, the first
  power bench gave 0.806 mW at the typical corner against 0.8 mW (make
  power, schematic, synthesised controller in kit-cell transistors), 0.500
  mW of it in the controller. The code path took kf from the free-running
  edge count, so the subtraction that forms W and the output selection saw
  a new input every period. kf is now a register of its own, loaded through
  a clock gate only at edge kf, and every input of the code path holds still
  from its load to the next conversion. This was the second attempt, and it
  did not bring the power down: the new power bench gave 0.825 mW (make
  power, typical, extracted core), 0.514 mW of it in the controller, 0.293
  mW in the front end, TDC and boundary cells and 0.019 mW into the
  controller's input pins. After reset, while tracking, the controller draws
  about 0.11 mW (a controller-alone run with its supply split off); the rest
  is some 28 pJ a conversion. The code path is a deep divider array, and its
  operands change two or three times a conversion: the word latch passes
  the fine word at kf - 1/2 into the calibration side, and the fine
  registers and the calibration word both change at kf + 1/2. Holding the
  operands at fixed values until both words are final, so that the array
  evaluates once a conversion, was the third attempt. The fine and
  calibration words now have a latch and a decoder each, and the
  calibration latch keeps its word until the next conversion, so the
  divider's operands change once a conversion, at kf + 1/2. The power bench
  then gave 0.720 mW (make power, typical, extracted core): 0.403 mW in the
  controller, 0.296 mW in the front end, TDC and boundary cells and 0.020
  mW into the controller's inputs. The row is met, with 0.08 mW left for the
  clock tree of the hardened controller. The second latch and decoder add
  222 cells (1451 in all, 11,106 transistors). After the sink's main device
  and its reference were enlarged (1.8), the same bench gave 0.772 mW
  (signoff sim of commit 39652e5, typical, and the CI run of b12e76b): 0.294 mW in the front end, TDC
  and boundary cells as before, but 0.458 mW in the controller. The
  capture words of the 0.36 V conversion differ from those of the earlier
  run in one ring phase, and the divider's activity follows its operands,
  so the controller's share moves by some 14 % with the data. The row is
  still met, with 0.028 mW left where 0.08 mW was aimed at for the clock
  tree.

3.7 Controller power bench too long for CI
  The power bench runs the converter with the co-simulated controller, then
  the controller's kit-cell transistors alone on the inputs recorded there.
  Four attempts to fit the bench into the 20 CPU minutes of a CI run failed.
  (1) The recorded waveforms copied point by point into the sources: the run
  had not finished after 30 minutes, when signoff stopped it. (2) Each edge
  of the inputs as one straight ramp, two corners an edge: still 27 CPU
  minutes without finishing. (3) KLU, a start from every node at 0 V with
  the supply present and reset held in place of a ramped supply, and looser
  vntol and abstol: 30 ns in 5.5 CPU minutes, about 20 for the 123 ns that
  one cycle needs after reset, with 4 to 6 Newton iterations a point over
  some 9,500 transistors. (4) With the third power attempt's controller
  (11,106 transistors) the deck ran the 94 ns from its start to the end of
  the window in 17.5 CPU minutes, about 1,000 time points at about one CPU
  second each, and the converter's deck in 3.1, so 20.6 for the bench with
  seven other runs sharing the machine. The first 11 ns, from 0 V through
  reset, took 2.9 CPU minutes in a run stopped there. reltol 3e-3 saved 8 %
  and moved the controller's power by 6 %; the trapezoidal method saved 22 %
  but rang on the input edges and nearly doubled the charge counted into the
  input pins (0.037 against 0.020 mW). Neither was kept. The end of the
  window is set by the controller itself (reset, eight periods of tracking,
  the conversion to its load), so a shorter deck would need a shorter reset
  in every converter bench. The bench ran from make power instead, with
  the row in signoff/pending. It now runs in the sign-off, since the other
  converter benches were shortened (4.17) so that all runs together stay
  within the 240 CPU minutes that CI may take. The bench took 17.7 minutes
  at the typical corner with five other runs on the machine (signoff sim of
  commit 39652e5), 2.0 of them for the converter's deck, and 19.7 in the
  CI run of commit b12e76b.

3.8 Registers clocked through the track time
  After 3.6 the controller still drew 0.458 mW (CI run of commit b12e76b).
  The power bench's controller deck was run again with each group of cells
  on a supply of its own (typical, commit 0d7d2d2). It gave 254 uW in the
  divider and range checks, 32 uW in the free-running coarse counter, 27 uW
  in the gated registers, 25 uW each in the word latches and the decoders,
  21 uW in the track-time counter and the result register, 17 uW in TRK,
  TRK_N, RAMP and VALID, which were clocked every period, 16 uW in the
  clock-gate latches, 14 uW each in their gates and in the edge count, and
  14 uW in the rest. TRK, TRK_N, RAMP, VALID and the result register now
  share one gated clock, which opens only at the edges where one of them
  changes (edge 0, kf, kf + 1, kf + 3 and kf + 4, or edges 39 and 40). The
  track-time counter, clocked for eight of the twelve periods of the
  shortest cycle, is gone. base is kept again at kf + 1 and at the timeout,
  so that edge_index counts the track time, and a ready flag keeps the
  eighth period of tracking when CONV is low, across a wrap of the count
  (tb_ctrl case conv_low_past_wrap). The latch mapping gave each clock gate
  an inverter of its own on CLK, and the synthesis script merges them, so
  CLK drives 15 pins instead of 22. With the same capture words as before,
  the bench then gave 0.408 mW for the controller and 0.014 mW into its
  input pins (signoff sim, typical, the comparator of 1.9 from its
  schematic). Split as above, TRK, TRK_N, RAMP and VALID took 7 uW, the
  result register 3 uW and the edge count 26 uW, since its compares now
  toggle through the track time too, so the gating saved about 20 uW net.
  The rest came from the divider of the new mapping, 224 uW on the same
  words against 254 uW. With the drawn comparator, whose later trip gives
  other words, the bench gave 0.367 and 0.014 mW, and 0.6343 mW for the
  converter (signoff sim of commit e548c02, typical, extracted core).

  The divider's share follows its operands, and they change more than once
  a conversion. The calibration latch opens at kf + 1/2 while the capture
  array still holds the fine word, which the divider then sees as a
  calibration word for about 0.4 ns, and the falling bits of the calibration
  word arrive some 0.15 ns before the rising ones. A zero-delay simulation of
  the netlist in Icarus on the recorded inputs, with OpenSTA's power report
  on its activity, put the combinational power at 0.29 mW, and at 0.14 mW
  when the calibration word was made to arrive before the latch opened
  (estimates only, not kept). Opening the latch after the word has arrived
  takes at least 2 ns from the code path, more than the 1.7 ns of slack at
  the slow library (3.1), so it was not done.

3.9 Switch gates one inverter apart in the synthesised netlist
  The RTL's TRK and TRK_N came from registers of their own (1.7), but
  dfflibmap uses only the kit's flip-flops that reset low, so synthesis made TRK, which
  resets high, a register holding its complement with an inverter after it,
  merged that register with TRK_N's, and drove TRK through sg13g2_inv_1 from
  TRK_N. Every converter bench co-simulates the RTL, so none saw it. The
  hardened bench, with that netlist's register and inverter in transistors,
  gave INL -5.38 LSB at the cold corner, with TRK_N rising 5 to 26 ps
  before TRK fell (signoff sim, extracted core, commit before the fix).

  TRK and TRK_N now leave the Q_N and Q pins of one sg13g2_dfrbp_1, placed
  from the RTL's switch register by the synthesis script, and each drives
  only its port. The sequence reads its own copy of the state (tracking).
  Arrangements of the kit's flip-flops were compared on the switch alone
  (buf_4 into the switch gates, 2 pF on HOLD, VIN through 500 ohm, deck not
  kept), by the skew as the switch opens and the front-end INL from the
  HOLD steps at 0.40, 0.65 and 0.90 V, at cold:

  ============================================  ===============  ========
  Drive                                         skew (ps)        INL (LSB)
  ============================================  ===============  ========
  two edges at once (the co-simulated RTL)      +25 to +45       -0.60
  dfrbpq_1 and inv_1 (the netlist before)       -8 to +12        -1.91
  two sdfbbp_1, one set and one cleared         +110 to +131     -2.06
  the same, each followed by buf_2              +99 to +119      -1.82
  two sdfbbp_1, inv_1 after each                -46 to -26       -4.24
  Q_N of a cleared and of a set sdfbbp_1        -41 to -20       -3.94
  one sdfbbp_1, Q_N and Q                       +89 to +109      -1.54
  one dfrbp_2, Q_N and Q                        +130 to +151     -2.52
  one dfrbp_1, Q_N and Q                        +71 to +91       -1.10
  ============================================  ===============  ========

  The two set-reset flip-flops, though the same cell, switch their outputs
  with the rising edge 80 to 90 ps behind the falling one at cold, because
  the data take different paths through the cell. Q_N of dfrbp_1 is one
  inverter ahead of Q, so TRK falls first, as with the RTL's drive, by the
  least margin of the arrangements that keep that order. The hardened bench
  then gave INL -1.38 LSB at cold (skew +77 to +97 ps), against -1.00 LSB in
  the same bench with TRK and TRK_N from the co-simulated RTL (run by hand
  from the bench's deck), and +0.06, -2.06 and -0.31 LSB at typical, slow
  and fast (signoff sim, one run at each corner).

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

4.8 Vectors lost between runs
  The edge probe, which runs one transient a trial, aimed its third trial
  at the second trial's time. A vector first made after a run belongs to
  that run's plot, and the next run's plot could not see it, so the
  assignment failed and the old value stayed. Every vector that outlives a
  run is now made before the first run.

4.9 Command benches without ROOT
  The first command bench stopped with "Cannot read environmental variable
  ROOT": the harness includes its parts through $ROOT, which signoff sets
  only for the decks that it runs itself. benches/lib/command.py sets it
  for the decks of the command benches.

4.10 Tracking error read after the switch began to open
  The first track bench read HOLD - VIN 50 ps before TRK crossed mid-supply
  and found 8.4 mV at 0.45 V at the cold corner: the buffers had already
  started to turn the switch off, and the reading held part of the
  pedestal. The bench now reads 20 ps before the TRK source moves, and gives
  17 uV at the worst level.

4.11 Flicker term by device name
  Once the sink was simulated from its extraction, the noise bench stopped
  with an invalid vector: it took the flicker of the sink's main device by
  its schematic name, and the extraction names the four fingers on its own.
  The flicker share is now summed over every device of the sink and the
  reference by benches/noise_post.py, from a coarser run written to a file.

4.12 A trip counted from the rise of TRIP
  With 0.30 V first in the convert bench, the bench stopped with conversion
  4 incomplete: the comparator had tripped before the first ramp, so TRIP
  rose once fewer than the conversions. A conversion's trip is now the first
  rise of TRIP after its edge 0, or the rise of RAMP when TRIP is already
  high then, which is when the ring starts.

4.13 Numerical movement of the INL figure
  At the typical corner on the extracted core, inl_lsb moved from 0.00 to
  0.25 LSB when reltol and the step cap were halved from 1e-3 and 100 ps,
  and not at all when they were halved again (convert bench, four runs).
  The codes move in steps of one ring phase, 0.29 LSB at typical, so a few
  picoseconds of trip time can move a code by that much. Halving the step
  alone gave 0.44 LSB, within 0.2 LSB of the converged figure, and halving
  reltol alone 0.50. The convert bench now steps at up to 50 ps with reltol
  1e-3, which costs 13 % more than before, where halving both cost 40 %
  more and took the bench past 20 CPU minutes at the fast corner in CI. The
  full-scale and edge benches keep their tolerances, because their rows
  hold differences of 2 and 4 LSB.

4.14 Full-scale bench near the CPU limit of a run
  The full-scale bench took 18.8 CPU minutes at the fast corner on the
  extracted core with other runs sharing the machine, close to the 20 that
  a run may take. With steps of up to 200 ps in place of 100 ps it ran 12 %
  faster at the cold corner, the corner where longer steps had failed
  before (4.6), and no code moved by more than 0.75 LSB.

4.15 Aimed trips scattered at the slow corner
  The edge bench aims each whole conversion from the last one's input and
  trip with the probe's slope. At the slow corner the trips landed up to
  44 ps from their aims, alternating with the history of the previous
  conversions through the sink's filtered bias, and four extra aims found no
  pair across the decision within 10 ps (closest 21 ps). The bench stopped
  with an error, which would have failed CI. Where no pair within 10 ps
  exists after the extra aims, the code step now takes the pairs within
  25 ps, net of the time between them as before, and prints the window it
  used. The first conversion also landed 1 ns from the probe's aim at the
  slow corner, so the probe's input serves only to start the aims.

4.16 Full-scale bench stopped at 200 ps steps
  After the sink's main device was enlarged, the full-scale bench at the
  typical corner stopped with "timestep too small" at 854.7 ns, on the
  approach to the trip of conversion 4, which is placed a quarter period
  before edge 38, with steps of up to 200 ps (CI run of commit 4b2cd1f). The
  slow approach to the trip ran into the comparator's regeneration, as in
  4.6. The bench steps at up to 100 ps again, as before 4.14, and then ran
  at every corner (CI run of commit 9c0b5d3), but about 28 % slower, and at
  the fast corner it took 20.2 CPU minutes, 0.2 over the 20 that a run may
  take (see 4.17).

4.17 CPU time of the sign-off
  The runs of the CI run of commit 9c0b5d3 took 226 CPU minutes against the
  180 aimed at, without the power bench, and the full-scale bench took 20.2
  at the fast corner, over the 20 that a run may take. A run of the whole
  converter costs about 0.75 CPU-s per simulated ns whatever it does, so
  the cuts were made in simulated time. (1) The edge bench aimed two of its
  six fixed trips 2 ps either side of the decision point, which the 10 to
  40 ps scatter of the whole converter's trips makes no different from the
  20 ps aims, and used all ten conversions at every corner. Those two aims
  are gone, a search that finds all its trips on one side of the decision
  steps 40 ps beyond them instead of 15, and the run ends five periods
  after the last SYNC instead of eight. A first cut with at most four
  conversions after the fixed aims and 25 ps steps found a pair 9.2 ps
  apart in six conversions at the slow corner (signoff sim, commit
  39652e5), but no pair within 25 ps at the fast corner, which failed the
  bench (CI run of commit 39652e5). The bench now allows up to six, ten
  conversions in all as before. (2) The full-scale bench no longer converts 0.90 V (4.18). In the
  CI run of commit b12e76b the full-scale bench took 16 % less than in that
  of 9c0b5d3, the edge bench 7 % less (ten conversions at slow, seven or
  eight elsewhere), and all runs with the power bench 232 minutes, 52 over
  the 180 aimed at. Three other changes were measured and did not pay. The
  convert bench ran to a fixed 645 ns, which only its slowest corner
  needs. It now polls for the fourth strobe and ends two periods after it,
  which changed its time by -6 to +4 % from corner to corner, because the
  idle tail after the last conversion costs little. The
  operating point of two of the 28 converter and ring runs of that CI run
  (convert at fast, ring at typical), and of any converter run with 0.65 V
  at its input, failed both gmin-stepping methods before source stepping
  converged, some 45 CPU-s a run. With gminsteps=0 every run goes to source
  stepping at once, which saves those 45 s and leaves the rest unchanged
  (convert at typical 807 s against 805 s). Running six at a time in place
  of eight did not lower the CPU time of a run either (convert at typical
  took 805 s with eight at once and 807 s with six), so the sign-off runs
  eight at a time. Nor was the step cap the
  cause: one conversion of 0.65 V took 13 % less time at 200 ps than at
  100 ps and only 14 % less with 1 ns, because the steps follow the clock
  edges and the ring. reltol cannot be loosened between conversions,
  because ngspice keeps the options of a stopped transient when it
  resumes.

4.18 Full-scale bench without its 0.90 V conversion
  The full-scale bench converted 0.40, 0.90 and 0.95 V and then two inputs
  aimed a quarter period either side of the last converting edge, and held
  the 0.95 V and last-edge codes against the line through the 0.40 V and
  0.90 V codes. Its 0.90 V conversion took a fifth of the bench, which ran
  over 20 CPU minutes at the fast corner. The 0.90 V conversion is gone,
  and the last-edge code is held against the line through the 0.40 V and
  0.95 V codes, the ends of the range that the bench converts. The bench
  no longer shows how far the 0.95 V code lies from the line through 0.40
  V and 0.90 V. The ramp's own linearity up to 0.95 V is judged by the sink
  bench on the drawn sink (ramp_linearity), and the INL at mid-range by the
  convert bench. A version that dropped the 0.95 V conversion instead, and
  judged full scale by the input that trips at the last converting edge,
  ran 15.5 minutes at the fast corner, but it lost the conversion whose
  ring reset had been the longest of the bench at that corner (3.31
  periods against 2.76), so it was not kept.

4.19 Comparator delay after a trip
  The edge bench aimed whole conversions at the decision point, and their
  trips scattered by 10 to 40 ps (4.15). It now drives HOLD from a timed
  ramp of 3.25 V/us through 500 ohm and runs the comparator, hold capacitor
  and bias with the TDC, the boundary cells and the controller. A first cut
  aimed each trip with the delay from threshold crossing to trip of the trip
  before it. At the typical corner its second trip landed 31 ps after its
  aim, and the later ones up to 4 ps either side (signoff sim of the bench
  before commit a51ec3a, comparator and hold capacitor extracted, the rest
  schematic). The comparator's delay was about 31 ps longer 12 periods
  after a trip than from rest, and 3 to 4 ps shorter with 11 periods
  between two trips than with 12. In a run of the front end of the bench
  alone on two such ramps (typical, commit f6c232b, deck not kept), VBP
  stood 3.8 mV above its value at rest when the second ramp started, which
  lowers the tail current, while IBIAS had moved by 0.05 mV, so the
  comparator's own switching leaves VBP recovering over tens of
  nanoseconds. The same history acts on the trips of the converter and
  adds to the scatter put down to the sink's filtered bias in 4.15. The
  bench now places every trip 12 periods after the one before, so that a
  conversion after an 11-period cycle aims at edge 2, and aims its first
  trip with the probe's delay from rest and its second with the probe's
  delay 12 periods after a trip. Every trip then landed within 2.4 ps of its
  aim at the four corners (commit a51ec3a).

4.20 Decision point of the edge probe
  With ring stage 0 alone on KEY and 3 fF on its output, the probe put the
  decision point 2 to 7 ps before the one that the aimed conversions found
  at the typical corner (first cut of 4.19), and the edge took both trips
  aimed 1.5 and 4.5 ps after it. P0 now carries stage 1 and 6 fF for its
  capture bit and wire, as in the TDC, which moved the probe's decision 2.2
  ps later. The aimed conversions then found the decision point within 4 ps
  of the probe's at every corner (commit a51ec3a). At the slow corner it lay
  2 to 4 ps before the probe's, and a fifth conversion was needed to
  straddle it. The probe's bisection had also stalled: its trips landed
  about 1 ps after their aims, so every aim at the middle of the bracket fell
  on the missed side. Each trial is now aimed with the delay of the one
  before.

4.21 Trip times at 200 ps steps
  With steps of up to 200 ps in the aimed conversions, and 100 ps in the
  probe, the first two trips landed 7 and 6 ps from their aims, and edge 2
  took trips up to 236.8 ps before it, against a decision point near 247 ps
  before the edge at 100 ps steps (typical corner, before commit a51ec3a).
  Both decks step at up to 100 ps.

4.22 CPU time of the edge bench
  The bench took 187, 202, 169 and 244 CPU-s at the typical, slow, cold and
  fast corners with the probe, 1.8, 1.9, 1.6 and 2.3 conversion-equivalents
  (`make convert` 105 CPU-s on the same machine, commit a51ec3a), against
  4.4 to 5.7 for the bench on whole conversions and the 1.5 aimed at. Four
  conversions at the controller's shortest cycle take 51 periods, nine of
  them before the first edge 0, and the TDC's 730 transistors are evaluated
  at every time point whether the ring runs or not: about 0.43 CPU-s per
  simulated ns while the converter tracks and 1 CPU-s per ns while the ring
  runs, at typical. The probe takes about 25 CPU-s in 12 or 13 trials.
  Steps of up to 200 ps cost about 7 % less per simulated ns and moved the
  trips (4.21).

4.23 Operating point at the cold corner
  One conversion of 0.95 V at the cold corner stopped before time zero on
  the extracted core: source stepping failed, and then ngspice's transient
  fallback with "timestep too small" (single bench, commit 0d7d2d2, 20
  CPU-s). From the zero start the first Newton iterations of the converter
  give NaN, and so do those of the bias block, the ring and the TDC control
  block alone, so every start rests on a continuation. Source stepping
  alone, which gminsteps=0 had chosen (4.17), stalled at 10 to 15 % of the
  supplies, where the logic starts to switch, and the inputs that failed
  moved with any small change of the circuit. The start was tried at 105
  points, inputs from 0 V to the supply in steps of 50 mV and 0.97 V at the
  four corners, each a 20 ps transient of the single bench on the extracted
  core. On commit 0d7d2d2, 5 of them failed, all at the cold corner (0,
  0.25, 0.50, 0.60 and 0.95 V).

  The harness now lets gmin stepping go first, and source stepping follows
  where gmin stepping fails. The co-simulated controller also no longer
  starts in a state that the converter never sees. d_cosim gives 0 on every
  output until the controller has run, so at the operating point TRK was
  low together with TRK_N, and at the cold corner HOLD rested on leakage
  below about 0.6 V (0.19 V for a 0 V input in a run that converged). The
  wrapper now gives TRK inverted, a gate inverts it back, and TRK_N, RAMP
  and CLR_N pass buffers of the same 1 ps, so that the operating point
  finds TRK high as in reset. With both, all 105 starts converged, 94 by
  gmin stepping and 11 by source stepping after it (all at the fast corner,
  0 to 0.60 V), in 4.8 CPU-s on the mean and 14.8 at most. Each part was
  also tried alone, as the following table gives.

  ============================================  ==================================
  Start                                         Failed of 105
  ============================================  ==================================
  source stepping, TRK low (commit 0d7d2d2)     5, at cold
  source stepping, TRK high by an .ic           1 (0.85 V at fast)
  source stepping, TRK low, IBIAS bounded       3 (0, 0.35 and 0.70 V at cold)
  gmin, then source stepping, TRK low           0 (10 by source stepping)
  gmin, then source stepping, TRK high          0 (11 by source stepping)
  ============================================  ==================================

  A reference current bounded at the supply was tried because IBIAS rose to
  2 V while the supplies were stepped up at the cold corner, and it was not
  kept. Two other ways of holding TRK high were dropped. An initial
  condition on TRK let its buffer pull it low 70 ps after the start, and the
  benches took that edge for edge 0. Swapping the levels of TRK's own
  dac_bridge put its edge 28 ps ahead of TRK_N's, and the code of 0.65 V at
  typical fell from 561.75 to 557.125, through the skew between the switch
  gates that 1.7 describes.

  The runs with the fix on the extracted core (commit adebb19) are given in
  the following table. CPU times vary by about a tenth with the other runs
  on the machine.

  ==============================  ======  =========================================  ======
  Run                             Corner  Figures                                    CPU-s
  ==============================  ======  =========================================  ======
  single, 0.95 V                  cold    code 1178.625, 237.9 ns                    106
  single, 0.30 V                  cold    code 11.375, 30.2 ns                       108
  single, 0.97 V                  fast    code 1023.750, 214.6 ns                    120
  single, 0.65 V (make convert)   typ     code 561.750 as before, 128.1 ns           92, 99
  convert                         typ     inl 0.25, code_065 562, gain 1.016,        320
                                          ring 3.28
  convert                         cold    inl -0.50, gain 1.108, ring 3.43           306
  fullscale                       cold    t_conv 243.6 ns, ring 3.11,                345
                                          fs_line_err 0.34
  edge                            cold    code_step 0.55, ring 3.56                  326
  power                           typ     0.778 mW, of it 0.464 in the controller    566
  ==============================  ======  =========================================  ======

  The convert bench gave the figures of the CI run of commit b12e76b at
  both corners. The full-scale bench's ring reset and line error moved by
  0.01 periods and 0.01 LSB. The edge bench's code step rose from 0.46 to
  0.55 LSB, because its aimed trips scatter by 10 to 40 ps from one
  conversion to the next (4.7, 4.15), and it found its pair within 10 ps
  after nine conversions in place of seven. The power bench rose from 0.7725
  to 0.7784 mW, all of it in the controller's transistors (0.4579 to 0.4639
  mW; 0.7725 again for commit 0d7d2d2 on this machine, 653 CPU-s). The
  inputs that its converter deck recorded for them differ from those of
  commit 0d7d2d2 by 1 ps at most, the delay of the new buffers, so the
  controller deck, which starts from every node at 0 V, is that sensitive
  to its inputs. Its cause was not traced. The single bench still costs
  what it did at 0.65 V: its transient took 4,004 accepted and 608 rejected
  time points against 4,010 and 615 before, and 117 CPU-s against 112 for
  the deck of commit 0d7d2d2 run beside it. make sweep was run on these four
  points alone.

4.24 Trip times scattered by the integration
  After the comparator change of 1.9 the edge bench stopped at the typical
  corner: its probe bisects the input until the trips on either side of the
  synchroniser's decision lie within 2 ps, and it found no such pair in 18
  trials (signoff sim of commit e548c02, extracted core). Inputs 2 uV apart
  around the new decision point gave trip times on two branches about 9 ps
  apart, where the ramp moves a trip by 0.6 ps (the probe deck run over nine
  inputs at typical, with steps of at most 100 ps and at most 20 ps alike).
  The comparator before the change gave the same kind of jump, 7 ps, at
  other inputs, 1.65 ns before edge 3, and none near its own decision point.
  With reltol 1e-4 in place of 1e-3 the new comparator's trips lie on one
  straight line at 0.3 ps per uV, near the decision point and 1.4 ns before
  it. The error comes from the integration, not from the circuit, and the
  probe cannot bisect below it at reltol 1e-3. The edge bench of 4.19,
  whose probe drives the comparator from a timed ramp, then found its
  decision point to within 0.9 ps at the typical corner in 12 trials, and
  the aimed conversions are judged on trips at most 5 ps apart (4.25).

4.25 Edge bench after the comparator change
  With the comparator's first stage held outside RAMP (1.9), the edge
  bench's trips aimed at edge 1 came up to 1 ns late (signoff sim at
  typical, extracted core, commit 755af22): the threshold crossing,
  some 5.5 ns before the aimed trip, fell before RAMP rose about 1.6 ns
  after edge 0, and the comparator could not trip until then. Every trip is
  now aimed at edge 2, so kf is 3 or 4, and the comparator, which wakes at
  kf + 1, has been awake for the same ten periods before each trip. The
  probe's second ramp moved to 13 periods after its first, so that the
  comparator wakes nine periods before it, as in the bench. The first trip
  still landed 17 ps from its aim at typical and 109 ps at slow, because
  the probe's delay from rest does not hold for the bench's first
  conversion, and the 2.5 ps steps of 4.19 then found no pair within 5 ps
  in six conversions at typical. The trips near the decision now come
  first, each aimed with the delay of the trip before it, which lands
  within about 3 ps, and each bisects the closest trips on either side of
  the decision, or aims at the probe's decision point again, or 5 ps
  beyond the trips where they all fell on one side. The two trips 50 ps
  either side of the clock edge come last, with a settled delay, and must
  land within 100 ps of it. At typical and slow four conversions found a
  pair 4.8 and 4.1 ps apart, six in all (code step 0.47 and 0.48 LSB, ring
  reset 3.30 and 3.51 periods, signoff sim of commit e3bf2e0).

4.26 CPU time of the ring and full-scale benches
  The ring bench ran a first transient of 25 ns to measure the ring cycle,
  with the ring running for two periods of it, and then the whole sweep
  from the start. The sweep now measures the step on its own first trip,
  stops there and resumes with the trip source's period altered: 116
  against 148 CPU-s at typical, the same 111 phases (signoff sim of commit
  e1c4472 against 0d7d2d2, other runs sharing the machine). The full-scale
  bench converted 0.40 V first, only for the line through the 0.40 V and
  0.95 V codes. It now converts 0.95 V first and holds the last-edge code
  against the 0.95 V code plus 32 LSB a period of the time between their
  trips, which judges the TDC and the controller at the last converting
  edge without extrapolating the ramp: 0.26 LSB at typical, where the line
  through 0.40 V and 0.95 V gave 0.94, in 325 against 380 CPU-s (signoff
  sim of commit f1eb17d against 0d7d2d2). The bench's worst ring reset at
  typical fell from 3.28 to 2.47 periods, because the 0.40 V conversion,
  whose trip came late in its clock period, is gone. It was no full-scale
  conversion, and the convert bench judges its ring reset. The 0.95 V
  conversion now starts from the operating point, the case of 4.23, and
  converted at the cold corner once the start of 4.23 and the comparator
  of 1.9 were in (fs_line_err 0.81 LSB, 243.6 ns, signoff sim).

4.27 CPU time of the sign-off in conversion-equivalents
  The CI run of commit 20c2216 took 95.0 CPU minutes for `make test` on a
  machine whose `make convert` takes 94.5 CPU-s, 60.3
  conversion-equivalents against the 50 aimed at, with four runs at a time
  on eight cores. The bench runs took 58.8: convert 17.4, full-scale 13.6,
  edge 11.2, power 6.4, ring 4.9 and the rest 5.3. The edge bench on a
  timed ramp (4.19, 4.25), the ring bench's step from its own first trip
  and the full-scale bench without its 0.40 V conversion (4.26) cut what
  they could. The convert and full-scale benches convert whole, where the
  front end decides the figure, and the convert bench keeps its 50 ps
  steps for the accuracy of its INL figure (4.13). A run of one conversion
  of 0.65 V at the typical corner with seven other runs on the machine
  took 128 CPU-s against 94.5 to 104 alone (make sweep and make convert,
  commit e3bf2e0 and the CI clone of 20c2216), so the sign-off now runs
  at most four benches at once. Not met: the total stays 10.3 over 50.

4.28 CPU time over the limit with the hardened bench
  The CI run of commit 18dc80f took 111.0 CPU minutes for `make test` on a
  machine whose `make convert` takes 97 CPU-s, 68.6 conversion-equivalents
  against the 65 that it may take. The hardened bench, one run at the cold
  corner, takes 2.9 of them, and the benches that the CI run of commit
  20c2216 also ran took 62.4 against 58.8 there, most runs 5 to 20 % more
  against `make convert` and the offset samples 27 % less. Four copies of
  the hardened bench at once took 288 to 296 CPU-s each and one alone 292,
  so the runs at once do not explain it. Not met: the total is 3.6 over
  65, and no other bench was shortened for it.

5. Layout
=========

5.1 Generators draw at the origin
  The kit's Magic generators reset the box to 0,0, and a first script left
  an empty GDS because the box was in another cell than the edit cell.
  Each device is now drawn in a cell of its own and placed with getcell,
  and the box is set right after each load.

5.2 Fixed bounding box of the capacitor generator
  cap_cmim_draw leaves the last unit's outline as the cell's fixed bounding
  box, which was written as a boundary around one unit. The property is
  removed after each call.

5.3 Vias missing from the GDS
  The kit's via procedures measure the box in internal units, so under
  "units microns" they refused a 0.2 um box and drew nothing, with no
  error. The scripts switch to internal units around each call.

5.4 Rules met while wiring
  Guard rings too close to an uncontacted gate (pSD.i, pSD.j), gate pads
  and via landings under the minimum metal area (M1.d, M2.d), a gate bar
  joined over the source and drain strips (M2.b), N+ active more than
  20 um from a substrate tie (LU.b), and a 15 nm sliver from a rectangle
  given with its corners reversed. Each was fixed in the script where it
  was drawn: both gate pads kept on every device, pads lengthened away from
  the diffusion, one pad a finger on the MOS capacitor, a p+ ring round the
  sink, and ordered corners.

5.5 Resistor layers dropped by Magic
  Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so LVS found no
  resistor in the sink. The script writes the two layers as a small cell of
  their own, read back read-only before the GDS is written.

5.6 Comparator load dummies
  LVS found one NMOS too many on na: the end fingers of the interdigitated
  load share their drain diffusion with the dummies, which are then real
  devices. They are in the schematic (XDUM1, XDUM2, gate, source and body
  on VSS).

5.7 Integer division in a script
  "$width / 2" with a width of 1 gave 0 in Tcl, which placed the 1 um
  switches of the sink 0.5 um low. The scripts divide by 2.0.
