.. ==============================================================================
.. design_review.rst   Plan review findings and the runs that cover them
.. ==============================================================================

========================
lacramp design review
========================

1. Scope
========

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked concrete cases
through it by hand calculation with the kit's files, ran no simulation, and
reported only faults that they could show. The plan was corrected for each
finding, and no limit was eased. A second reading of the corrected plan
against the specification added cases S1 to S3, a review of the first cut
of the whole converter added D1 to D6, a review of the changed
verification plan added the cases of section 5, a review of the drawn
core E1 to E4, a review of the plan as changed for them F1 to F4, and a
check of the synthesised controller G1. The tables below give, for each
finding, the failing case, its severity, the fix and the test or run that
covers it in the project as now built. A run that is not built yet is
named as such and listed in signoff/pending.

2. First review
===============

The first review's findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase decode, Ncal, division and subtraction in one period from the
       calibration capture: 10 to 13 ns at the slow library against 5.3 ns,
       and a sequential divider pushes DOUT to 265 ns.
     - setup slack or conversion time
     - Falling-edge captures, fine word read at kf, a combinational divider
       on a two-and-a-half-period multicycle path from the calibration
       capture, DOUT at kf + 3 (worst edge 42, 242 ns).
     - tb_ctrl (DOUT exactly three edges after kf for kf 2 to 39);
       fullscale bench t_conv_ns; slack on the flow bench (not built).
   * - R2
     - No arm and no per-conversion clear of the TDC: a level-set KEY sets
       again after its clear, an edge-set KEY never starts below 0.35 V,
       and the counters carry 8 to 12 cycles into the next conversion.
     - breaks the function
     - KEY latch set by TRIP and RAMP, clear-dominant on CLR_N; CLR_N
       clears the synchroniser and counters from kf + 1 to the next edge 0
       and in reset; the capture array is not cleared.
     - convert bench (four conversions back to back in one transient),
       whose first input, 0.30 V, is below the threshold (project row
       under_range).
   * - R3
     - KEY cleared on the calibration capture edge moved the gated stage
       80 to 100 ps before the capture clock, corrupting a phase bit and at
       times the counter pick.
     - breaks the function
     - KEY cleared at the rising edge kf + 1, half a period after the
       calibration capture.
     - ring bench: Ncal against the clock period over ten capture instants
       (cal_diff_phases).
   * - R4
     - Trips 50 ps either side of the edge never reach the synchroniser's
       decision point, 90 to 380 ps before the edge, so the hazard is never
       simulated.
     - row passes untested
     - Bisection onto the decision point on the TDC control block, then
       trips on a timed ramp 50 ps either side of the edge and 1.25 ps
       either side of the decision point, and the code step across it held
       to 2 LSB.
     - edge bench (ring_periods, code_step_lsb), every corner.
   * - R5
     - A timeout at edge 38 while SYNC rises at 38 or 39 let the controller
       see a new trip after reporting 2047: a second VALID or an
       overwritten DOUT.
     - breaks the function
     - Timeout at edge 39 is final: CLR_N clears the synchroniser and the
       clock gate, and SYNC is ignored until the next edge 0.
     - fullscale bench conversion 5 (timeout_faults); tb_ctrl case with
       SYNC one edge after the timeout.
   * - R6
     - nand2_1 stages give 95 ps a phase at slow (61 phases, row 64); a
       double-drive stage fixes that but a ripple counter then settles
       1.2 to 1.9 ns after its tap.
     - fails cal_count or the function
     - Double-drive NAND2 stages with one capture load per node, and
       synchronous counters that settle within five stage delays.
     - ring bench at every corner over one ring cycle.
   * - R7
     - Quantisation alone gives 1.8 to 2.2 LSB of INL estimate at slow
       when INL is taken from rounded codes.
     - can fail inl
     - INL from DOUT and DFRAC through the product INL measurement,
       systematic terms held to 1.8 LSB.
     - convert bench inl_lsb through lacramp_inl; tb_inl with fractional
       codes.
   * - R8
     - No flicker term in the noise budget: 379 uV for the sink and its
       reference at L = 1 um.
     - fails noise
     - Sink and reference at least 5 um long, RC filter on VBN, flicker on
       its own line with the lowest integration frequency stated.
     - noise bench, every corner.
   * - R9
     - 0.95 V trips at 36.5 T at slow, 0.5 T before a timeout at 37 T,
       while sink mismatch moves the trip by 0.7 T.
     - full scale lost on a quarter of parts
     - Timeout at edge 39; sink and reference area at least 60 um2, and
       320 um2 each after the mismatch run (lacramp design notes, section
       1.8).
     - fullscale bench at slow and cold; make mismatch (fullscale over ten
       fixed seeds at slow and cold), results in the README.
   * - R10
     - d_cosim draws no supply current, so half of the power budget was
       invisible to the power bench.
     - power row passes falsely
     - The power bench runs the controller as its synthesised
       sg13g2_stdcell netlist in kit-cell transistors.
     - power bench in the sign-off, typical corner (see D1).
   * - R11
     - At the cold corner neither half of the transmission gate has
       overdrive near mid-scale, so a 0.65 V step takes 46 ns to settle.
     - fails inl at cold
     - Switch sized for the cold corner within eight periods of track
       time; the tracking error at edge 0 is printed.
     - track bench (project row track_err, 0.1 LSB) at seven levels from
       0.45 to 0.65 V at every corner; convert bench track_err_uv_*; the
       step on HOLD as the switch opens in the pedestal bench (make
       pedestal).
   * - R12
     - About 77 whole conversions at 3 CPU minutes each in CI.
     - CI over its target
     - Offset on the front end alone, one capture array clocked twice,
       short inputs for the edge cases.
     - CPU time of every bench in the README's results.
   * - R13
     - With a 15 ps stage the 5-bit counter wraps before the calibration
       capture, and a plain subtraction gives a negative Ncal.
     - minor
     - Ncal = (calibration count - Nf) mod 960.
     - tb_code case with a wrapping Ncal.

