import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402

BOLTZMANN = 1.380649e-23
FS = fft.FS
PERIOD = 1 / FS
NONOVERLAP = 5e-9
SETTLE_TIME = 244e-9 - NONOVERLAP     # integrating phase less the non-overlap
UNIT_CAP = 54e-15                     # 5 um by 5 um cap_mim_m3_1 at tt
TOTAL = fft.SETTLE + fft.N

CORNERS = {
    "tt": (1.8, 27.0),
    "ss_1v62_125": (1.62, 125.0),
    "ss_1v62_m40": (1.62, -40.0),
    "ff_1v98_m40": (1.98, -40.0),
    "ff_1v98_125": (1.98, 125.0),
}

# CHOSEN DESIGN
# Capacitors per side in MIM units, integrator 1 shares its sampling and DAC capacitor
UNITS = {"cs1": 4, "ci1": 64, "cs2": 8, "cr2": 1, "ci2": 24}
BENCH_DBFS = -6.0
TARGET_DB = 78.0                      # mean at every corner, 72 dB plus three sigma of the reader

DESIGN = {
    "vdd": 1.8,
    "temperature": 27.0,
    **{name: count * UNIT_CAP for name, count in UNITS.items()},
    "cp1": 0.15e-12,                  # OTA input, per side
    "cp2": 0.15e-12,
    "cload1": 0.20e-12,               # CMFB 0.1 pF and wiring 0.1 pF, per side
    "cload2": 0.22e-12,               # CMFB, wiring and 20 fF of comparator input
    "a0": math.inf,
    "ugf": math.inf,                  # on the heaviest integrating load
    "slew": math.inf,                 # differential, V/s, on the same load
    "clip": math.inf,                 # differential, both integrators
    "offset": 0.0,
    "hysteresis": 0.0,
    "reference_noise": 0.0,           # rms of VDD - VSS per period at the DAC, V
    "noise": False,
}

# OTA just at its rows with the tail from gm/Id = 15 per input device, and a latch comparator
GM_ID = 15.0
SPEC_OTA = {
    "a0": 10 ** (55 / 20),
    "ugf": 20e6,
    "slew": 4 * math.pi * 20e6 / GM_ID,
    "offset": 10e-3,
    "hysteresis": 1e-3,
}

POSITIVE = ("vdd", "cs1", "ci1", "cs2", "cr2", "ci2", "a0", "ugf", "slew", "clip")
NON_NEGATIVE = ("cp1", "cp2", "cload1", "cload2", "hysteresis", "reference_noise")
REQUIRED = POSITIVE + NON_NEGATIVE + ("temperature", "offset", "noise")


class ModelError(ValueError):
    pass


def params(**changes):
    """The chosen design with some entries replaced, checked."""
    values = {**DESIGN, **changes}
    check(values)
    return values


def at_corner(name, **changes):
    vdd, temperature = CORNERS[name]
    return params(vdd=vdd, temperature=temperature, **changes)


def output_range(vdd):
    """Linear differential output range of the OTA, 0.6 V at 1.62 V, each output gaining headroom."""
    return 0.6 + (vdd - 1.62)


def realistic(name, **changes):
    """A corner with kT/C noise, the OTA just at its rows and the output clipped at its range."""
    vdd = CORNERS[name][0]
    return at_corner(name, **{"noise": True, "clip": output_range(vdd), **SPEC_OTA, **changes})


def check(values):
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    for name in POSITIVE:
        value = values[name]
        if not isinstance(value, (int, float)) or not value > 0:
            raise ModelError(f"{name} must be a positive number, not {value!r}")
    for name in NON_NEGATIVE:
        value = values[name]
        if not isinstance(value, (int, float)) or not value >= 0:
            raise ModelError(f"{name} must be zero or positive, not {value!r}")
    if not values["temperature"] > -273.15:
        raise ModelError(f"temperature {values['temperature']} is below absolute zero")


def coefficients(values):
    a1 = values["cs1"] / values["ci1"]
    return {"a1": a1, "b1": a1, "b2": values["cs2"] / values["ci2"],
            "a2": values["cr2"] / values["ci2"]}


