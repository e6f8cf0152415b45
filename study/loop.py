import math

import numpy as np

import dsm2_model as model

RATIOS = (1.5, 1.75, 2.0, 2.25, 2.5, 3.0)
LEVELS = (-12.0, -9.0, -6.0, -4.0, -3.0, -2.0, -1.0)
PHASES = tuple(np.linspace(0, 2 * math.pi, 16, endpoint=False))
ALLOWED = 0.48          # 80 % of the 0.6 V differential range at 1.62 V
SWING_LEVELS = (-6.0, -3.0, -2.0, -1.0)
STABLE_DBFS = -1.0


def unscaled(ratio):
    # a1 = b1 = b2 = 1 and a2 = ratio, so x1 and x2 read in units of the textbook loop
    return model.params(vdd=1.0, cs1=1e-12, ci1=1e-12, cs2=1e-12, ci2=1e-12, cr2=ratio * 1e-12)


def textbook_point(job):
    ratio, dbfs = job
    values = unscaled(ratio)
    signal = noise = 0.0
    peak1 = peak2 = 0.0
    for phase in PHASES:
        result = model.run(values, model.sine(values, dbfs, phase=phase))
        _, s, n = model.fft.sndr(result["bits"][model.fft.SETTLE:])
        signal += s
        noise += n
        peak1 = max(peak1, np.abs(result["x1"][model.fft.SETTLE:]).max())
        peak2 = max(peak2, np.abs(result["x2"][model.fft.SETTLE:]).max())
    return 10 * math.log10(signal / noise), peak1, peak2


def swing_point(dbfs):
    # Worst corner with noise and the OTA at its rows, unclipped to see the natural swing
    values = model.realistic("ss_1v62_125", clip=math.inf)
    states = {"x1": [], "x2": []}
    for seed in range(8):
        for phase in PHASES[::4]:
            result = model.run(values, model.sine(values, dbfs, phase=phase), seed)
            for name in states:
                states[name].append(np.abs(result[name][model.fft.SETTLE:]))
    return {name: np.concatenate(parts) for name, parts in states.items()}