3. Second review
================

The second reading found the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a ramp slower than budgeted (gain 1.17), 0.95 V trips after the
       last converting edge and returns 2047 while the conversion-time,
       ring-reset, INL and function rows all pass.
     - full scale lost unseen
     - The fullscale bench converts 0.40 and 0.95 V and a trip placed a
       quarter period before the last converting edge, and fails unless
       0.95 V and that trip give codes with ERR low, and the last-edge code
       lies near the line through the 0.40 V and 0.95 V codes. Until
       commit 39652e5 it also converted 0.90 V and held both codes against
       the line through 0.40 V and 0.90 V (lacramp design notes, section
       4.18).
     - project rows fullscale.fs_missed (0) and fullscale.fs_line_err_lsb
       (4 LSB), every corner.
   * - S2
     - DOUT is rounded, so reading DFRAC as the three bits below the LSB
       puts a code of 511.75 at 512.75, and an INL of -3.6 LSB reads
       -2.6 LSB.
     - inl passes falsely
     - W = round(8 code), DOUT = floor((W + 4) / 8), DFRAC = W - 8 DOUT
       as a signed remainder from -4 to 3, in the code function and the
       INL measurement alike.
     - tb_code (511.75 gives DOUT 512, DFRAC -2); tb_inl fractional
       cases.
   * - S3
     - The cycle is kf + 9 periods, so small inputs convert most often and
       the TDC and code path use most power there; a bench with a large
       input passes the 0.8 mW row falsely.
     - power row passes falsely
     - The power bench converts back to back just above the threshold
       (0.36 V, kf near 3, a 12-period cycle).
     - power bench, typical corner (make power).

4. Review of the first cut
==========================

