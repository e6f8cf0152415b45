#!/usr/bin/env python3
"""SNDR and supply current of one sndr run, from its bitstream and its log."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

FS = 2.048e6
SETTLE = 64
N = 4096
SIGNAL_BIN = 3
SIGNAL_BINS = (2, 3, 4)
DROPPED_BINS = (0, 1)
BAND_BINS = 16             # bins 1 to 16, 500 Hz to 8 kHz
LOW, HIGH = 0.2, 0.8       # share of VDD a settled output must be below or above

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DELIVERED = re.compile(r"^\s*delivered_(\w+)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def hann(n):
    # Periodic form. The symmetric one leaks a coherent sine into the band at -81 dB.
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (N,):
        raise BenchError(f"{samples.size} samples after settling, expected {N}")
    return np.abs(np.fft.rfft(samples * hann(N))) ** 2


def sndr(samples):
    """Return (sndr_db, signal power, noise power) of N samples, in window-scaled units."""
    power = spectrum(samples)
    band = power[:BAND_BINS + 1]
    if not np.all(np.isfinite(band)):
        raise BenchError("the spectrum holds a value that is not a number")

    noise_bins = [k for k in range(1, BAND_BINS + 1) if k not in SIGNAL_BINS + DROPPED_BINS]
    peak = max(range(2, BAND_BINS + 1), key=lambda k: band[k])
    if peak != SIGNAL_BIN:
        raise BenchError(f"the largest in-band bin is {peak}, not the signal bin {SIGNAL_BIN}")

    # Noise under the signal and the dropped bin, taken as the mean of the noise bins
    per_bin = float(np.mean(band[noise_bins]))
    signal = float(np.sum(band[list(SIGNAL_BINS)])) - len(SIGNAL_BINS) * per_bin
    noise = BAND_BINS * per_bin
    if per_bin <= 0:
        raise BenchError("the band holds no noise, so the bitstream cannot be a modulator's")
    if signal <= noise / BAND_BINS:
        raise BenchError("no signal above the noise at the signal bin")
    return 10 * np.log10(signal / noise), signal, noise


def read_bitstream(path, vdd):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"{path.name} line {number} is not 'time value': {line.strip()[:60]}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))

    if len(values) != SETTLE + N:
        raise BenchError(f"{path.name} holds {len(values)} samples, expected {SETTLE + N}")
    steps = np.diff(times)
    if np.max(np.abs(steps * FS - 1)) > 1e-3:
        raise BenchError(f"{path.name} is not sampled once per clock period of {1e9 / FS:.3f} ns")

    values = np.array(values)
    undecided = np.flatnonzero((values > LOW * vdd) & (values < HIGH * vdd))
    if undecided.size:
        first = undecided[0]
        raise BenchError(f"sample {first} at {times[first]:.4e} s reads {values[first]:.3f} V, "
                         f"neither low nor high at VDD = {vdd} V")
    return np.where(values > vdd / 2, 1.0, -1.0)


def read_delivered(path):
    """Mean current each bench source delivers into the modulator, in amperes."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    currents = {}
    for line in path.read_text(errors="replace").splitlines():
        match = DELIVERED.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"delivered_{name} reads '{value}', not a number")
        if name in currents:
            raise BenchError(f"delivered_{name} is printed twice")
        currents[name] = float(value)
    if "vdd" not in currents:
        raise BenchError(f"{path.name} prints no delivered_vdd")
    return currents


def supply_ua(currents):
    # A source whose mean current leaves the modulator (a sinking IBIAS) counts as zero.
    return 1e6 * sum(max(current, 0.0) for current in currents.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--bitstream", default="bitstream.txt")
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)

    try:
        if not args.run_dir:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        if args.vdd is None or not args.vdd > 0:
            raise BenchError("no supply voltage given and SIGNOFF_VDD is not set")
        run_dir = Path(args.run_dir)
        bits = read_bitstream(run_dir / args.bitstream, args.vdd)
        sndr_db, _, _ = sndr(bits[SETTLE:])
        idd = supply_ua(read_delivered(run_dir / args.log))
    except BenchError as error:
        print(f"fft.py: error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr_db:.3f}")
    print(f"idd_ua = {idd:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
