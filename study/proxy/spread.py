#!/usr/bin/env python3
"""Spread of the fft.py SNDR reading for an ideal loop with the proxy's gains, over noise seeds."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import fft  # noqa: E402

PERIODS = fft.SETTLE + fft.N
GAIN1 = GAIN2 = 0.5
AMPLITUDE = 0.5            # -6 dBFS, full scale 1
NOISE = 1e-4               # input-referred, a little above kT/C of 1 pF against 1.8 V


def bitstream(seed):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * fft.SIGNAL_BIN / fft.N * np.arange(PERIODS)
    inputs = AMPLITUDE * np.sin(phase) + NOISE * rng.standard_normal(PERIODS)
    first = second = 0.0
    bits = np.empty(PERIODS)
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        first, second = first + GAIN1 * (value - bit), second + GAIN2 * (first - bit)
    return bits


def main():
    readings = np.array([fft.sndr(bitstream(seed)[fft.SETTLE:])[0] for seed in range(40)])
    print(f"seeds = {readings.size}")
    print(f"mean_db = {readings.mean():.2f}")
    print(f"std_db = {readings.std():.2f}")
    print(f"min_db = {readings.min():.2f}")
    print(f"max_db = {readings.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