The first cut of the whole converter was read as netlists and benches, and
one short conversion was run at the cold corner with the inner nodes of the
sink, the bias lines and the ring saved. Its findings are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Power 0.806 mW at typical with 0.36 V back to back, 0.500 mW of it
       in the controller, and the power bench outside CI. The code path
       took kf from the free-running count, so its subtraction and output
       logic saw a new input every period.
     - fails power
     - kf is held in a register loaded once a conversion, at edge kf, so
       every input of the code path holds still between conversions, and
       the fine and calibration words have a latch and a decoder each, so
       that the divider's operands change once a conversion. The
       power bench became two decks: the converter with the co-simulated
       controller (front end, TDC and boundary cells) records the
       controller's inputs, and the controller's kit-cell transistors run
       alone on them, with the charge into their input pins added.
     - power bench (make power, typical): 0.825 mW with kf in a register,
       0.514 mW of it in the controller, whose code path still evaluated
       two or three times a conversion; then 0.720 mW, met, 0.403 mW in
       the controller, with a latch for each word so that the divider
       evaluates once a conversion (lacramp design notes, section 3.6).
       The bench runs in the sign-off since the other benches were
       shortened (section 4.17): 0.772 mW at typical in the CI run of
       commit b12e76b, met, in 19.7 CPU minutes, and 0.644 mW once the
       comparator is switched off from its trip to kf + 1 and the sequence
       registers are clock-gated (E2).
   * - D2
     - A whole-converter run cost about 0.75 CPU-s per simulated ns, the
       edge bench spent 23 to 29 CPU-min a corner finding the decision
       point with whole conversions, and CI took 46 min.
     - CI over its aim
     - The edge bench finds the decision point on the TDC control block
       alone and runs its aimed trips on the comparator, TDC and
       controller with a timed ramp at the comparator (four conversions,
       at most two more; lacramp design notes, section 4.19); the convert
       bench ends two periods after its last strobe; the full-scale
       bench no longer converts 0.90 V (lacramp design notes, sections
       4.17 and 4.18) and steps at 100 ps (4.16); the single and pedestal
       decks run from make targets only.
     - README CPU table from the CI run of commit b12e76b: 232 CPU-min
       of runs with the power bench, 52 over the 180 aimed at; longest
       run 19.7 min (power). The 180 is missed. The cost is now counted
       in conversion-equivalents (E1).
   * - D3
     - Near the end of a ramp at the cold corner the ramp slows by 7 % in
       the last two periods before the trip.
     - bottom of the range, noise referral
     - Measured: the drawn sink's current is flat to 0.08 to 0.16 % from
       0.40 to 0.90 V at every corner, and at 0.30 V it is 0.1 to 0.9 %
       below its value at 0.65 V (0.9 % at slow), so
       the slowing near the trip (2 to 4 % in the sink bench) comes from
       the comparator's input capacitance as it turns on, the same for
       every conversion.
     - sink bench (row ramp_linearity, with the current from 0.30 to
       0.95 V and end_slope_pct printed), every corner, extracted.
   * - D4
     - RAMP's rising edge kicks HOLD and VBNC recovers over about seven
       periods, so the slope drifts over the first periods.
     - INL after extraction
     - Measured on the extracted sink: the kick and the slope over the
       first five periods against the settled slope are printed (typical
       4.5 mV and -3.0 %), and INL is judged on the extracted core.
     - sink bench (kick_mv, start_slope_pct); convert bench inl on the
       extracted core, every corner.
   * - D5
     - The 0.30 V under-range input and tracking at the switch's worst
       level at the cold corner were in no CI bench.
     - untested cases
     - The convert bench converts 0.30 V first; the track bench measures
       HOLD - VIN after eight periods of tracking from the ramp residue at
       seven levels.
     - project rows under_range and track_err, every corner.
   * - D6
     - One conversion's code moved by 0.375 LSB between a 100 ps and a
       300 ps step cap.
     - INL figure not converged
     - At the typical corner on the extracted core, inl_lsb was 0.00 with
       reltol 1e-3 and 100 ps, 0.25 with 5e-4 and 50 ps, and 0.25 with
       2.5e-4 and 25 ps (0.50 with 5e-4 and 100 ps, 0.44 with 1e-3 and
       50 ps). It moved by 0.25 LSB when both were halved, so the convert
       bench steps at up to 50 ps, which lands within 0.2 LSB of the
       converged figure at less cost than halving both. The codes move in
       steps of a ring phase, 0.29 LSB at typical.
     - convert bench, every corner.

5. Review of the changed verification plan
==========================================

