import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study"))
import dsm2_model as model  # noqa: E402
from dsm2_model import fft  # noqa: E402

CORNER = "ss_1v62_125"
DBFS = -6.0
SEEDS = range(48)
BAND = 8e3
NOISE_SEED = 104729                 # stream of the OTA noise, apart from kT/C
# The OTA noise is injected ten times larger in amplitude and read per unit.
# At its own size it adds about an eighth of the loop's noise power, which
# 48 seeds measure only to about 40 %.
SCALE = 10.0


def referred(corner):
    path = ROOT / "study" / "ota_noise" / "referred.txt"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == corner:
            inband, white, ugf, bandwidth, modulator = (float(x) for x in fields[1:6])
            return {"inband": inband * 1e-6, "white": white * 1e-9, "bandwidth": bandwidth * 1e6,
                    "modulator": modulator * 1e-6}
    raise SystemExit(f"budget.py: no line for {corner} in {path}")


def flicker(coefficient, length, rng):
    """A sampled sequence with one-sided density coefficient / f, in V^2/Hz."""
    frequency = np.arange(length // 2 + 1) * fft.FS / length
    amplitude = np.zeros_like(frequency)
    amplitude[1:] = np.sqrt(coefficient / frequency[1:] * fft.FS * length / 4)
    spectrum = amplitude * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size))
    spectrum[-1] = spectrum[-1].real
    return np.fft.irfft(spectrum, n=length)


def one(arguments):
    seed, ota = arguments
    values = model.realistic(CORNER)
    u = model.sine(values, DBFS)
    if ota is not None:
        rng = np.random.default_rng(NOISE_SEED + seed)
        white = rng.normal(0.0, math.sqrt(ota["white"] ** 2 * ota["bandwidth"]), u.size)
        u = u + white + flicker(ota["coefficient"], u.size, rng)
    result = model.run(values, u, seed)
    _, signal, noise = fft.sndr(result["bits"][fft.SETTLE:])
    return signal, noise


def pooled(ota):
    with Pool(2) as pool:
        parts = pool.map(one, [(seed, ota) for seed in SEEDS])
    return sum(s for s, _ in parts), sum(n for _, n in parts)


def main():
    figures = referred(CORNER)
    white, inband, bandwidth = figures["white"], figures["inband"], figures["bandwidth"]
    coefficient = (inband ** 2 - white ** 2 * BAND) / math.log(BAND)
    ota = {"white": white, "bandwidth": bandwidth, "coefficient": coefficient}

    signal0, noise0 = pooled(None)
    signal1, noise1 = pooled(ota)
    scaled = {"white": SCALE * white, "bandwidth": bandwidth, "coefficient": SCALE ** 2 * coefficient}
    _, noise_scaled = pooled(scaled)
    vdd = model.CORNERS[CORNER][0]
    amplitude = vdd * 10 ** (DBFS / 20)
    volts2 = amplitude ** 2 / 2 / (signal0 / len(SEEDS))     # V^2 per unit of the reader's power
    added = (noise_scaled - noise0) / len(SEEDS) * volts2 / SCALE ** 2

    # What the reader should see: the white floor folded by the sampling,
    # 16 of 2048 bins, and the flicker part as the mean of bins 5 to 16
    # times 16, which misses its rise under bins 1 to 4
    folded = white ** 2 * bandwidth * 2 * BAND / fft.FS
    bin_width = fft.FS / fft.N
    seen_flicker = coefficient * math.log(16.5 / 4.5) * 16 / 12
    full_flicker = coefficient * math.log(BAND)
    predicted = folded + seen_flicker

    lines = [
        "# written by study/ota_noise/budget.py",
        f"OTA noise of designs/ota_sizes.tcl at {CORNER} (study/ota_noise/referred.txt), injected at the",
        f"first integrator's input of the behavioural model, -6 dBFS, kT/C noise, {len(SEEDS)} seeds pooled.",
        "",
        f"in-band input noise from .noise, 1 Hz to 8 kHz   {1e6 * inband:8.2f} uV",
        f"white floor, 1 to 2 MHz                          {1e9 * white:8.2f} nV/rtHz",
        f"sampling bandwidth, (pi/2) beta ugf              {bandwidth / 1e6:8.2f} MHz",
        f"flicker coefficient K of K/f                     {coefficient:8.3e} V^2",
        "",
        f"hand figure at the modulator input (constraint)  {1e6 * figures['modulator']:8.2f} uV",
        f"  folded white, w^2 B / 128                      {1e6 * math.sqrt(folded):8.2f} uV",
        f"  flicker, 1 Hz to 8 kHz                         {1e6 * math.sqrt(full_flicker):8.2f} uV",
        f"as fft.py should read it                         {1e6 * math.sqrt(predicted):8.2f} uV",
        f"  flicker seen through bins 5 to 16              {1e6 * math.sqrt(seen_flicker):8.2f} uV",
        f"model: added in-band noise, per unit of x{SCALE:.0f}   {1e6 * math.sqrt(max(added, 0.0)):8.2f} uV",
        f"model: SNDR without and with the OTA noise       {10 * math.log10(signal0 / noise0):8.2f} "
        f"{10 * math.log10(signal1 / noise1):8.2f} dB",
        f"ratio of model to prediction, in power           {added / predicted:8.3f}",
        f"bin width {bin_width:.0f} Hz",
    ]
    text = "\n".join(lines) + "\n"
    (ROOT / "study" / "ota_noise" / "budget.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
