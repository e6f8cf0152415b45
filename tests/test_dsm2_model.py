import math
import sys

import numpy as np
import pytest

from conftest import ROOT, textbook_loop as textbook

sys.path.insert(0, str(ROOT / "study"))
import dsm2_model as model  # noqa: E402

PF = 1e-12


# A first integrator of 1:1 with a heavy load, so its own figures are the ones given
def one_to_one(**changes):
    return model.params(vdd=1.0, cs1=1 * PF, ci1=1 * PF, cp1=0.0, cload1=0.5 * PF, **changes)


def first_step(values, u0):
    u = np.array([u0, 0.0])
    return model.run(values, u)["x1"][1]


# IDEAL LOOP
@pytest.mark.parametrize("dbfs, vdd", [(-6.0, 1.8), (-1.0, 1.62), (-40.0, 1.98)])
def test_ideal_loop_gives_the_textbook_bitstream(dbfs, vdd):
    values = model.params(vdd=vdd)
    u = model.sine(values, dbfs)
    bits = model.run(values, u)["bits"]
    assert np.array_equal(bits, textbook(u / vdd))


def test_ideal_loop_obeys_the_second_order_difference_equation():
    values = model.params(vdd=1.8)
    u = model.sine(values, -6.0) / 1.8
    result = model.run(values, u * 1.8)
    k = model.coefficients(values)
    y = result["bits"]
    error = y - result["x2"] / (k["a1"] * k["b2"] * 1.8)
    n = np.arange(2, len(y))
    assert np.allclose(y[n], u[n - 2] + error[n] - 2 * error[n - 1] + error[n - 2], atol=1e-9)


def test_coefficients_follow_the_capacitors():
    units = model.UNITS
    k = model.coefficients(model.params())
    assert k["a1"] == pytest.approx(units["cs1"] / units["ci1"])
    assert k["b1"] == k["a1"]
    assert k["b2"] == pytest.approx(units["cs2"] / units["ci2"])
    assert k["a2"] == pytest.approx(2 * k["a1"] * k["b2"])


# FINITE GAIN
def test_finite_gain_leak_and_gain_error():
    # Cs = Ci, no input capacitance, A0 = 100: leak 1.01/1.02, gain 1/1.02
    assert model.charge_transfer(1.0, 0.0, PF, PF, 0.0, 100.0) == pytest.approx(0.9901961, rel=1e-7)
    assert model.charge_transfer(0.0, 1.0, PF, PF, 0.0, 100.0) == pytest.approx(0.9803922, rel=1e-7)
    # With 1 pF at the input, beta = 1/3 and the leak is 1.02/1.03
    assert model.charge_transfer(1.0, 0.0, PF, PF, PF, 100.0) == pytest.approx(0.9902913, rel=1e-7)


def test_infinite_gain_neither_leaks_nor_loses_gain():
    assert model.charge_transfer(0.3, 0.2, PF, 4 * PF, 0.2 * PF, math.inf) == pytest.approx(0.35)


def test_loop_leaks_by_the_same_factor():
    # The first decision is +1 and the second -1, so u = -vdd on the second step leaves the leak alone
    values = one_to_one(a0=100.0)
    x1 = model.run(values, np.array([1.5, -1.0, 0.0]))["x1"]
    assert x1[1] == pytest.approx(0.5 / 1.02, rel=1e-9)
    assert x1[2] == pytest.approx(x1[1] * 1.01 / 1.02, rel=1e-9)


# SETTLING
def test_small_step_settles_exponentially():
    assert model.settle(0.0, 0.1, 10e-9, 1e9, time=20e-9) == pytest.approx(0.0864665, rel=1e-6)
    assert model.settle(0.2, 0.1, 10e-9, 1e9, time=20e-9) == pytest.approx(0.1135335, rel=1e-6)


def test_large_step_slews_then_settles():
    # SR tau = 0.1 V, so a 1 V step slews for 90 ns and settles for 149 ns
    assert model.settle(0.0, 1.0, 10e-9, 1e7, time=239e-9) == pytest.approx(1 - 0.1 * math.exp(-14.9))
    assert model.settle(0.0, 1.0, 10e-9, 1e7, time=50e-9) == pytest.approx(0.5)
    assert model.settle(0.0, -1.0, 10e-9, 1e7, time=50e-9) == pytest.approx(-0.5)


def test_time_constant_from_ugf_and_feedback_factor():
    stage = model.loads(one_to_one(ugf=10e6))["1"]
    assert stage["beta"] == pytest.approx(0.5)
    assert stage["load"] == pytest.approx(1.0 * PF)
    assert stage["tau"] == pytest.approx(31.83099e-9, rel=1e-6)


