#!/usr/bin/env python3
# ==============================================================================
# edge.py   Decision point on TDC control, then aimed conversions
# ==============================================================================
"""Command bench edge: benches/edge_probe.sp finds the synchroniser's decision
point on the TDC control block and the comparator's delay on the timed ramp,
and benches/edge.sp aims the trips of the comparator, TDC and controller at
that point and at a clock edge."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
from command import run_deck, write_deck  # noqa: E402

PROBE = ["probe_trials", "probe_delay_ns", "probe_repeat_delay_ns", "probe_bracket_ps",
         "decision_probe_ps"]

probe, _ = run_deck(write_deck("benches/edge_probe.sp", "probe"), PROBE)
for name in PROBE:
    print(f"{name} = {probe[name]:g}")

values = {"DECISION_POINT": f"{probe['decision_probe_ps'] * 1e-12:.5e}",
          "REST_DELAY": f"{probe['probe_delay_ns'] * 1e-9:.6e}",
          "REPEAT_DELAY": f"{probe['probe_repeat_delay_ns'] * 1e-9:.6e}"}
figures, lines = run_deck(write_deck("benches/edge.sp", "edge", values),
                          ["code_step_lsb", "ring_periods", "decision_ps", "conversions"])
for line in lines:
    if line.startswith("conversion "):
        print(line)
for name, value in figures.items():
    print(f"{name} = {value:g}")