# INTEGRATOR
def charge_transfer(x, drive, cs, ci, cp, a0, reference=0.0, cr=0.0):
    """Integrator output after a full charge transfer with OTA gain a0, in differential volts.

    drive is sampled on cs and reference on cr; with cr = 0 the same capacitor takes both.
    Charge conservation at the summing node, whose voltage is -x / a0, gives
    x' = leak x + gain (cs drive - cr reference) / ci with beta = ci / (ci + cs + cr + cp),
    gain = 1 / (1 + 1 / (beta a0)) and leak = (1 + (1 + cp / ci) / a0) gain.
    """
    beta = ci / (ci + cs + cr + cp)
    gain = 1 / (1 + 1 / (beta * a0))
    leak = (1 + (1 + cp / ci) / a0) * gain
    return leak * x + gain * (cs * drive - cr * reference) / ci


def settle(x, target, tau, slew, time=SETTLE_TIME):
    """Output at the end of the phase, from x towards target, with one pole and a slew limit.

    For a step s = target - x and a phase of length t:
        |s| <= SR tau              x + s (1 - exp(-t / tau))
        otherwise the output slews for t0 = |s| / SR - tau, then
        t0 < t                     target - sign(s) SR tau exp(-(t - t0) / tau)
        t0 >= t                    x + sign(s) SR t
    This is the settling model of Malcovati et al., "Behavioral modeling of switched-capacitor
    sigma-delta modulators", IEEE Transactions on Circuits and Systems I, 2003.
    """
    step = target - x
    size = abs(step)
    if size == 0:
        return x
    sign = 1.0 if step > 0 else -1.0
    if size <= slew * tau:
        return x + step * (1 - math.exp(-time / tau))
    start = size / slew - tau          # end of the slewing part
    if start >= time:
        return x + sign * slew * time
    if tau == 0:
        return target
    return target - sign * slew * tau * math.exp(-(time - start) / tau)


def comparator(x, previous, offset, hysteresis):
    # Hysteresis moves the threshold away from the previous decision.
    threshold = offset - 0.5 * hysteresis * previous
    return 1.0 if x >= threshold else -1.0


# LOADS
def loads(values):
    """Feedback factor, effective load and time constant of each OTA in its integrating phase."""
    result = {}
    for stage, inputs in (("1", values["cs1"]), ("2", values["cs2"] + values["cr2"])):
        ci, cp, cload = values["ci" + stage], values["cp" + stage], values["cload" + stage]
        beta = ci / (ci + inputs + cp)
        result[stage] = {"beta": beta, "load": cload + (1 - beta) * ci}
    heaviest = max(entry["load"] for entry in result.values())
    for entry in result.values():
        # Both integrators use the same OTA, so gm and the tail current scale with the load.
        ugf = values["ugf"] * heaviest / entry["load"]
        entry["ugf"] = ugf
        entry["slew"] = values["slew"] * heaviest / entry["load"]
        entry["tau"] = 0.0 if math.isinf(ugf) else 1 / (2 * math.pi * ugf * entry["beta"])
    return result


# NOISE
def ktc_variance(values):
    """Differential kT/C variance per period of each integrator at its own input, in V^2.

    Each side samples kT/C in phase 1 and again in phase 2, through the switches and the OTA,
    so 2 kT/Cs per side, and the uncorrelated sides double it: 4 kT/Cs. The second integrator
    counts Cs2 and Cr2, referred to x1 through Cs2.
    """
    kt = BOLTZMANN * (values["temperature"] + 273.15)
    first = 4 * kt / values["cs1"]
    second = 4 * kt * (values["cs2"] + values["cr2"]) / values["cs2"] ** 2
    return first, second


