import math

import numpy as np

import dsm2_model as model

CORNER = "ss_1v62_125"
SEEDS = range(100)
OTA_NOISE = 35e-6            # in-band input-referred noise allowed to the first OTA, V rms
OSR = 128
BAND_SHAPE = 4 / 3 * (math.pi / (2 * OSR)) ** 2      # in-band mean of |1 - z^-1|^2
UNIT = model.UNIT_CAP

# Drawn area of gx_caparray, fitted to lib_caparray (5 x 5 slots, 2 capacitors, 38.9 um x 50.5 um)
COLUMN_PITCH = 6.5
ROW = 5.0
CAPM_FAR = 1.34
TRACK, TRACK_SPACE = 0.4, 0.3
RING_AND_STRAPS = 3.2        # um of width, plus 1.6 um per capacitor for its straps


def channel(capacitors):
    tracks = capacitors + 2
    return 2 * CAPM_FAR + tracks * TRACK + (tracks - 1) * TRACK_SPACE


def grid(counts):
    # An odd count takes the centre slot, which needs an odd number of rows and columns.
    units = sum(counts)
    odd = any(count % 2 for count in counts)
    columns = math.ceil(math.sqrt(units))
    if odd and columns % 2 == 0:
        columns += 1
    rows = math.ceil(units / columns)
    if odd and rows % 2 == 0:
        rows += 1
    return columns + 2, rows + 2


def slots(counts):
    columns, rows = grid(counts)
    return columns * rows


def array_area(counts):
    columns, rows = grid(counts)
    width = columns * COLUMN_PITCH + RING_AND_STRAPS + 1.6 * len(counts)
    return width * rows * (ROW + channel(len(counts)))


def pooled_noise(values):
    signal = noise = 0.0
    for seed in SEEDS:
        result = model.run(values, model.sine(values, model.BENCH_DBFS), seed)
        _, s, n = model.fft.sndr(result["bits"][model.fft.SETTLE:])
        signal += s
        noise += n
    return noise / signal


def ideal(values):
    return {**values, "a0": math.inf, "ugf": math.inf, "slew": math.inf, "offset": 0.0,
            "hysteresis": 0.0, "clip": math.inf}


def case(name):
    realistic = model.realistic(CORNER)
    if name == "dither":
        # Same ratios on capacitors 1000 times larger, so the noise only dithers the loop
        big = {key: realistic[key] * 1000 for key in ("cs1", "ci1", "cs2", "cr2", "ci2")}
        return pooled_noise(ideal({**realistic, **big}))
    if name == "ktc":
        return pooled_noise(ideal(realistic))
    return pooled_noise(realistic)


