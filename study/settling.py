import math

import numpy as np

import dsm2_model as model

CORNER = "ss_1v62_125"
UGF = [0.25, 0.5, 1, 2, 3, 5, 10, 14.1, 20, 40]           # MHz
SLEW = [0.5, 1, 2, 4, 6.3, 8.4, 12.6, 16.8, 30, 60]        # V/us
SEEDS = range(32)
FAULT_SEEDS = range(20)


def design_points():
    values = model.realistic(CORNER)
    load = model.loads(values)["2"]["load"]
    gm = 2 * math.pi * 20e6 * load
    points = {}
    for gm_id in (15.0, 20.0):
        tail = 2 * gm / gm_id
        slew = tail / load
        points[gm_id] = {
            "tail": tail,
            "nominal": (20e6, slew),
            "halved, strong inversion": (20e6 / math.sqrt(2), slew / 2),
            "halved, weak inversion": (10e6, slew / 2),
        }
    return gm, load, points


def cell(job):
    ugf, slew, seeds = job
    values = model.realistic(CORNER, ugf=ugf, slew=slew)
    pooled, readings = model.mean_sndr(values, model.BENCH_DBFS, seeds=seeds)
    return pooled, readings


def main():
    jobs = [(ugf * 1e6, slew * 1e6, SEEDS) for slew in SLEW for ugf in UGF]
    grid = dict(zip([(j[0], j[1]) for j in jobs], [r[0] for r in model.parallel(cell, jobs)]))
    gm, load, points = design_points()
    marks = [(gm_id, name, *point) for gm_id, entry in points.items()
             for name, point in entry.items() if name != "tail"]
    faults = model.parallel(cell, [(ugf, slew, FAULT_SEEDS) for _, _, ugf, slew in marks])

    lines = [
        f"SNDR MAP at {CORNER} (1.62 V, 125 degC), {model.BENCH_DBFS:.0f} dBFS, kT/C noise, A0 = 55 dB,",
        "comparator 10 mV offset and 1 mV hysteresis, outputs clipped at 0.6 V.",
        f"Each cell is pooled over {len(SEEDS)} seeds. ugf and slew rate are on the heaviest integrating",
        f"load ({load * 1e12:.3f} pF, the second integrator); tau = 1 / (2 pi ugf beta) in a 239 ns phase.",
        "",
        "SR V/us \\ ugf MHz" + "".join(f"{ugf:>7g}" for ugf in UGF),
    ]
    for slew in reversed(SLEW):
        lines.append(f"{slew:>17g}" + "".join(f"{grid[ugf * 1e6, slew * 1e6]:7.1f}" for ugf in UGF))
    lines += [
        "",
        f"DESIGN POINTS. gm = 2 pi x 20 MHz x {load * 1e12:.3f} pF = {gm * 1e6:.1f} uS per input device, "
        "tail = 2 gm / (gm/Id),",
        "SR = tail / load. Halving the tail divides ugf by sqrt 2 (strong inversion) to 2 (weak",
        f"inversion) and SR by 2. Single readings over {len(FAULT_SEEDS)} seeds.",
        "",
        "gm/Id  tail uA  point                      ugf MHz  SR V/us  pooled  mean   min    max",
    ]
    for (gm_id, name, ugf, slew), (pooled, readings) in zip(marks, faults):
        readings = np.array(readings)
        lines.append(f"{gm_id:<7.0f}{points[gm_id]['tail'] * 1e6 / (2 if 'halved' in name else 1):<9.1f}"
                     f"{name:<27s}{ugf / 1e6:7.1f}  {slew / 1e6:7.1f}  {pooled:6.2f}  {readings.mean():5.2f}  "
                     f"{readings.min():5.2f}  {readings.max():5.2f}")

    worst = min(min(readings) for _, readings in faults)
    lines += [
        "",
        "Every design point lies on the flat part of the map, where the settling error is below the",
        f"noise. The lowest single reading of the halved designs is {worst:.1f} dB, so a planted fault that",
        "halves the OTA tail current cannot be expected to drop SNDR below 72 dB. The sndr row will not",
        "catch it. The OTA ugf row will, if the signed-off OTA sits within a factor of 2 (weak inversion)",
        "to sqrt 2 (strong inversion) of 20 MHz at the corner where the fault is planted. With the",
        "1.5 x ugf margin of current.txt the halved OTA reads 15 to 21 MHz, so the row catches it only",
        "if the input pair is nearer weak than strong inversion.",
    ]
    model.write_result("settling", lines)


if __name__ == "__main__":
    main()