# LOOP
def run(values, u, seed=1):
    """Run the loop on input u (differential volts); returns bits (+1/-1), states and noise."""
    check(values)
    u = np.asarray(u, dtype=float)
    count = len(u)
    vdd = values["vdd"]
    a0 = values["a0"]
    clip = values["clip"]
    offset, hysteresis = values["offset"], values["hysteresis"]
    stage = loads(values)
    tau1, slew1 = stage["1"]["tau"], stage["1"]["slew"]
    tau2, slew2 = stage["2"]["tau"], stage["2"]["slew"]
    ideal_settling = math.isinf(values["ugf"]) and math.isinf(values["slew"])

    if values["noise"]:
        rng = np.random.default_rng(seed)
        first, second = ktc_variance(values)
        noise1 = rng.normal(0.0, math.sqrt(first), count)
        noise2 = rng.normal(0.0, math.sqrt(second), count)
    else:
        noise1 = np.zeros(count)
        noise2 = np.zeros(count)
    if values["reference_noise"] > 0:
        # A stream of its own, so that the kT/C draws of a seed do not change
        reference = vdd + np.random.default_rng(seed + 7919).normal(0.0, values["reference_noise"], count)
    else:
        reference = np.full(count, float(vdd))

    # Charge transfer as x' = leak x + gain (drive terms), per integrator
    cs1, ci1, cp1 = values["cs1"], values["ci1"], values["cp1"]
    cs2, cr2, ci2, cp2 = values["cs2"], values["cr2"], values["ci2"], values["cp2"]
    leak1 = charge_transfer(1.0, 0.0, cs1, ci1, cp1, a0)
    gain1 = charge_transfer(0.0, 1.0, cs1, ci1, cp1, a0) * ci1 / cs1
    leak2 = charge_transfer(1.0, 0.0, cs2, ci2, cp2, a0, cr=cr2)
    gain2 = charge_transfer(0.0, 1.0, cs2, ci2, cp2, a0, cr=cr2) * ci2 / cs2
    a1, b2, a2 = cs1 / ci1, cs2 / ci2, cr2 / ci2

    bits = np.empty(count)
    x1s = np.empty(count)
    x2s = np.empty(count)
    x1 = x2 = 0.0
    bit = -1.0
    for n in range(count):
        x1s[n] = x1
        x2s[n] = x2
        bit = comparator(x2, bit, offset, hysteresis)
        bits[n] = bit
        feedback = bit * reference[n]
        target1 = leak1 * x1 + gain1 * a1 * (u[n] + noise1[n] - feedback)
        target2 = leak2 * x2 + gain2 * (b2 * (x1 + noise2[n]) - a2 * feedback)
        if ideal_settling:
            x1, x2 = target1, target2
        else:
            x1 = settle(x1, target1, tau1, slew1)
            x2 = settle(x2, target2, tau2, slew2)
        if x1 > clip:
            x1 = clip
        elif x1 < -clip:
            x1 = -clip
        if x2 > clip:
            x2 = clip
        elif x2 < -clip:
            x2 = -clip
    return {"bits": bits, "x1": x1s, "x2": x2s, "noise1": noise1, "noise2": noise2}


# BENCH
def sine(values, dbfs, length=TOTAL, phase=0.3):
    """Coherent sine at bin 3, amplitude in dB of the corner's full scale (vdd peak)."""
    amplitude = values["vdd"] * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * fft.SIGNAL_BIN * np.arange(length) / fft.N + phase)


def sndr(values, dbfs, seed=1, phase=0.3):
    """SNDR from the project's reader, and the run it came from."""
    result = run(values, sine(values, dbfs, phase=phase), seed)
    try:
        db = fft.sndr(result["bits"][fft.SETTLE:])[0]
    except fft.BenchError:
        db = float("nan")     # no signal bin left, an overloaded loop
    return db, result


def mean_sndr(values, dbfs, seeds=range(16), phases=(0.3,)):
    """SNDR from the signal and noise powers summed over runs, and the single readings."""
    signal = noise = 0.0
    readings = []
    for seed in seeds:
        for phase in phases:
            result = run(values, sine(values, dbfs, phase=phase), seed)
            try:
                db, s, n = fft.sndr(result["bits"][fft.SETTLE:])
            except fft.BenchError:
                readings.append(float("nan"))
                continue
            signal += s
            noise += n
            readings.append(db)
    if noise == 0:
        return float("nan"), readings
    return 10 * math.log10(signal / noise), readings


def parallel(function, items, processes=2):
    with Pool(processes) as pool:
        return pool.map(function, items)


def write_result(name, lines):
    folder = ROOT / "study" / "results"
    folder.mkdir(exist_ok=True)
    text = f"# written by study/{name}.py\n" + "\n".join(lines).rstrip() + "\n"
    (folder / f"{name}.txt").write_text(text)
    print(text)
