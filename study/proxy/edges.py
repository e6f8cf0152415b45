#!/usr/bin/env python3
"""Count the crossings of mid-supply of every node in a binary ngspice raw file, per clock period."""

import argparse
import sys
from pathlib import Path

import numpy as np

TCLK = 1 / 2.048e6


def read_raw(path):
    data = Path(path).read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:start].decode().splitlines()
    variables = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + index].split()[1] for index in range(variables)]
    values = np.frombuffer(data[start:start + 8 * variables * points], dtype=np.float64)
    return names, values.reshape(points, variables)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first", type=int, default=2, help="first period counted, after the start-up")
    parser.add_argument("--last", type=int, help="period after the last one counted")
    parser.add_argument("--skip", default="vdd,src,#", help="comma separated parts of names left out")
    args = parser.parse_args(argv)

    names, values = read_raw(args.raw)
    time = values[:, 0]
    last = args.last or int(time[-1] / TCLK)
    window = (time >= args.first * TCLK) & (time < last * TCLK)
    periods = last - args.first
    skip = [part for part in args.skip.split(",") if part]
    counts = {}
    for index, name in enumerate(names[1:], start=1):
        if not name.startswith("v(") or any(part in name for part in skip):
            continue
        above = values[window, index] > args.vdd / 2
        counts[name[2:-1]] = int(np.count_nonzero(above[1:] != above[:-1]))
    points = int(np.count_nonzero(window))
    print(f"periods {args.first} to {last}, {points / periods:.1f} saved points a period")
    for name, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        print(f"{name}\t{count / periods:.2f}")
    print(f"total\t{sum(counts.values()) / periods:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