The changed plan (conversion sequence at edge kf, simulation cost and the
verification section) was read again by reviewers who had only the
specification and the changed plan. Their findings are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The power bench became a make target, so a landing at 0.806 mW
       or more passes CI. The controller's share of one cycle is about
       12 periods at some 10 CPU-s per ns.
     - power row unjudged in CI
     - The window is the last five tracking periods before the first
       edge 0 after reset and that conversion through its load, one cycle
       of events, so the controller's deck runs 94 ns instead of 123 ns.
       The bench still takes close to 20 CPU-min, so it stays a make
       target, and the row stays open in signoff/pending with that reason.
     - power bench (make power); signoff/pending.
   * - V2
     - fullscale about 19, convert 15 to 20 at the halved tolerance and
       edge about 14.5 CPU-min a corner: over 180 CPU-min in all.
     - CI over its CPU budget
     - Full-scale steps at up to 200 ps (back at 100 ps since, section
       4.16); the edge bench converts six aimed trips and at most four
       more. The remaining excess is stated in the README with its cause.
     - README CPU table from the CI run.
   * - V3
     - Only two of the four planted faults: none moves a figure of the
       model and none is in the logic.
     - fault set incomplete
     - None now: the model and the hardened controller are not built, and
       the two faults that test them come with them (signoff/pending).
     - signoff/pending fault_circuit_model and fault_logic.
   * - V4
     - A hold node of 2.0 pF spread by 10 % reaches 2.2 pF, above the
       hold-capacitance row's 2.1 pF.
     - row fails a sound design
     - None needed: the row holds the MIM array alone (1.81 pF nominal),
       not the whole hold node. Extracted, it gives 1.66 to 2.02 pF over
       the four corners and the crossed ones.
     - holdcap bench, every corner.
   * - V5
     - The edge 39 entry of the sequence does not say that TRK rises, and
       no bench converts after a timeout.
     - a logic bug could pass
     - TRK rises at the timeout (CLR_N is its complement), and the
       controller's Icarus bench converts after a timeout and checks TRK,
       RAMP, CLR_N and VALID at every edge.
     - tb_ctrl cases timeout_late_sync and after_timeout.
   * - V6
     - Ten seeds show a spread of about 1.5 sigma at most, so a
       mean-plus-3-sigma edge at 37.7 periods against 38 is not shown.
     - range under mismatch unproven
     - The mismatch run's record gives the mean and sigma of the 0.95 V
       conversion time over the seeds and the 3-sigma point against the
       last converting edge.
     - make mismatch, results in the README. With the sink's main device
       and its reference at 80 um2 the 0.95 V trip lay at 36.72 periods
       with a sigma of 0.55 at cold, three sigma at 38.36, past edge 38.
       At 320 um2 it lies at 36.81 with a sigma of 0.34, three sigma at
       37.82, and at 36.63 with 0.23 at slow (lacramp design notes,
       section 1.8).
   * - V7
     - A controller started from 0 V charges every node, and a window over
       the first cycle would count that charge.
     - power reads high
     - None needed: the start is at t = 0 with reset held, and the window
       begins 25 ns later, after reset and four tracking periods.
     - power bench.

6. Review of the drawn core
===========================

The landed design of the drawn core was run again on a clean clone, its
netlists and benches were read, and single conversions of the extracted
core were run at inputs and in orders that no bench uses. The findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The CI run of commit b12e76b took 234 CPU-min on one machine and
       that of 1eb4d15 84 on another, whose `make convert` costs 1.3
       CPU-min against 3. On a slow two-core machine the runs alone need
       about 117 of CI's 120 minutes before the model, linearity, logic
       and flow benches.
     - a submission would not land
     - Cost counted in conversion-equivalents, the CPU time of `make
       convert` on the same machine. The edge bench runs its aimed trips
       on the comparator, TDC and controller with a timed ramp at the
       comparator, in four to six conversions of 12 or 13 periods
       (lacramp design notes, sections 4.19 to 4.22 and 4.25). The ring
       bench measures its step on its own first trip, and the full-scale
       bench no longer converts 0.40 V (4.26). The convert bench keeps its
       steps of 50 ps, so inl_lsb stays within 0.2 LSB of the converged
       figure (D6). The sign-off runs at most four benches at once. The
       row model_match takes the convert bench's own codes (locked
       limits); the model is not built yet.
     - README CPU table from the CI run of commit 18dc80f: 68.6
       conversion-equivalents for `make test`, over the 65 allowed, of
       which the hardened bench takes 2.9 (lacramp design notes, sections
       4.27 and 4.28), the longest run 6.5 (power). Missed.
   * - E2
     - Power 0.7725 mW against 0.8 mW leaves 0.028 mW, and the hardened
       controller adds a clock tree and the flow's buffers. The comparator
       draws 51 uA at all times and 106 uA from the trip until tracking
       pulls HOLD up.
     - fails power once the routed controller is simulated
     - The comparator is switched off from the trip until kf + 1 through
       PD (KEY through a kit buffer) and a tail switch, with its
       first-stage output held low outside RAMP; it wakes eight periods
       before the next edge 0 (design notes 1.9). TRK, TRK_N, RAMP, VALID
       and the result register share one gated clock, and the track time
       is counted by the coarse counter (3.8). Tried and not kept: turning
       the comparator on from a controller output later in the track time
       (5 to 10 uW more, trips up to 128 ps early), and opening the
       calibration latch after its word has arrived (2 ns more on the code
       path, 1.7 ns of slack at the slow library).
     - power bench in the sign-off: 0.644 mW at typical (signoff sim of
       commit 755af22), 0.254 mW in the front end, TDC and boundary
       cells, 0.376 mW in the controller, 0.014 mW into its pins.
   * - E3
     - One conversion of 0.95 V at the cold corner stopped before time
       zero on the extracted core (source stepping failed), while CI's
       benches passed because their first input was lower.
     - the top of the range cannot be simulated at the cold corner
     - gmin stepping before source stepping, and the co-simulated
       controller's TRK leaves its wrapper inverted so that the operating
       point finds TRK high as in reset (design notes 4.23). 105 starts
       from 0 V to the supply at the four corners converged. `make convert
       VIN= CORNER=` checks its arguments against the locked corners
       before it runs.
     - `make sweep` (README, section 2.3); the convert argument tests in
       `make test`; the full-scale bench, which now converts 0.95 V first
       at every corner.
   * - E4
     - The same input converts differently after another: 0.40 V after
       0.95 V gave +0.75 LSB at typical against 0.40 V first, 0.95 V after
       0.36 V +0.50 to +0.87 LSB.
     - a dynamic error that no figure states
     - Not built yet: it comes with the datasheet, as a make target run
       once and the datasheet's memory figure. The edge bench found one
       part of it: the comparator's delay follows its own last trip by
       some 5 ps at typical (design notes 4.19 and 4.25).
     - none yet.

