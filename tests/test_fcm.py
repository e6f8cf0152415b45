import json
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, tool

FCM = ROOT / "sizing" / "fcm.tcl"


def fcm(mode, payload):
    text = payload if isinstance(payload, str) else json.dumps(payload)
    result = subprocess.run([tool("tclsh"), str(FCM), mode], input=text,
                            capture_output=True, text=True, timeout=120)
    return result


def ok(mode, payload):
    result = fcm(mode, payload)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def reference_memberships(data, centres, m):
    """Textbook FCM memberships, u_ij = 1 / sum_s (d_ij / d_is)^(2/(m-1))."""
    data = np.asarray(data, dtype=float)
    centres = np.asarray(centres, dtype=float)
    u = np.zeros((len(data), len(centres)))
    for i, x in enumerate(data):
        d = np.sqrt(((centres - x) ** 2).sum(axis=1))
        on = d == 0
        if on.any():
            u[i, on] = 1 / on.sum()
            continue
        for j in range(len(centres)):
            u[i, j] = 1 / np.sum((d[j] / d) ** (2 / (m - 1)))
    return u


def reference_fcm(data, centres, m, limit=300, tolerance=1e-10):
    data = np.asarray(data, dtype=float)
    centres = np.asarray(centres, dtype=float)
    for _ in range(limit):
        w = reference_memberships(data, centres, m) ** m
        moved = (w.T @ data) / w.sum(axis=0)[:, None]
        shift = np.abs(moved - centres).max()
        centres = moved
        if shift < tolerance:
            break
    u = reference_memberships(data, centres, m)
    d2 = ((data[:, None, :] - centres[None, :, :]) ** 2).sum(axis=2)
    return centres, (u ** m * d2).sum()


def blobs(centres, count, spread, seed):
    rng = np.random.default_rng(seed)
    return np.concatenate([rng.normal(c, spread, (count, len(c))) for c in centres])


# MEMBERSHIPS AGAINST NUMPY
@pytest.mark.parametrize("m", [1.5, 2.0, 3.0])
@pytest.mark.parametrize("points,count", [(1, 1), (1, 3), (2, 2), (3, 2), (3, 3), (6, 3)])
def test_memberships_match_numpy(m, points, count):
    rng = np.random.default_rng(points * 10 + count)
    data = rng.random((points, 3))
    centres = rng.random((count, 3))
    u = ok("memberships", {"m": m, "data": data.tolist(), "centres": centres.tolist()})["u"]
    expected = reference_memberships(data, centres, m)
    assert np.allclose(u, expected, rtol=1e-12, atol=1e-15)
    assert np.allclose(np.sum(u, axis=1), 1.0, rtol=1e-14)


def test_m_near_one_matches_numpy_and_goes_crisp():
    data = [[0.3, 0.1], [0.55, 0.5], [0.9, 0.8]]
    centres = [[0.0, 0.0], [1.0, 1.0]]
    u = ok("memberships", {"m": 1.01, "data": data, "centres": centres})["u"]
    assert np.allclose(u, reference_memberships(data, centres, 1.01), rtol=1e-9, atol=1e-300)
    assert u[0][0] == pytest.approx(1.0, abs=1e-12) and u[0][1] < 1e-12
    assert u[2][1] == pytest.approx(1.0, abs=1e-12) and u[2][0] < 1e-12


def test_exponent_beyond_double_range_stays_crisp():
    # numpy's direct formula overflows here: (d_ij / d_is)^20000
    data = [[0.3, 0.1], [0.9, 0.8]]
    u = ok("memberships", {"m": 1.0001, "data": data, "centres": [[0.0, 0.0], [1.0, 1.0]]})["u"]
    assert u == [[1, 0], [0, 1]]


def test_point_on_a_centre_takes_all_of_it():
    u = ok("memberships", {"m": 2, "data": [[0.2, 0.4], [0.5, 0.5]],
                           "centres": [[0.9, 0.1], [0.2, 0.4], [0.0, 1.0]]})["u"]
    assert u[0] == [0, 1, 0]
    assert u[1] == pytest.approx(reference_memberships([[0.5, 0.5]], [[0.9, 0.1], [0.2, 0.4], [0.0, 1.0]], 2)[0])


def test_two_equal_centres_share_equally():
    centres = [[0.5, 0.5], [0.5, 0.5], [1.0, 0.0]]
    u = ok("memberships", {"m": 2, "data": [[0.5, 0.5], [0.1, 0.9]], "centres": centres})["u"]
    assert u[0] == [0.5, 0.5, 0]
    assert u[1][0] == u[1][1]
    assert np.allclose(u[1], reference_memberships([[0.1, 0.9]], centres, 2)[0], rtol=1e-12)


