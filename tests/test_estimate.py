import math
import subprocess

import pytest

from conftest import ROOT, tool
from test_fcm import fcm, ok, reference_memberships

LINE = [[0.0], [0.25], [1.0], [0.5]]


def estimate(passes, representatives=(0, 2), data=LINE, **extra):
    payload = {"data": data, "ranges": [[0, 1]] * len(data[0]), "representatives": list(representatives),
               "passes": passes, **extra}
    return ok("estimate", payload)


# ESTIMATOR AND VARIANCE
@pytest.mark.parametrize("ok_count,yield_,variance", [
    (38, 0.95, 0.95 * 0.05 / 39),
    (40, 1.0, 0.0),
    (0, 0.0, 0.0),
    (20, 0.5, 0.25 / 39),
    (39, 0.975, 0.975 * 0.025 / 39),
])
def test_estimator_and_variance_by_hand(ok_count, yield_, variance):
    passes = [1] * ok_count + [0] * (40 - ok_count)
    result = estimate([passes, [1] * 40])
    assert result["yield"][0] == pytest.approx(yield_, rel=1e-15)
    assert result["variance"][0] == pytest.approx(variance, rel=1e-12, abs=1e-18)


def test_two_samples_are_the_fewest_for_a_variance():
    result = estimate([[1, 0], [1, 1]])
    assert result["variance"] == [pytest.approx(0.25), 0]
    assert fcm("estimate", {"data": LINE, "ranges": [[0, 1]], "representatives": [0, 2],
                            "passes": [[1], [1, 1]]}).returncode != 0


# WEIGHTED YIELD
def test_weighted_yield_by_hand():
    # 0.25 from representatives at 0 and 1, m = 2: u = (1/0.0625) / (1/0.0625 + 1/0.5625) = 0.9
    result = estimate([[1] * 38 + [0] * 2, [1] * 20 + [0] * 20])
    assert result["u"][1] == [pytest.approx(0.9, rel=1e-14), pytest.approx(0.1, rel=1e-13)]
    assert result["estimate"][1] == pytest.approx(0.9 * 0.95 + 0.1 * 0.5, rel=1e-14)
    assert result["estimate"][3] == pytest.approx(0.725, rel=1e-14)
    assert result["estimate"][0] == 0.95 and result["estimate"][2] == 0.5


def test_weighted_yield_matches_numpy_memberships():
    data = [[0.1, 0.9], [0.4, 0.4], [0.8, 0.2], [0.3, 0.7], [0.6, 0.5]]
    result = estimate([[1] * 40, [1] * 30 + [0] * 10, [1] * 36 + [0] * 4], (0, 1, 2), data)
    u = reference_memberships(data, data[:3], 2.0)
    assert result["u"][3:] == [pytest.approx(list(row), rel=1e-12) for row in u[3:]]
    yields = [1.0, 0.75, 0.9]
    for i in (3, 4):
        assert result["estimate"][i] == pytest.approx(sum(a * b for a, b in zip(u[i], yields)), rel=1e-12)


def test_a_representative_keeps_its_own_yield():
    # Two representatives on one point: each is held to its own cluster
    data = [[0.5], [0.5], [0.0]]
    result = estimate([[1] * 40, [0] * 40], (0, 1), data)
    assert result["u"][:2] == [[1, 0], [0, 1]]
    assert result["estimate"] == [1, 0, 0.5]


def test_crisp_allocation_gives_the_representative_yield():
    result = estimate([[1] * 38 + [0] * 2, [1] * 20 + [0] * 20], allocation=[0, 0, 1, 1])
    assert result["estimate"] == [0.95, 0.95, 0.5, 0.5]


# ERROR AND REDUCTION
def test_rms_error_by_hand():
    result = estimate([[1] * 40, [1] * 20 + [0] * 20], allocation=[0, 0, 1, 1], full=[1.0, 0.8, 0.5, 0.2])
    assert result["rms_error"] == pytest.approx(math.sqrt((0.04 + 0.09) / 4), rel=1e-14)


def test_reduction_rate_by_hand():
    data = [[i / 63] for i in range(64)]
    result = estimate([[1] * 40] * 7, (0, 9, 18, 27, 36, 45, 54), data)
    assert result["reduction"] == pytest.approx(1 - 7 / 64, rel=1e-15)
    assert estimate([[1] * 40, [1] * 40])["reduction"] == 0.5


# BAD INPUT
@pytest.mark.parametrize("change,words", [
    ({"passes": [[1, 0, 2], [1, 1]]}, "not 0 or 1"),
    ({"passes": [[1, 0, "x"], [1, 1]]}, "not 0 or 1"),
    ({"passes": [[1, 1]]}, "lists"),
    ({"representatives": [0, 0]}, "twice"),
    ({"representatives": [0, 4]}, "outside"),
    ({"full": [1.0, 0.5]}, "full"),
    ({"full": [1.0, 0.5, 0.2, "NaN"]}, "finite"),
    ({"allocation": [0, 2, 1, 1]}, "outside"),
    ({"allocation": [0, 1]}, "entries"),
])
def test_bad_estimate_input_fails(change, words):
    payload = {"data": LINE, "ranges": [[0, 1]], "representatives": [0, 2],
               "passes": [[1, 0], [1, 1]], **change}
    result = fcm("estimate", payload)
    assert result.returncode != 0 and result.stdout == "" and words in result.stderr


# DECLARED VARIABLES
def test_hand_sizes_lie_on_the_declared_grid():
    script = f"""
        source {ROOT}/sizing/variables.tcl
        source {ROOT}/designs/ota_sizes.tcl
        foreach variable $variables {{
            lassign $variable device size least greatest step
            set value [dict get $sizes $device $size]
            puts "$device $size $value $least $greatest [sizing::snap $variable $value]"
        }}
    """
    result = subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        device, size, value, least, greatest, snapped = line.split()
        assert float(least) <= float(value) <= float(greatest), line
        assert float(snapped) == float(value), line


@pytest.mark.parametrize("value,snapped", [("8", "8"), ("13", "16"), ("11.9", "8"), ("40", "32"), ("1", "8")])
def test_finger_counts_snap_to_their_step(value, snapped):
    script = f"source {ROOT}/sizing/variables.tcl; puts [sizing::snap {{pair nf 8 32 8}} {value}]"
    result = subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)
    assert result.stdout.strip() == snapped