7. Review of the changed plan
=============================

The plan changed with E1 and E2: the comparator gained the pins PD and
RAMP_N, the TDC control block the output PD, the sequence says when the
comparator turns off and on, the controller counts the track time with its
coarse counter and gates the clock of its sequence registers, and the edge
bench runs on a timed ramp. A reviewer who had only the specification and
the changed plan worked cases through it. The findings are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A ramp timed in advance cannot land a trip within a few ps of the
       decision point, because the comparator's delay of some 5 ns moves
       from corner to corner, and a comparator without its bias block
       would need an ideal VBP.
     - the edge rows could pass without a trip near the decision
     - None needed in the plan. The bench runs the bias block, the drawn
       comparator and hold capacitor and the top level's output cells;
       the probe measures the comparator's delay and the decision point
       on the TDC control block with its loads, each trip is aimed with
       the measured delay of an earlier trip and printed with its aim,
       and the bench fails when no trips within 5 ps straddle the
       decision or a trip near the edge lands more than 100 ps from it.
     - edge bench, every corner: trips within 3 ps of their aims once the
       delay is measured.
   * - F2
     - If the coarse counter kept running through a reset while the kept
       value reset to 0, edge 0 could follow reset at once, with one
       period of tracking; a flag left set would do the same after a gap
       in CONV.
     - first code after a reset wrong
     - None needed: reset clears the coarse counter and the kept value
       together, the flag is cleared at edge 0, and the value is kept
       again at the edge where TRK rises, at kf + 1 and at the timeout.
     - tb_ctrl: edge 0 exactly eight periods after TRK rose, after reset
       in the middle of a ramp, after a timeout, and with CONV low past a
       wrap of the count.
   * - F3
     - The kit's clock-gate cells are marked dont_use, and a latch that
       is transparent while CLK is high would let VALID and TRK switch
       twice in one period.
     - VALID or TRK timing broken
     - None needed in the synthesised netlist: each gate is a latch on
       the inverted clock and an AND, so the enable is held while CLK is
       high. The hardened controller's clock-gating checks come with the
       flow bench.
     - synthesised netlist (each gate latch of sg13g2_dlhq_1 on CLK
       through sg13g2_inv_1); flow bench with its clock-gating slack (not
       built yet, signoff/pending).
   * - F4
     - A series switch in the tail could drop enough at the cold corner
       to push the tail device out of saturation with both inputs at
       0.35 V.
     - weaker, noisier comparator at cold
     - None needed: the switch is 24 um at L = 0.13 um, in the drain of
       the tail device.
     - operating point at the cold corner with both inputs at 0.35 V
       (schematic comparator and bias block, deck not kept): 7.5 mV
       across the switch, 0.18 V across the tail device, VSG 0.55 V; comp
       bench delay row on the extracted layout at every corner.

8. Synthesised controller
=========================

The finding against the synthesised netlist is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Synthesis drove TRK through an inverter after TRK_N's register:
       INL -5.38 LSB at cold.
     - binding row missed
     - TRK and TRK_N from Q_N and Q of one sg13g2_dfrbp_1.
     - hardened bench, row inl_hardened at cold.
