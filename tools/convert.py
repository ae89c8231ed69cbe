#!/usr/bin/env python3
# ==============================================================================
# convert.py   One conversion of an input at a locked corner
# ==============================================================================
"""Runs the single bench on one input at one locked corner and prints its
result on one line. A bad argument gets one line on stderr and exit status
2, and nothing is run."""

import argparse
import glob
import os
import re
import resource
import subprocess
import sys
import tomllib

LIMITS = "signoff/lacramp.limits.toml"
CONFIG = "sweeps/lacramp.toml"
BENCH  = "single"
NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
FIGURE = re.compile(r"^(code|dout|dfrac|err|t_conv_ns) = (\S+)\s*$")


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def supplies(path=LIMITS):
    """Supply of each locked corner, by name."""
    with open(path, "rb") as handle:
        return {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle)["corner"]}


def check(text, corner, corners):
    """The input in volts. Raises ValueError with a one-line reason."""
    if corner not in corners:
        raise ValueError(f"unknown corner '{corner}'; the locked corners are {', '.join(corners)}")
    if not NUMBER.fullmatch(text):
        raise ValueError(f"the input '{text}' is not a number of volts")
    volts = float(text)
    if not 0 <= volts <= corners[corner]:
        raise ValueError(f"the input {text} V is outside 0 to {corners[corner]:g} V, "
                         f"the supply of the {corner} corner")
    return volts


def command(volts, corner, folder):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
            "--at", f"vin={volts!r}", "--out", folder]


# ------------------------------------------------------------------------------
# Run and result
# ------------------------------------------------------------------------------

def figures(folder):
    """The deck's printed figures, from the newest run log of the folder."""
    logs = glob.glob(os.path.join(folder, "spec", BENCH, "*", "run.log"))
    if not logs:
        return {}
    found = {}
    with open(max(logs, key=os.path.getmtime), errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def fault(output):
    """signoff's line for the run, without its label, or its last line."""
    lines = [line for line in output.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(BENCH + " ") and ": " in line:
            return line.split(": ", 1)[1]
    return lines[-1] if lines else "signoff printed nothing"


def run(volts, corner, folder):
    """Returns the result line and whether the run gave every figure."""
    label = f"{corner:<4} {volts:5.3f} V"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command(volts, corner, folder), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "signoff.log"), "w") as handle:
        handle.write(done.stdout)

    found = figures(folder)
    if done.returncode != 0 or len(found) != 5:
        return f"{label}  failed: {fault(done.stdout)}", False
    # echo prints six digits, so the code is formed again from its parts
    code = found["dout"] + found["dfrac"] / 8
    return (f"{label}  code {code:8.3f}  DOUT {found['dout']:4.0f}  "
            f"DFRAC {found['dfrac']:+2.0f}  ERR {found['err']:.0f}  "
            f"conversion {found['t_conv_ns']:5.1f} ns  CPU {cpu:4.0f} s"), True


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("vin", help="input in volts, 0 to the corner's supply")
    parser.add_argument("corner", help="one of the locked corners")
    parser.add_argument("--out", help="run folder (default build/convert/CORNER-VIN)")
    parser.add_argument("--dry-run", action="store_true", help="print the signoff command only")
    args = parser.parse_args()

    try:
        volts = check(args.vin, args.corner, supplies())
    except ValueError as reason:
        print(f"convert: {reason}", file=sys.stderr)
        return 2
    folder = args.out or os.path.join("build", "convert", f"{args.corner}-{volts!r}")

    if args.dry_run:
        print(" ".join(command(volts, args.corner, folder)))
        return 0
    line, good = run(volts, args.corner, folder)
    print(line)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
