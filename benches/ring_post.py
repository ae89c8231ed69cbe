#!/usr/bin/env python3
# ==============================================================================
# ring_post.py   Decodes the ring bench words into its figures
# ==============================================================================
import os
import re
import subprocess
import sys

DECODER = os.path.join("build", "lacramp_words.vvp")
TRIPS = 6
BITS = 25


# A missing word, a missing decoder or a decoder failure ends the run here,
# before any figure is printed.
def fail(message):
    print(f"ring_post: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def read_log(path):
    words = {"fine": {}, "cal": {}}
    trips = {}
    word_line = re.compile(r'^"?(fine|cal)\s+(\d+)\s+([01](?:\s+[01]){%d})"?\s*$' % (BITS - 1))
    trip_line = re.compile(r"^trip\s+(\d+)\s+period\s+(\S+)\s+phase\s+(\S+)\s+reset\s+(\S+)\s*$")
    with open(path) as log:
        for line in log:
            line = line.strip()
            match = word_line.match(line)
            if match:
                kind, index, bits = match.groups()
                # Q0 is printed first; the decoder takes Q24 first.
                words[kind][int(index)] = "".join(reversed(bits.split()))
                continue
            match = trip_line.match(line)
            if match:
                index = int(match.group(1))
                trips[index] = tuple(float(value) for value in match.group(2, 3, 4))
    return words, trips


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------
def decode(fine, cal):
    try:
        result = subprocess.run(["vvp", "-n", DECODER, f"+fine={fine}", f"+cal={cal}"],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"decoder did not run: {error}")
    if result.returncode != 0:
        fail(f"decoder exited with {result.returncode} on fine={fine} cal={cal}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(nf|ncal|err)\s*=\s*(-?\d+)\s*$", line)
        if match:
            values[match.group(1)] = int(match.group(2))
    if set(values) != {"nf", "ncal", "err"} or values["err"] not in (0, 1):
        fail(f"decoder output not understood for fine={fine} cal={cal}")
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        fail(f"no log at {log}")
    if not os.path.isfile(DECODER):
        fail(f"decoder {DECODER} is missing; build it with make {DECODER}")

    words, trips = read_log(log)
    expected = set(range(TRIPS))
    for kind in ("fine", "cal"):
        if set(words[kind]) != expected:
            fail(f"{kind} words found for trips {sorted(words[kind])}, expected 0 to {TRIPS - 1}")
    if set(trips) != expected:
        fail(f"timing lines found for trips {sorted(trips)}, expected 0 to {TRIPS - 1}")

    counts = []
    deviations = []
    errors = 0
    for index in sorted(expected):
        period, phase, reset = trips[index]
        if not (period > 0 and phase > 0):
            fail(f"trip {index} has no valid period or phase time")
        result = decode(words["fine"][index], words["cal"][index])
        print(f"trip {index}: fine {words['fine'][index]} cal {words['cal'][index]} "
              f"nf {result['nf']} ncal {result['ncal']} err {result['err']} "
              f"phase {phase * 1e12:.2f} ps expected {period / phase:.2f}")
        if result["err"]:
            errors += 1
            continue
        counts.append(result["ncal"])
        deviations.append(abs(result["ncal"] - period / phase))

    if not counts:
        fail("every word gave ERR, so no calibration count was measured")

    phases = [trips[index][1] for index in expected]
    resets = [trips[index][2] for index in expected]
    print(f"cal_phases = {min(counts)}")
    print(f"cal_diff_phases = {max(deviations):.3f}")
    print(f"err_words = {errors}")
    print(f"phase_ps = {max(phases) * 1e12:.2f}")
    print(f"reset_ps = {max(resets) * 1e12:.1f}")


if __name__ == "__main__":
    main()
