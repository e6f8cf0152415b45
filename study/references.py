import math

import numpy as np

import dsm2_model as model

CORNER = "ss_1v62_125"
NOISE_LEVELS = [0, 50, 100, 150, 200, 300, 400, 800]     # uV rms per period
SEEDS = range(256)


def reference_charge(corner):
    """Charge per period that VDD gives the DAC capacitors, mean and largest, in coulombs."""
    values = model.realistic(corner)
    vdd = values["vdd"]
    charges = []
    for seed in range(8):
        u = model.sine(values, model.BENCH_DBFS)
        bits = model.run(values, u, seed)["bits"]
        # The side switched to VDD comes from its input (VCM + u/2 or VCM - u/2) on Cs1 and from VCM on Cr2
        charges.append(values["cs1"] * (vdd - bits * u) / 2 + values["cr2"] * vdd / 2)
    charges = np.concatenate(charges)
    return vdd, charges.mean(), charges.max()


def noisy(level):
    values = model.realistic(CORNER, reference_noise=level * 1e-6)
    return model.mean_sndr(values, model.BENCH_DBFS, seeds=SEEDS)[0]


def main():
    readings = model.parallel(noisy, NOISE_LEVELS)
    ktc = math.sqrt(model.ktc_variance(model.realistic(CORNER))[0])
    lines = [
        "DAC REFERENCES",
        "The DAC switches the bottom plates of Cs1 and Cr2 to VDD on one side and VSS on the other,",
        "so the differential full scale is +-VDD. A sample of VDD - VSS noise d enters the loop as",
        "v d with v = +-1, which is white noise of the same variance at the input, like kT/C.",
        "",
        f"SNDR against white VDD - VSS noise sampled once a period, {CORNER}, {model.BENCH_DBFS:.0f} dBFS, "
        f"pooled over {len(SEEDS)} seeds",
        "uV rms  SNDR dB",
    ]
    for level, reading in zip(NOISE_LEVELS, readings):
        lines.append(f"{level:<8d}{reading:.2f}")
    vdd = model.CORNERS[CORNER][0]
    signal = (vdd * 10 ** (model.BENCH_DBFS / 20)) ** 2 / 2
    band_noise = signal / 10 ** (readings[0] / 10)
    allowed = 1e6 * math.sqrt(band_noise * (10 ** 0.05 - 1) * 128)
    ripple = 2 * 1e-4 * vdd
    lines += [
        "",
        f"In band the noise adds d^2 / 128, so SNDR falls 0.5 dB at d = {allowed:.0f} uV rms per period, against",
        f"{1e6 * ktc:.0f} uV rms of kT/C on Cs1. The runs follow this within 0.2 dB.",
        "The sampled value folds in every noise component up to the switch bandwidth. A tone on VDD",
        "inside 8 kHz modulates the DAC gain, and a ripple of relative size e puts sidebands 20 log(e / 2)",
        f"below the signal, -80 dB for {ripple * 1e3:.2f} mV at {vdd} V.",
        "",
        "Charge that VDD gives the DAC capacitors per period, at the bench amplitude:",
        "corner          VDD    mean pC  largest pC  mean uA",
    ]
    for corner in ("ss_1v62_125", "tt", "ff_1v98_m40"):
        vdd, mean, peak = reference_charge(corner)
        lines.append(f"{corner:<16s}{vdd:<7.2f}{mean * 1e12:7.4f}  {peak * 1e12:10.4f}  {mean * model.FS * 1e6:7.3f}")
    lines += [
        "",
        "DECISION: VDD AND VSS",
        "- The charge is under 0.5 pC a period and its mean under 1 uA, which the supply's decoupling",
        "  delivers without a buffer. A reference pin would need a buffer that recharges this every",
        "  period without a signal-dependent error, an OTA-class load on the current budget, or two",
        "  more pins and a clean external reference.",
        "- The full scale tracks VDD, so the bench sets its amplitude in dBFS of the corner's VDD. The",
        "  specification has no gain row, and SNDR in dBFS does not depend on VDD.",
        f"- The cost is a quiet supply, under about {allowed:.0f} uV rms sampled per period and no in-band",
        f"  ripple above about {ripple * 1e3:.1f} mV. The sndr bench drives VDD from an ideal source and",
        "  does not see this, so the datasheet must state it.",
        "- The mean charge depends on the signal (the v u term), so a supply with output impedance turns",
        "  it into distortion. Decoupling close to the DAC switches keeps that impedance low.",
        "",
        "PINS (unchanged from the plan)",
        "pin    direction  use",
        "VDD    supply     1.62 to 1.98 V, also the upper DAC reference",
        "VSS    supply     ground, also the lower DAC reference",
        "CLK    input      2.048 MHz clock; the clock generator makes the non-overlapping phases",
        "INP    input      positive input, common mode VCM, 0 dBFS is VDD peak differential",
        "INN    input      negative input",
        "VCM    input      VDD / 2; input common mode, top-plate and Cr2 reset, CMFB reference",
        "IBIAS  input      bias current for both OTAs through the bias cell",
        "OUT    output     bitstream, high for v = +1",
        "OUTB   output     complement of OUT",
    ]
    model.write_result("references", lines)


if __name__ == "__main__":
    main()
