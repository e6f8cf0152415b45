import math

import numpy as np

import dsm2_model as model

CORNERS = ("ss_1v62_125", "tt", "ff_1v98_m40")
SEEDS = range(20)
SIGMAS = 3.0


def corner_spread(corner):
    values = model.realistic(corner)
    pooled, readings = model.mean_sndr(values, model.BENCH_DBFS, seeds=SEEDS)
    return pooled, np.array(readings)


def main():
    results = dict(zip(CORNERS, model.parallel(corner_spread, CORNERS)))
    lines = [
        f"SNDR over {len(SEEDS)} noise seeds (0 to {len(SEEDS) - 1}), fft.sndr on 4096 samples after 64 periods,",
        f"{model.BENCH_DBFS:.0f} dBFS at bin 3, kT/C noise, OTA at 55 dB and 20 MHz, SR {model.SPEC_OTA['slew'] / 1e6:.1f} V/us,",
        f"comparator offset {model.SPEC_OTA['offset'] * 1e3:.0f} mV and hysteresis {model.SPEC_OTA['hysteresis'] * 1e3:.0f} mV, "
        "output clipped at the OTA range. OTA noise is not in these runs.",
        "",
        "corner         mean    sigma   min     max     pooled  72 + 3 sigma",
    ]
    for corner, (pooled, readings) in results.items():
        sigma = np.std(readings, ddof=1)
        lines.append(f"{corner:<14s} {readings.mean():6.2f}  {sigma:5.2f}   {readings.min():6.2f}  "
                     f"{readings.max():6.2f}  {pooled:6.2f}  {72 + SIGMAS * sigma:6.2f}")
    lines += ["", "single readings, dB"]
    for corner, (_, readings) in results.items():
        lines.append(f"{corner:<14s} " + " ".join(f"{value:.1f}" for value in readings))

    worst = max(np.std(readings, ddof=1) for _, readings in results.values())
    target = math.ceil(2 * (72 + SIGMAS * worst)) / 2
    lines += [
        "",
        f"Pooled is the SNDR of the signal and noise powers summed over the seeds. The largest sigma is {worst:.2f} dB,",
        f"so a single run reads below 72 dB with a chance of about 0.1 % only if the mean is at least",
        f"72 + {SIGMAS:.0f} x {worst:.2f} = {72 + SIGMAS * worst:.2f} dB. We take {target:.1f} dB as the design target of the",
        "mean at every corner, OTA noise included. The budget in capacitors.txt works in pooled powers,",
        "which read about 0.4 dB under the mean of the readings, so it errs on the safe side.",
    ]
    model.write_result("spread", lines)


if __name__ == "__main__":
    main()