def main():
    values = model.realistic(CORNER)
    vdd = values["vdd"]
    signal = (vdd * 10 ** (model.BENCH_DBFS / 20)) ** 2 / 2
    allowed = signal / 10 ** (model.TARGET_DB / 10)
    k = model.coefficients(values)

    measured = dict(zip(("dither", "ktc", "full"), model.parallel(case, ("dither", "ktc", "full"))))
    quantisation = measured["dither"] * signal
    first, second = model.ktc_variance(values)
    ktc1 = first / OSR
    ktc2 = second / OSR * BAND_SHAPE / k["a1"] ** 2
    loop = (measured["full"] - measured["ktc"]) * signal
    ota = OTA_NOISE ** 2
    margin = allowed - quantisation - ktc1 - ktc2 - max(loop, 0.0) - ota

    def row(name, power):
        share = 100 * power / allowed
        return (f"{name:<38s}{power:10.3e}  {1e6 * math.sqrt(abs(power)):7.1f}  "
                f"{10 * math.log10(signal / abs(power)):6.1f}  {share:6.1f} %")

    lines = [
        f"NOISE BUDGET at {CORNER} ({vdd} V, {values['temperature']:.0f} degC), {model.BENCH_DBFS:.0f} dBFS, "
        f"8 kHz band, design target {model.TARGET_DB:.1f} dB",
        f"Signal {vdd * 10 ** (model.BENCH_DBFS / 20):.4f} V peak differential, {signal:.4f} V^2. "
        "Powers are in-band, input-referred, differential.",
        "",
        f"{'item':<38s}{'V^2':>10s}  {'uV rms':>7s}  {'S/N dB':>6s}  {'share':>8s}",
        row("quantisation, dithered (simulated)", quantisation),
        row("kT/C of integrator 1 (4kT/Cs1 / OSR)", ktc1),
        row("kT/C of integrator 2 (shaped)", ktc2),
        row("OTA gain, settling, comparator, clip", loop) + ("  (below the scatter, taken as 0)" if loop < 0 else ""),
        row("first OTA, thermal and flicker", ota),
        row("margin", margin),
        row("total allowed", allowed),
        "",
        f"Quantisation is the pooled noise of {len(SEEDS)} seeds with capacitors 1000 times larger, an ideal OTA",
        "and comparator. The OTA, comparator and clip line is the pooled noise with the OTA at 55 dB, 20 MHz",
        f"and {model.SPEC_OTA['slew'] / 1e6:.1f} V/us, a 10 mV / 1 mV comparator and the 0.6 V clip, less the same runs with all of",
        "these ideal. Simulated kT/C (pooled with and without it, ideal OTA) is "
        f"{(measured['ktc'] - measured['dither']) * signal:.3e} V^2",
        f"against {ktc1 + ktc2:.3e} V^2 from the formulas.",
        f"Without the OTA line and the margin the budget reads {10 * math.log10(signal / (allowed - ota - margin)):.1f} dB, "
        f"with it {10 * math.log10(signal / (allowed - margin)):.1f} dB. The stretch row (80 dB) leaves the OTA",
        f"{1e6 * math.sqrt(max(signal / 1e8 - (allowed - ota - margin), 0)):.0f} uV rms on the mean, "
        "and a single run then reads below 80 dB about half the time.",
        "",
        "kT/C is 4kT/Cs per period, differential: each side samples kT/C in phase 1 and again in phase 2",
        "through the switches and the OTA, and the two sides are uncorrelated. The second integrator's",
        "noise is 4kT(Cs2 + Cr2)/Cs2^2 at x1, first-order shaped and divided by a1^2 at the input.",
        "",
        "FIRST SAMPLING CAPACITOR (a1 = 1/16, ss_1v62_125)",
        "Cs1  Ci1  Cs1 pF  kT/C dB  budget with the OTA line, dB  units per side",
    ]
    for count in range(3, 9):
        cs1 = count * UNIT
        line1 = 4 * model.BOLTZMANN * (values["temperature"] + 273.15) / cs1 / OSR
        total = quantisation + line1 + ktc2 + max(loop, 0.0) + ota
        units = count + 16 * count + model.UNITS["cs2"] + model.UNITS["cr2"] + model.UNITS["ci2"]
        mark = "  chosen" if count == model.UNITS["cs1"] else ""
        lines.append(f"{count:<5d}{16 * count:<5d}{cs1 * 1e12:6.3f}  {10 * math.log10(signal / line1):7.1f}  "
                     f"{10 * math.log10(signal / total):28.1f}  {units:14d}{mark}")

    lines += [
        "",
        f"CAPACITORS (unit 5 um x 5 um cap_mim_m3_1, {UNIT * 1e15:.0f} fF at tt), per side",
        "name  units  fF     role",
    ]
    roles = {"cs1": "samples the input in phase 1, takes VDD or VSS in phase 2",
             "ci1": "first integrator feedback",
             "cs2": "samples x1 in phase 1",
             "cr2": "VCM in phase 1, VDD or VSS in phase 2",
             "ci2": "second integrator feedback"}
    for name, count in model.UNITS.items():
        lines.append(f"{name.capitalize():<6s}{count:<7d}{count * UNIT * 1e15:<7.0f}{roles[name]}")
    per_side = sum(model.UNITS.values())
    lines.append(f"{per_side} units per side, {2 * per_side} in all, {2 * per_side * UNIT * 1e12:.2f} pF, "
                 f"{2 * per_side * 25} um2 of plate.")

    u = model.UNITS
    layouts = {
        "integrator 1 as one array {4 4 64 64}": [[u["cs1"], u["cs1"], u["ci1"], u["ci1"]]],
        "integrator 1 per side {4 64} x 2": [[u["cs1"], u["ci1"]]] * 2,
        "integrator 2 per side {8 1 24} x 2": [[u["cs2"], u["cr2"], u["ci2"]]] * 2,
    }
    lines += ["", "AREA ESTIMATE (slots include the dummy ring)", "layout                                 slots  um2"]
    areas = {}
    for name, arrays in layouts.items():
        area = sum(array_area(counts) for counts in arrays)
        areas[name] = area
        lines.append(f"{name:<39s}{sum(slots(c) for c in arrays):5d}  {area:7.0f}")
    first_array = min(areas[name] for name in list(layouts)[:2])
    total_area = first_array + areas["integrator 2 per side {8 1 24} x 2"]
    lines += [
        "Columns are 6.5 um apart and rows 5 um plus a channel holding one met3 track per capacitor and two",
        "B tracks. The ring and straps add 3.2 um plus 1.6 um per capacitor to the width. For lib_caparray",
        f"this gives {array_area([1, 4]):.0f} um2 against the drawn 38.9 um x 50.5 um. The smaller layout of integrator 1 and the per-side arrays of",
        f"integrator 2 take about {total_area:.0f} um2, {100 * total_area / 50000:.0f} % of the 0.05 mm2 core. Integrator 2",
        "is drawn per side because {8 8 1 1 24 24} would hold two odd counts.",
        "",
        "Ci1 = 16 Cs1 takes most of it, and the x1 swing sets that ratio. Cs1 = 3 units would save about",
        f"{first_array - 2 * array_area([3, 48]):.0f} um2 for 0.3 dB of the budget. The feed-forward loop keeps the signal out of x1,",
        "which we expect to allow about twice the a1 and half the Ci1, at the cost of a summing node at",
        "the comparator. That loop was not run.",
    ]

    lines += loads_table(values)
    model.write_result("capacitors", lines)


