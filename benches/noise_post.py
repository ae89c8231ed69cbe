#!/usr/bin/env python3
# ==============================================================================
# noise_post.py   Flicker share of the sink noise estimate
# ==============================================================================
"""Reads sink_flicker.raw, the device-by-device densities of the noise
bench's sink copy with the ramp weight wt, and run.log, and prints the sink's
flicker and thermal terms: flicker of every device of the sink (xss) and of
its reference (xbs.xmr), as a share of the weighted total, applied to the
total that the bench printed."""

import math
import os
import re
import struct
import sys

FLICKER = re.compile(r"^onoise_n\.(xss\.[^.]+|xbs\.xmr)\..*flicker$", re.I)


def fail(message):
    print(f"noise_post: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------
def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if "real" not in fields.get("Flags", ""):
        fail(f"{path} is not real data")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        fail(f"{path} holds {len(body)} bytes, not {8 * count * points}")
    values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    return {name: values[index::count] for index, name in enumerate(names)}


# Trapezoids in log frequency, which suit a grid of ten points a decade.
def integrate(frequency, density):
    total = 0.0
    for k in range(1, len(frequency)):
        step = math.log(frequency[k] / frequency[k - 1])
        total += step * (density[k] * frequency[k] + density[k - 1] * frequency[k - 1]) / 2
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    vectors = read_raw(os.path.join(folder, "sink_flicker.raw"))
    for name in ("frequency", "wt", "onoise_spectrum"):
        if name not in vectors:
            fail(f"sink_flicker.raw has no vector {name}")
    flicker = [name for name in vectors if FLICKER.match(name)]
    if not any(name.lower().startswith("onoise_n.xss.") for name in flicker):
        fail("no flicker generator of the sink in sink_flicker.raw")
    if not any(name.lower().startswith("onoise_n.xbs.xmr.") for name in flicker):
        fail("no flicker generator of the reference in sink_flicker.raw")

    frequency, weight = vectors["frequency"], vectors["wt"]
    total = integrate(frequency, [s * s * w for s, w in zip(vectors["onoise_spectrum"], weight)])
    part = integrate(frequency, [sum(vectors[name][k] ** 2 for name in flicker) * weight[k]
                                 for k in range(len(frequency))])
    if not 0 < part < total:
        fail(f"flicker {part:g} out of range of the total {total:g}")

    sink_uv = None
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        for line in log:
            match = re.match(r"^sink_uv = (\S+)\s*$", line.strip())
            if match:
                sink_uv = float(match.group(1))
    if sink_uv is None:
        fail("run.log has no sink_uv")

    share = part / total
    print(f"flicker_generators = {len(flicker)}")
    print(f"flicker_share = {share:.4f}")
    print(f"flicker_uv = {sink_uv * math.sqrt(share):.2f}")
    print(f"sink_thermal_uv = {sink_uv * math.sqrt(1 - share):.2f}")


if __name__ == "__main__":
    main()
