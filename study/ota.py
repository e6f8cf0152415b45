import math

import numpy as np

import dsm2_model as model

CORNER = "ss_1v62_125"
SEEDS = range(128)
DROP = 0.5

SWEEPS = {
    "a0": ("DC gain, dB", [15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80],
           lambda value: {"a0": 10 ** (value / 20)}),
    "ugf": ("ugf on the heaviest integrating load, MHz", [0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 3, 5, 10, 20, 40],
            lambda value: {"ugf": value * 1e6}),
    "slew": ("slew rate on the same load, V/us", [0.3, 0.5, 0.55, 0.6, 0.65, 0.7, 1, 2, 5, 20, 60],
             lambda value: {"slew": value * 1e6}),
    "clip": ("output clip, differential V", [0.15, 0.2, 0.25, 0.26, 0.27, 0.28, 0.29, 0.3, 0.4, 0.6],
             lambda value: {"clip": value}),
    "hysteresis": ("comparator hysteresis, mV", [0.5, 1, 2, 3, 5, 10],
                   lambda value: {"hysteresis": value * 1e-3}),
    "offset": ("comparator offset, mV", [5, 10, 20, 30, 50],
               lambda value: {"offset": value * 1e-3}),
}
SPEC = {"a0": 55.0, "ugf": 20.0, "slew": model.SPEC_OTA["slew"] / 1e6, "clip": 0.6,
        "hysteresis": None, "offset": None}


def ideal():
    # kT/C noise on, everything else ideal
    return model.at_corner(CORNER, noise=True)


def point(job):
    name, value = job
    changes = {} if name is None else SWEEPS[name][2](value)
    return model.mean_sndr(model.params(**{**ideal(), **changes}), model.BENCH_DBFS, seeds=SEEDS)[0]


def threshold(values, readings, floor, rising):
    """Where the sweep first falls below floor, from the good end, log-interpolated."""
    order = range(len(values) - 1, 0, -1) if rising else range(len(values) - 1)
    for i in order:
        j = i - 1 if rising else i + 1
        if readings[i] >= floor > readings[j]:
            x0, x1 = math.log(values[i]), math.log(values[j])
            fraction = (readings[i] - floor) / (readings[i] - readings[j])
            return math.exp(x0 + fraction * (x1 - x0))
    return None


def main():
    jobs = [(None, 0)] + [(name, value) for name, sweep in SWEEPS.items() for value in sweep[1]]
    results = dict(zip(jobs, model.parallel(point, jobs)))
    reference = results[None, 0]
    floor = reference - DROP

    lines = [
        f"SNDR AGAINST THE OTA AND COMPARATOR at {CORNER} (1.62 V, 125 degC), {model.BENCH_DBFS:.0f} dBFS, with kT/C noise",
        f"Each point is pooled over {len(SEEDS)} seeds (0 to {len(SEEDS) - 1}); every other figure is ideal.",
        f"All ideal: {reference:.2f} dB. The threshold is where SNDR falls {DROP} dB below that, {floor:.2f} dB.",
        "The pooled figure scatters by about 0.15 dB (one sigma).",
        "ugf and slew rate are on the heaviest integrating load (the second integrator); the first",
        f"integrator's OTA runs {model.loads(ideal())['2']['load'] / model.loads(ideal())['1']['load']:.2f} times faster on its lighter load.",
        "",
    ]
    found = {}
    for name, (label, values, _) in SWEEPS.items():
        readings = [results[name, value] for value in values]
        rising = name not in ("hysteresis", "offset")
        found[name] = threshold(values, readings, floor, rising)
        lines.append(label)
        lines.append("  " + "".join(f"{value:>8g}" for value in values))
        lines.append("  " + "".join(f"{reading:8.2f}" for reading in readings))
        lines.append("")

    slew_req = found["slew"]
    lines += [
        "REQUIREMENTS FROM THE LOOP (0.5 dB points) AND THE MARGIN THE ROWS LEAVE",
        "figure                      needed     row or design   margin",
    ]

    def fmt(value, unit):
        return "none" if value is None else f"{value:.3g} {unit}"

    a0 = found["a0"]
    lines.append(f"DC gain                     {fmt(a0, 'dB'):<11s}55 dB           "
                 + ("" if a0 is None else f"{55 - a0:.1f} dB"))
    ugf = found["ugf"]
    lines.append(f"ugf, heaviest load          {fmt(ugf, 'MHz'):<11s}20 MHz          "
                 + ("" if ugf is None else f"x {20 / ugf:.1f}"))
    lines.append(f"slew rate, same load        {fmt(slew_req, 'V/us'):<11s}{SPEC['slew']:.1f} V/us       "
                 + ("" if slew_req is None else f"x {SPEC['slew'] / slew_req:.1f}"))
    clip = found["clip"]
    lines.append(f"output range, differential  {fmt(clip, 'V'):<11s}0.6 V           "
                 + ("" if clip is None else f"x {0.6 / clip:.2f}"))
    hysteresis = found["hysteresis"]
    lines.append(f"comparator hysteresis       {fmt(hysteresis, 'mV'):<11s}1 mV assumed    "
                 + ("" if hysteresis is None else f"x {hysteresis:.1f}"))
    offset = found["offset"]
    lines.append(f"comparator offset           {fmt(offset, 'mV'):<11s}10 mV assumed   "
                 + ("no drop up to 50 mV" if offset is None else f"x {offset / 10:.1f}"))
    lines += [
        "",
        "Needed figures are interpolated on a log scale between the two points around the threshold.",
        "The design slew rate is the tail of a design just at 20 MHz, 2 x 2 pi ugf C / (gm/Id) over C,",
        f"with gm/Id = {model.GM_ID:.0f}. The slew sweep has an instant linear settling, so it only shows",
        "where the step outgrows SR x 239 ns; settling.txt has the two together.",
        "The output range needed here holds the bench amplitude only. Up to -1 dBFS the swing reaches",
        "0.38 V (loop.txt), which the 0.6 V range still holds with 37 % to spare.",
        "The first OTA also drives Cs2 in phase 1, a step not in this model.",
    ]
    model.write_result("ota", lines)


if __name__ == "__main__":
    main()