def test_loop_step_uses_the_settling_model():
    # beta = 0.5, tau = 119.5 ns, so the 239 ns phase is two time constants
    ugf = 1 / (2 * math.pi * 0.5 * 119.5e-9)
    assert first_step(one_to_one(ugf=ugf), 1.1) == pytest.approx(0.1 * (1 - math.exp(-2)))
    # 2 V at 10 V/us: slews 80.5 ns, then 158.5 ns of exponential settling
    assert first_step(one_to_one(ugf=ugf, slew=1e7), 3.0) == pytest.approx(1.6828, abs=1e-4)
    # At 5 V/us the slewing outlasts the phase
    assert first_step(one_to_one(ugf=ugf, slew=5e6), 3.0) == pytest.approx(1.195)


# NOISE
@pytest.mark.parametrize("temperature, variance", [(27.0, 3.3152e-8), (125.0, 4.3976e-8)])
def test_sampled_noise_is_four_kt_over_c(temperature, variance):
    # Cs1 = 0.5 pF. 40000 samples give the variance to 0.7 % (one sigma).
    values = model.params(cs1=0.5 * PF, ci1=6 * PF, temperature=temperature, noise=True)
    noise = model.run(values, np.zeros(40000), seed=3)["noise1"]
    ratio = np.var(noise) / variance
    assert abs(ratio - 1) < 0.04


def test_second_integrator_noise_counts_both_capacitors():
    values = model.params(cs2=0.3 * PF, cr2=0.1 * PF, ci2=1.2 * PF, temperature=27.0, noise=True)
    noise = model.run(values, np.zeros(40000), seed=4)["noise2"]
    expected = 4 * 1.380649e-23 * 300.15 * 0.4 * PF / (0.3 * PF) ** 2
    assert abs(np.var(noise) / expected - 1) < 0.04


def test_noise_reaches_the_bitstream_at_its_level():
    # Cs1 = 2 fF makes kT/C dominate: 4kT/C / 128 = 6.475e-8 V^2 against 0.405 V^2 at -6 dBFS
    values = model.params(cs1=2e-15, ci1=24e-15, noise=True)
    signal = noise = 0.0
    for seed in range(8):
        result = model.run(values, model.sine(values, -6.0), seed)
        _, s, n = model.fft.sndr(result["bits"][model.fft.SETTLE:])
        signal += s
        noise += n
    assert 10 * np.log10(signal / noise) == pytest.approx(67.96, abs=1.2)


def test_noise_is_repeatable_from_its_seed():
    values = model.params(noise=True)
    u = model.sine(values, -6.0)
    assert np.array_equal(model.run(values, u, 5)["bits"], model.run(values, u, 5)["bits"])
    assert not np.array_equal(model.run(values, u, 5)["bits"], model.run(values, u, 6)["bits"])


# LIMITS
def test_clip_holds_in_both_directions():
    values = model.params(clip=0.05)
    result = model.run(values, model.sine(values, 0.0) * 1.5)
    for state in ("x1", "x2"):
        assert result[state].max() == pytest.approx(0.05)
        assert result[state].min() == pytest.approx(-0.05)


@pytest.mark.parametrize("x, previous, expected", [
    (0.0101, -1.0, -1.0),     # above the offset, below the raised threshold
    (0.0101, 1.0, 1.0),
    (0.0099, 1.0, 1.0),       # below the offset, above the lowered threshold
    (0.0099, -1.0, -1.0),
    (0.0121, -1.0, 1.0),
    (0.0079, 1.0, -1.0),
])
def test_comparator_hysteresis_and_offset(x, previous, expected):
    assert model.comparator(x, previous, 0.01, 0.004) == expected


@pytest.mark.parametrize("x, expected", [(0.0101, 1.0), (0.0099, -1.0), (-0.0099, -1.0)])
def test_comparator_offset_without_hysteresis(x, expected):
    for previous in (-1.0, 1.0):
        assert model.comparator(x, previous, 0.01, 0.0) == expected


# PARAMETERS
@pytest.mark.parametrize("name, value", [
    ("cs1", 0.0), ("ci2", -1e-12), ("vdd", 0.0), ("a0", 0.0), ("ugf", -1.0), ("slew", 0.0),
    ("clip", 0.0), ("cp1", -1e-15), ("hysteresis", -1e-3), ("temperature", -300.0),
])
def test_bad_parameter_is_refused(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.params(**{name: value})


def test_missing_parameter_is_refused():
    values = dict(model.params())
    del values["cr2"]
    with pytest.raises(model.ModelError, match="cr2"):
        model.run(values, np.zeros(10))
