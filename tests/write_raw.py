#!/usr/bin/env python3
# ==============================================================================
# write_raw.py   Binary ngspice raw file from a typed table, for tests
# ==============================================================================
"""Usage: write_raw.py TABLE RAW [--cut BYTES]

TABLE holds the vector names on its first line and one row of values a
frequency below it. --cut drops that many bytes from the end."""

import struct
import sys


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    names, rows = lines[0], [[float(value) for value in row] for row in lines[1:]]
    header = ["Title: test table", "Date: none", "Plotname: Noise Spectral Density Curves",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    if "--cut" in argv:
        data = data[:-int(argv[argv.index("--cut") + 1])]
    with open(argv[2], "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + data)


if __name__ == "__main__":
    main(sys.argv)
