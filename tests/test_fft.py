import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, textbook_loop as second_order

sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402

N = fft.N
TOTAL = fft.SETTLE + fft.N
PERIOD = 1 / fft.FS
VDD = 1.8


def sine(amplitude, bin_=3, length=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(length) / N + phase)


def write_run(folder, bits, vdd=VDD, delivered=None, spacing=PERIOD, levels=(0.0, 1.0)):
    low, high = levels
    volts = np.where(np.asarray(bits) > 0, high * vdd, low * vdd)
    times = 0.5 * PERIOD + spacing * np.arange(len(volts))
    (folder / "bitstream.txt").write_text(
        "".join(f" {t:.9e}  {v:.6e}\n" for t, v in zip(times, volts)))
    if delivered is None:
        delivered = {"vdd": 2.0e-4, "vcm": 1.0e-6, "ibias": -1.0e-5}
    (folder / "run.log").write_text(
        "Circuit: sndr\n" + "".join(f"delivered_{name}      =  {value:e}\n"
                                    for name, value in delivered.items()))
    return folder


def run_fft(folder, vdd=VDD):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fft.py"), str(folder),
                             "--vdd", str(vdd)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture(scope="module")
def modulator_bits():
    return second_order(0.5 * np.sin(2 * np.pi * 3 * np.arange(TOTAL) / N + 0.3))


# KNOWN SIGNAL AND NOISE
def test_sine_in_white_noise_reads_hand_figure():
    # SNR in the band is (A^2/2) / (sigma^2 / OSR); the estimate spreads by about 1.7 dB a run,
    # so the powers are averaged over 64 noise draws before they are compared.
    amplitude, sigma = 0.5, 1e-3
    rng = np.random.default_rng(11)
    signals, noises = [], []
    for _ in range(64):
        _, signal, noise = fft.sndr(sine(amplitude) + sigma * rng.standard_normal(N))
        signals.append(signal)
        noises.append(noise)
    hand = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 / 128))
    measured = 10 * np.log10(np.mean(signals) / np.mean(noises))
    assert abs(measured - hand) < 0.3


def test_noise_under_hidden_bins_is_counted():
    # Counting only the twelve noise bins would read 10 log(16/12) = 1.25 dB high.
    rng = np.random.default_rng(5)
    noise = [fft.sndr(sine(0.5) + 1e-3 * rng.standard_normal(N))[2] for _ in range(64)]
    per_bin = 0.375 * N * 1e-6     # Hann-weighted power of one bin of white noise
    assert abs(10 * np.log10(np.mean(noise) / (16 * per_bin))) < 0.3


@pytest.mark.xfail(strict=True, reason="listed as miss:fft_flicker in signoff/pending")
def test_flicker_noise_reads_hand_figure():
    # Bins 1 to 4 hold the most 1/f noise but are estimated from bins 5 to 16, so pure
    # flicker noise reads 2.9 dB high. The in-band noise of each draw is summed exactly.
    rng = np.random.default_rng(3)
    bins = np.arange(N // 2 + 1)
    shape = np.zeros(bins.size)
    shape[1:] = 1 / bins[1:]
    signals, noises, truths = [], [], []
    for _ in range(128):
        draw = np.sqrt(shape / 2) * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
        noise = np.fft.irfft(draw, N) * 1e-3 * N
        truths.append(2 * np.sum(np.abs(np.fft.rfft(noise)[1:17]) ** 2) / N ** 2)
        _, signal, estimate = fft.sndr(sine(0.5) + noise)
        signals.append(signal)
        noises.append(estimate)
    hand = 10 * np.log10(0.5 ** 2 / 2 / np.mean(truths))
    measured = 10 * np.log10(np.mean(signals) / np.mean(noises))
    assert abs(measured - hand) < 0.3


def test_noiseless_sine_reads_above_150_db():
    assert fft.sndr(sine(0.5))[0] > 150


def test_ideal_second_order_loop_meets_textbook_sqnr():
    # Linear model at -12 dBFS, quantiser error of variance 1/3 shaped by (1 - z^-1)^2.
    # Powers are averaged over eight start phases, because a 1-bit loop carries tones.
    amplitude = 0.25
    signals, noises = [], []
    for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False):
        bits = second_order(amplitude * np.sin(2 * np.pi * 3 * np.arange(TOTAL) / N + phase))
        _, signal, noise = fft.sndr(bits[fft.SETTLE:])
        signals.append(signal)
        noises.append(noise)
    textbook = 10 * np.log10(amplitude ** 2 / 2 / (np.pi ** 4 / (5 * 128 ** 5) / 3))
    measured = 10 * np.log10(np.mean(signals) / np.mean(noises))
    assert abs(measured - textbook) < 3