def loads_table(values):
    cp1, cp2 = values["cp1"], values["cp2"]
    ci1, ci2 = values["ci1"], values["ci2"]
    rows = []

    def add(ota, phase, drives, beta, load):
        rows.append((ota, phase, drives, beta, load))

    beta = ci1 / (ci1 + cp1)
    add("OTA1", "phase 1, samples", "Cs2 (x1 onto the second integrator)", beta,
        values["cload1"] + values["cs2"] + (1 - beta) * ci1)
    beta = ci1 / (ci1 + values["cs1"] + cp1)
    add("OTA1", "phase 2, integrates", "Ci1 with Cs1 at its input", beta, values["cload1"] + (1 - beta) * ci1)
    beta = ci2 / (ci2 + cp2)
    add("OTA2", "phase 1, holds x2", "comparator input", beta, values["cload2"] + (1 - beta) * ci2)
    beta = ci2 / (ci2 + values["cs2"] + values["cr2"] + cp2)
    add("OTA2", "phase 2, integrates", "Ci2 with Cs2 and Cr2 at its input", beta,
        values["cload2"] + (1 - beta) * ci2)

    heaviest = max(load for ota, phase, _, _, load in rows if "integrates" in phase)
    gm = 2 * math.pi * values["ugf"] * heaviest
    lines = [
        "",
        "OTA LOADS PER PHASE, per side",
        "Assumed: OTA input 0.15 pF per side, CMFB capacitors 0.1 pF per output, wiring and",
        "bottom plates 0.1 pF at each OTA output, comparator input 20 fF. Load = CL + (1 - beta) Ci.",
        "ugf and tau are for the gm that gives 20 MHz on the heaviest integrating load "
        f"({gm * 1e6:.1f} uS).",
        "",
        "OTA   phase                drives                               beta    load pF  ugf MHz  tau ns",
    ]
    for ota, phase, drives, beta, load in rows:
        ugf = gm / (2 * math.pi * load)
        tau = 1 / (2 * math.pi * ugf * beta)
        lines.append(f"{ota:<6s}{phase:<21s}{drives:<37s}{beta:6.3f}  {load * 1e12:7.3f}  {ugf / 1e6:7.1f}  {tau * 1e9:6.2f}")
    lines += [
        "",
        "The heaviest integrating load is the second integrator's, so the ugf row and the OTA benches",
        "must take that load. The heaviest load of all is the first OTA in phase 1, where it charges",
        "Cs2, but with beta near 1 its time constant stays close to the integrating ones.",
    ]
    return lines


if __name__ == "__main__":
    main()
