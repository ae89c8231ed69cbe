#!/usr/bin/env python3
# ==============================================================================
# edge.py   Decision point on the front end, then aimed conversions
# ==============================================================================
"""Command bench edge: benches/edge_probe.sp finds the synchroniser's decision
point and the input that reaches it on the front end and the TDC control
block with its loads, and benches/edge.sp aims whole conversions at it and
near the clock edge."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
from command import run_deck, write_deck  # noqa: E402

probe, _ = run_deck(write_deck("benches/edge_probe.sp", "probe"),
                    ["decision_probe_ps", "vin_decision", "probe_slope_mv_per_ns"])
decision = probe["decision_probe_ps"] * 1e-12
slope = probe["probe_slope_mv_per_ns"] * 1e-3 / 1e-9
first = probe["vin_decision"] - slope * 20e-12
for name in ("probe_trials", "probe_slope_mv_per_ns", "vin_decision", "decision_probe_ps"):
    print(f"{name} = {probe[name]:g}")

deck = write_deck("benches/edge.sp", "edge", {"DECISION_POINT": f"{decision:.5e}",
                                              "FIRST_INPUT": f"{first:.7f}",
                                              "INPUT_SLOPE": f"{slope:.6e}"})
figures, lines = run_deck(deck, ["code_step_lsb", "ring_periods", "decision_ps"])
for line in lines:
    if line.startswith("conversion "):
        print(line)
for name, value in figures.items():
    print(f"{name} = {value:g}")