# THE COMMAND ON A RUN FOLDER
def test_run_folder_prints_both_figures(tmp_path, modulator_bits):
    code, figures, error = run_fft(write_run(tmp_path, modulator_bits))
    assert code == 0, error
    assert figures["sndr_db"] == pytest.approx(fft.sndr(modulator_bits[fft.SETTLE:])[0], abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(201.0)


def test_settling_periods_are_skipped(tmp_path, modulator_bits):
    bits = modulator_bits.copy()
    bits[:fft.SETTLE] = 1.0
    code, figures, _ = run_fft(write_run(tmp_path, bits))
    assert code == 0
    assert figures["sndr_db"] == pytest.approx(fft.sndr(modulator_bits[fft.SETTLE:])[0], abs=1e-3)


def test_sinking_ibias_counts_as_zero():
    assert fft.supply_ua({"vdd": 2.57e-4, "ibias": -1.0e-5}) == pytest.approx(257.0)
    assert fft.supply_ua({"ibias": -1.0e-5, "vdd": 2.57e-4, "vcm": 3e-6}) == pytest.approx(260.0)


def test_levels_just_inside_the_decided_band_pass(tmp_path, modulator_bits):
    code, _, error = run_fft(write_run(tmp_path, modulator_bits, levels=(0.19, 0.81)))
    assert code == 0, error


# BAD INPUT FAILS
@pytest.mark.parametrize("levels", [(0.21, 1.0), (0.0, 0.79)])
def test_undecided_level_fails(tmp_path, modulator_bits, levels):
    code, figures, error = run_fft(write_run(tmp_path, modulator_bits, levels=levels))
    assert code != 0 and "neither low nor high" in error and not figures


@pytest.mark.parametrize("length", [TOTAL - 1, TOTAL + 1])
def test_wrong_sample_count_fails(tmp_path, modulator_bits, length):
    bits = np.resize(modulator_bits, length)
    code, figures, error = run_fft(write_run(tmp_path, bits))
    assert code != 0 and f"holds {length} samples" in error and not figures


@pytest.mark.parametrize("stretch", [1.0011, 0.9989])
def test_sampling_off_the_clock_period_fails(tmp_path, modulator_bits, stretch):
    code, _, error = run_fft(write_run(tmp_path, modulator_bits, spacing=PERIOD * stretch))
    assert code != 0 and "once per clock period" in error


def test_sampling_within_tolerance_passes(tmp_path, modulator_bits):
    code, _, error = run_fft(write_run(tmp_path, modulator_bits, spacing=PERIOD * 1.0009))
    assert code == 0, error


def test_signal_outside_its_bin_fails(tmp_path):
    bits = second_order(0.5 * np.sin(2 * np.pi * 5 * np.arange(TOTAL) / N))
    code, figures, error = run_fft(write_run(tmp_path, bits))
    assert code != 0 and "not the signal bin 3" in error and not figures


def test_no_signal_fails(tmp_path):
    code, figures, error = run_fft(write_run(tmp_path, second_order(np.zeros(TOTAL))))
    assert code != 0 and "not the signal bin" in error and not figures


@pytest.mark.parametrize("line", ["1.2e-07 1.8 0.0", "1.2e-07 high", "1.2e-07 1.8V", "nan 1.8"])
def test_garbled_bitstream_fails(tmp_path, modulator_bits, line):
    write_run(tmp_path, modulator_bits)
    path = tmp_path / "bitstream.txt"
    rows = path.read_text().splitlines()
    rows[2000] = line
    path.write_text("\n".join(rows) + "\n")
    code, figures, error = run_fft(tmp_path)
    assert code != 0 and "line 2001" in error and not figures


def test_missing_bitstream_fails(tmp_path, modulator_bits):
    write_run(tmp_path, modulator_bits)
    (tmp_path / "bitstream.txt").unlink()
    code, figures, error = run_fft(tmp_path)
    assert code != 0 and "missing" in error and not figures


def test_missing_log_fails(tmp_path, modulator_bits):
    write_run(tmp_path, modulator_bits)
    (tmp_path / "run.log").unlink()
    code, figures, error = run_fft(tmp_path)
    assert code != 0 and "missing" in error and not figures


@pytest.mark.parametrize("delivered, message", [
    ({"vcm": 1e-6}, "no delivered_vdd"),
    ({"vdd": "2.0e-04x"}, "not a number"),
    ({"vdd": "failed"}, "not a number"),
])
def test_bad_currents_fail(tmp_path, modulator_bits, delivered, message):
    write_run(tmp_path, modulator_bits, delivered={})
    (tmp_path / "run.log").write_text(
        "".join(f"delivered_{name} = {value}\n" for name, value in delivered.items()))
    code, figures, error = run_fft(tmp_path)
    assert code != 0 and message in error and not figures


def test_current_printed_twice_fails(tmp_path, modulator_bits):
    write_run(tmp_path, modulator_bits)
    with open(tmp_path / "run.log", "a") as log:
        log.write("delivered_vdd = 1.0e-04\n")
    code, _, error = run_fft(tmp_path)
    assert code != 0 and "twice" in error


def test_missing_supply_voltage_fails(tmp_path, modulator_bits):
    write_run(tmp_path, modulator_bits)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fft.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