def main():
    jobs = [(ratio, dbfs) for ratio in RATIOS for dbfs in LEVELS]
    points = dict(zip(jobs, model.parallel(textbook_point, jobs)))
    k = model.coefficients(model.params())

    lines = [
        "Loop: Boser-Wooley, two delaying integrators, DAC into both, 1-bit quantiser.",
        "x1[n+1] = x1[n] + a1 (u[n] - v[n] VDD),  x2[n+1] = x2[n] + b2 x1[n] - a2 v[n] VDD,",
        "v[n] = sign x2[n].  NTF = (1 - z^-1)^2 when a2 = 2 a1 b2 (ratio r = a2 / (a1 b2) = 2).",
        "",
        "SQNR TUNING (ideal loop, fft.sndr, powers summed over 16 input phases)",
        "r sets the noise transfer function. a1 and b2 only scale x1 and x2, so they are",
        "chosen for swing afterwards. X1 = x1 / (a1 VDD) and X2 = x2 / (a1 b2 VDD) are the",
        "states in units of the textbook loop (peaks after the 64 settling periods).",
        "",
        "SQNR, dB",
        "r     " + "".join(f"{dbfs:>8.0f}" for dbfs in LEVELS),
    ]
    for ratio in RATIOS:
        lines.append(f"{ratio:<6.2f}" + "".join(f"{points[ratio, d][0]:8.1f}" for d in LEVELS))
    lines += ["", "peak X1 / peak X2", "r     " + "".join(f"{dbfs:>12.0f}" for dbfs in LEVELS)]
    for ratio in RATIOS:
        lines.append(f"{ratio:<6.2f}" + "".join(
            f"{points[ratio, d][1]:6.2f}/{points[ratio, d][2]:<5.2f}" for d in LEVELS))

    swings = dict(zip(SWING_LEVELS, model.parallel(swing_point, SWING_LEVELS)))
    scale = {"x1": k["a1"] * 1.62, "x2": k["a1"] * k["b2"] * 1.62}
    noiseless = {(d, name): points[2.0, d][1 if name == "x1" else 2] * scale[name]
                 for d in SWING_LEVELS for name in scale}
    raise_pct = 100 * max(swings[d][name].max() / noiseless[d, name] - 1 for d, name in noiseless)
    peak1 = max(points[2.0, d][1] for d in LEVELS if d <= STABLE_DBFS)
    peak2 = max(points[2.0, d][2] for d in LEVELS if d <= STABLE_DBFS)
    limit = ALLOWED / 1.62
    lines += [
        "",
        "r = 2 is kept. It is within 1 dB of the best r from -6 to -3 dBFS and gives the textbook NTF.",
        f"Up to {STABLE_DBFS:.0f} dBFS the noiseless peaks are X1 = {peak1:.2f} and X2 = {peak2:.2f}, so at 1.62 V",
        f"a1 <= {limit:.4f} / {peak1:.2f} = {limit / peak1:.4f} and a1 b2 <= {limit / peak2:.4f}. Noise, the OTA",
        f"and the comparator raise the peaks by up to {raise_pct:.0f} % (table below), and a2 / b2 = 2 a1 must",
        "be a ratio of whole units with at most one odd count per array, so a1 = 1/16 and b2 = 1/3.",
        "",
        "CHOSEN COEFFICIENTS",
        "coefficient  value    capacitors (MIM units per side)",
        f"a1 = b1      {k['a1']:.5f}  Cs1 / Ci1 = {model.UNITS['cs1']} / {model.UNITS['ci1']} (shared input and DAC capacitor)",
        f"b2           {k['b2']:.5f}  Cs2 / Ci2 = {model.UNITS['cs2']} / {model.UNITS['ci2']}",
        f"a2           {k['a2']:.5f}  Cr2 / Ci2 = {model.UNITS['cr2']} / {model.UNITS['ci2']}",
        f"r = a2 / (a1 b2) = {k['a2'] / (k['a1'] * k['b2']):.3f}",
        "",
        f"SWING AT 1.62 V, 125 degC (kT/C, OTA at 55 dB / 20 MHz, no clip), allowed {ALLOWED} V",
        "8 seeds x 4 phases per amplitude. Share of samples by |x| in tenths of the allowed",
        "swing; the last column is above it. The noiseless column is the ideal loop's peak, scaled.",
    ]
    edges = np.linspace(0, ALLOWED, 11)
    header = "dBFS  state  noiseless  peak V  " + "".join(f"{int(10 * i):>3d}-{int(10 * i + 10):<3d}" for i in range(10)) + "  >100"
    lines.append(header)
    for dbfs in SWING_LEVELS:
        for name in ("x1", "x2"):
            data = swings[dbfs][name]
            counts, _ = np.histogram(np.minimum(data, ALLOWED), bins=edges)
            counts[-1] -= np.count_nonzero(data > ALLOWED)
            shares = 100 * counts / data.size
            above = 100 * np.count_nonzero(data > ALLOWED) / data.size
            lines.append(f"{dbfs:<6.0f}{name:<7s}{noiseless[dbfs, name]:9.3f}  {data.max():6.3f}  " +
                         "".join(f"{share:6.1f}%" for share in shares) + f"{above:6.1f}%")
    worst = max(swings[d][name].max() for d in SWING_LEVELS if d <= STABLE_DBFS for name in ("x1", "x2"))
    lines += [
        "",
        f"The bench amplitude is {model.BENCH_DBFS:.0f} dBFS and the largest amplitude we call stable is "
        f"{STABLE_DBFS:.0f} dBFS (amplitude.txt).",
        f"Up to {STABLE_DBFS:.0f} dBFS the largest swing is {worst:.3f} V against the allowed {ALLOWED} V, "
        "so the feed-forward form is not needed." if worst <= ALLOWED else
        f"Up to {STABLE_DBFS:.0f} dBFS the largest swing is {worst:.3f} V, above the allowed {ALLOWED} V.",
    ]
    model.write_result("loop", lines)


if __name__ == "__main__":
    main()
