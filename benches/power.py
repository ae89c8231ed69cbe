#!/usr/bin/env python3
# ==============================================================================
# power.py   Converter power, with the controller in kit-cell transistors
# ==============================================================================
"""Command bench power: benches/power.sp runs the converter with the
co-simulated controller and records the controller's inputs, and
benches/power_logic.sp runs the controller's transistor netlist alone on
those inputs over the same cycle."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
from command import environment, run_deck, write_deck  # noqa: E402

INPUTS = ["clkl", "rstl", "convl", "syncl"] + [f"ql{k}" for k in range(25)]


# Each full swing becomes one straight edge through its 10 % and 90 %
# crossings, extended to the rails, so the source has two corners an edge.
# Every corner of a PWL source is a breakpoint that restarts the time step,
# and a waveform copied point by point made the controller run several
# times slower.
def edges(times, values, supply):
    low, high = 0.1 * supply, 0.9 * supply
    points = [(0.0, supply if values[0] > supply / 2 else 0.0)]
    state = values[0] > supply / 2
    start = None
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        first, second = (low, high) if not state else (high, low)
        if start is None and (v0 - first) * (v1 - first) <= 0 and v0 != v1:
            start = times[k - 1] + (first - v0) * (times[k] - times[k - 1]) / (v1 - v0)
        if start is not None and (v0 - second) * (v1 - second) <= 0 and v0 != v1:
            end = times[k - 1] + (second - v0) * (times[k] - times[k - 1]) / (v1 - v0)
            ramp = (end - start) / 0.8
            begin = start - 0.1 * ramp
            level = 0.0 if state else supply
            points.append((begin, points[-1][1]))
            points.append((begin + ramp, level))
            state = not state
            start = None
    points.append((times[-1], points[-1][1]))
    return points


def read_inputs(path, supply):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(field) for field in fields])
    if not rows or len(rows[0]) != 2 * len(INPUTS):
        sys.exit(f"power.py: {path} does not hold the {len(INPUTS)} logic inputs")
    times = [row[0] for row in rows]
    return {name: edges(times, [row[2 * index + 1] for row in rows], supply)
            for index, name in enumerate(INPUTS)}


def sources(waves):
    lines = []
    for name, points in waves.items():
        pairs = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
        lines.append(f"V{name} {name} 0 pwl({pairs})")
    return "\n".join(lines)


def main():
    folder, _, _ = environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    converter, _ = run_deck(write_deck("benches/power.sp", "converter"),
                            ["power_analog_mw", "window_from_ns", "window_to_ns"])
    waves = read_inputs(os.path.join(folder, "logic_inputs.txt"), supply)
    window = {"WINDOW_FROM": f"{converter['window_from_ns'] * 1e-9:.6e}",
              "WINDOW_TO": f"{converter['window_to_ns'] * 1e-9:.6e}",
              "LOGIC_INPUTS": sources(waves)}
    logic, _ = run_deck(write_deck("benches/power_logic.sp", "logic", window),
                        ["power_logic_mw", "power_drive_mw"])

    total = converter["power_analog_mw"] + logic["power_logic_mw"] + logic["power_drive_mw"]
    print(f"cycle_periods = {converter['cycle_periods']:g}")
    print(f"power_analog_mw = {converter['power_analog_mw']:.4f}")
    print(f"power_logic_mw = {logic['power_logic_mw']:.4f}")
    print(f"power_drive_mw = {logic['power_drive_mw']:.4f}")
    print(f"power_mw = {total:.4f}")


# power.py --edges FILE SUPPLY prints the sources that FILE gives, for tests.
if __name__ == "__main__":
    if sys.argv[1:2] == ["--edges"] and len(sys.argv) == 4:
        print(sources(read_inputs(sys.argv[2], float(sys.argv[3]))))
    else:
        main()