def test_one_centre_holds_every_point():
    u = ok("memberships", {"m": 2, "data": [[0.1], [0.7], [0.3]], "centres": [[0.4]]})["u"]
    assert u == [[1], [1], [1]]


# SEEDING
def test_seeding_repeats_under_its_seed():
    data = np.random.default_rng(3).random((20, 4)).tolist()
    first = ok("seed", {"data": data, "count": 4, "seed": 17})["indices"]
    assert ok("seed", {"data": data, "count": 4, "seed": 17})["indices"] == first
    assert len(set(first)) == 4
    others = {tuple(ok("seed", {"data": data, "count": 4, "seed": s})["indices"]) for s in (1, 2, 3)}
    assert len(others | {tuple(first)}) > 1


def test_seeding_spreads_over_separate_blobs():
    data = blobs([[0.1, 0.1], [0.9, 0.9]], 8, 0.01, 5)
    for seed in range(1, 21):
        indices = ok("seed", {"data": data.tolist(), "count": 2, "seed": seed})["indices"]
        assert {i // 8 for i in indices} == {0, 1}, (seed, indices)


def test_seeding_more_centres_than_distinct_points():
    data = [[0.5, 0.5]] * 3 + [[0.1, 0.1]]
    indices = ok("seed", {"data": data, "count": 3, "seed": 1})["indices"]
    assert len(set(indices)) == 3


# CLUSTERING
def test_three_separate_blobs_give_three_clusters():
    data = blobs([[0.2, 0.2], [0.8, 0.3], [0.5, 0.8]], 10, 0.02, 1)
    for method in ("fuzzy", "kmeans"):
        result = ok("cluster", {"data": data.tolist(), "ranges": [[0, 1], [0, 1]], "method": method})
        assert result["count"] == 3
        assert sorted(sorted(c) for c in result["clusters"]) == [list(range(k, k + 10)) for k in (0, 10, 20)]


def test_converged_centres_match_numpy_from_the_same_seeds():
    data = blobs([[0.3, 0.3], [0.7, 0.6]], 6, 0.08, 2).clip(0, 1)
    indices = ok("seed", {"data": data.tolist(), "count": 2, "seed": 1})["indices"]
    centres, cost = reference_fcm(data, data[indices], 2.0)
    result = ok("cluster", {"data": data.tolist(), "ranges": [[0, 1], [0, 1]]})
    assert result["count"] == 2
    assert result["costs"][1] == pytest.approx(cost, rel=1e-9)
    assert np.allclose(result["centres"], centres, atol=1e-9)


def test_one_cluster_cost_is_the_scatter_about_the_mean():
    data = np.random.default_rng(4).random((9, 3))
    result = ok("cluster", {"data": data.tolist(), "ranges": [[0, 1]] * 3})
    assert result["costs"][0] == pytest.approx(((data - data.mean(axis=0)) ** 2).sum(), rel=1e-12)


@pytest.mark.parametrize("points", [1, 2, 3])
def test_fewer_than_four_points_make_one_cluster(points):
    data = np.random.default_rng(points).random((points, 2)).tolist()
    result = ok("cluster", {"data": data, "ranges": [[0, 1], [0, 1]]})
    assert result["count"] == 1
    assert result["costs"] == [pytest.approx(result["costs"][0])] and len(result["costs"]) == 1
    assert result["clusters"] == [list(range(points))]
    assert result["u"] == [[1]] * points


def test_count_stops_at_floor_sqrt_n():
    # The four corners of the square, each twice: every added cluster lowers
    # the cost a lot, so only the cap stops the count (floor(sqrt(8)) = 2).
    data = [[x, y] for x in (0.0, 1.0) for y in (0.0, 1.0)] * 2
    result = ok("cluster", {"data": data, "ranges": [[0, 1], [0, 1]]})
    assert len(result["costs"]) == 2 and result["count"] == 2


def test_identical_points_make_one_cluster():
    result = ok("cluster", {"data": [[0.4, 0.6]] * 9, "ranges": [[0, 1], [0, 1]]})
    assert result["count"] == 1 and result["clusters"] == [list(range(9))]
    assert result["costs"][0] < 1e-25


def test_finger_counts_are_normalised_in_double():
    result = ok("cluster", {"data": [[16, 2]], "ranges": [[8, 32], [0.5, 4]]})
    assert result["centres"] == [[pytest.approx(1 / 3, rel=1e-15), pytest.approx(1.5 / 3.5, rel=1e-15)]]


def tcl(script):
    result = subprocess.run([tool("tclsh")], input=f"source {FCM}\n{script}", capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("costs,rises", [
    ("1.0 0.5 0.451", "0"),
    ("1.0 0.5 0.449", "1"),
    ("1.0 0.8", "1"),
    ("0.0 0.0", "0"),
])
def test_count_rises_while_the_drop_is_at_least_five_percent_of_j1(costs, rises):
    assert tcl(f"puts [fcm::rising {{{costs}}}]") == rises


@pytest.mark.parametrize("gap,count", [(0.9e-6, 1), (1.1e-6, 2)])
def test_centres_closer_than_a_micro_unit_are_one(gap, count):
    assert tcl(f"puts [fcm::distinct {{{{0.5 0.5}} {{0.5 {0.5 + gap!r}}}}}]") == str(count)


def test_values_on_the_range_ends_are_inside():
    result = ok("cluster", {"data": [[8, 0.5], [32, 4]], "ranges": [[8, 32], [0.5, 4]]})
    assert result["count"] == 1


# ALLOCATION
@pytest.mark.parametrize("row,cluster", [([0.3, 0.7], 1), ([0.7, 0.3], 0), ([0.5, 0.5], 0),
                                         ([0.2, 0.4, 0.4], 1), ([0.4, 0.2, 0.4], 0)])
def test_allocation_takes_the_highest_membership_ties_to_lowest(row, cluster):
    u = [row, [1.0] + [0.0] * (len(row) - 1)] + [[0.0] * (len(row) - 1) + [1.0]]
    u.append([0.0, 1.0] + [0.0] * (len(row) - 2))
    result = ok("allocate", {"u": u})
    assert result["allocation"][0] == cluster


def test_empty_clusters_are_dropped_and_renumbered():
    result = ok("allocate", {"u": [[0.1, 0.2, 0.7], [0.6, 0.3, 0.1], [0.2, 0.1, 0.7]]})
    assert result["allocation"] == [1, 0, 1]
    assert result["clusters"] == [[1], [0, 2]]


# BAD INPUT
BAD = [
    ("memberships", "memberships_no_centres.json", "centres"),
    ("memberships", "memberships_no_m.json", "'m'"),
    ("memberships", "memberships_ragged.json", "data[1]"),
    ("memberships", "memberships_nan.json", "not JSON"),
    ("memberships", "memberships_infinity.json", "not JSON"),
    ("memberships", "memberships_nan_string.json", "finite"),
    ("memberships", "memberships_null.json", "finite"),
    ("memberships", "memberships_overflow.json", "finite"),
    ("memberships", "memberships_m_one.json", "greater than 1"),
    ("memberships", "memberships_m_half.json", "greater than 1"),
    ("memberships", "memberships_centre_width.json", "centres[0]"),
    ("memberships", "memberships_no_data.json", "data"),
    ("memberships", "memberships_truncated.json", "not JSON"),
    ("memberships", "memberships_empty.json", "no input"),
    ("cluster", "cluster_no_ranges.json", "ranges"),
    ("cluster", "cluster_outside_range.json", "outside"),
    ("cluster", "cluster_just_outside_range.json", "outside"),
    ("cluster", "cluster_empty_range.json", "empty"),
    ("cluster", "cluster_short_ranges.json", "variables"),
    ("cluster", "cluster_bad_method.json", "method"),
    ("cluster", "cluster_seed_zero.json", "seed"),
    ("cluster", "cluster_bad_sense.json", "sense"),
    ("seed", "seed_too_many_seeds.json", "cannot seed"),
    ("seed", "seed_count_not_integer.json", "integer"),
    ("allocate", "allocate_ragged_u.json", "u[1]"),
]


@pytest.mark.parametrize("mode,name,words", BAD)
def test_bad_input_fails_with_a_message(mode, name, words):
    result = fcm(mode, (CASES / "fcm" / name).read_text())
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("fcm:") and words in result.stderr


def test_unknown_mode_fails():
    result = fcm("crunch", "{}")
    assert result.returncode != 0 and "usage" in result.stderr


# HIGH DIMENSION
def test_coinciding_centres_make_no_new_cluster():
    # 64 uniform points in the OTA's 15 variables: at m = 2 fuzzy c-means
    # runs both centres together, in numpy as in Tcl, so the count stays 1.
    data = np.random.default_rng(15).random((64, 15))
    indices = ok("seed", {"data": data.tolist(), "count": 2, "seed": 1})["indices"]
    centres, _ = reference_fcm(data, data[indices], 2.0)
    assert np.linalg.norm(centres[0] - centres[1]) < 1e-6
    result = ok("cluster", {"data": data.tolist(), "ranges": [[0, 1]] * 15, "m": 2})
    assert result["count"] == 1 and len(result["costs"]) == 2


def test_crisper_memberships_cluster_in_high_dimension():
    data = np.random.default_rng(15).random((64, 15))
    result = ok("cluster", {"data": data.tolist(), "ranges": [[0, 1]] * 15, "m": 1.2})
    centres = np.array(result["centres"])
    assert result["count"] >= 2
    assert min(np.linalg.norm(a - b) for k, a in enumerate(centres) for b in centres[k + 1:]) > 0.1
