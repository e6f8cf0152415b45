import pytest

from test_fcm import fcm, ok


def representatives(objectives, senses, clusters):
    return ok("select", {"objectives": objectives, "senses": senses, "clusters": clusters})["representatives"]


# ONE OBJECTIVE
@pytest.mark.parametrize("values,sense,best", [
    ([1.0, 3.0, 2.0], "max", 1),
    ([3.0, 1.0, 2.0], "max", 0),
    ([1.0, 3.0, 2.0], "min", 0),
    ([3.0, 1.0, 2.0], "min", 1),
    ([2.0, 3.0, 3.0], "max", 1),
])
def test_best_candidate_on_one_objective(values, sense, best):
    assert representatives([[v] for v in values], [sense], [[0, 1, 2]]) == [best]


def test_each_cluster_gets_its_own_best():
    values = [[5.0], [1.0], [9.0], [2.0], [7.0]]
    assert representatives(values, ["max"], [[0, 1], [2, 3, 4]]) == [0, 2]
    assert representatives(values, ["min"], [[0, 1], [2, 3, 4]]) == [1, 3]


# TWO OBJECTIVES
# Ideal point of the cluster in scaled objectives, nearest candidate chosen
@pytest.mark.parametrize("objectives,best", [
    ([[1.0, 0.0], [0.0, 1.0], [0.8, 0.8]], 2),
    ([[0.8, 0.8], [0.0, 1.0], [1.0, 0.0]], 0),
    ([[0.9, 0.1], [0.6, 0.7], [0.1, 0.9]], 1),
    ([[0.6, 0.7], [0.9, 0.1], [0.1, 0.9]], 0),
])
def test_nearest_the_ideal_point(objectives, best):
    assert representatives(objectives, ["max", "max"], [[0, 1, 2]]) == [best]


def test_objectives_are_scaled_before_the_distance():
    # FoM in the hundreds, gain in tens of dB: unscaled, the FoM gap decides
    objectives = [[900.0, 55.0], [880.0, 75.0], [600.0, 76.0]]
    assert representatives(objectives, ["max", "max"], [[0, 1, 2]]) == [1]


def test_a_minimised_objective_counts_from_its_least_value():
    objectives = [[0.9, 5.0], [0.7, 1.0], [0.2, 0.5]]
    assert representatives(objectives, ["max", "min"], [[0, 1, 2]]) == [1]
    assert representatives(objectives, ["max", "max"], [[0, 1, 2]]) == [0]


def test_ties_go_to_the_lowest_index():
    assert representatives([[0.5, 0.5], [0.5, 0.5], [0.1, 0.1]], ["max", "max"], [[0, 1, 2]]) == [0]
    assert representatives([[0.1, 0.1], [0.5, 0.5], [0.5, 0.5]], ["max", "max"], [[2, 1, 0]]) == [1]


def test_flat_objective_leaves_the_other_to_decide():
    assert representatives([[3.0, 1.0], [3.0, 4.0], [3.0, 2.0]], ["max", "max"], [[0, 1, 2]]) == [1]


def test_cluster_mode_returns_one_representative_per_cluster():
    data = [[0.1, 0.1], [0.12, 0.1], [0.9, 0.9], [0.88, 0.9]]
    objectives = [[1.0, 60.0], [2.0, 61.0], [5.0, 70.0], [4.0, 75.0]]
    result = ok("cluster", {"data": data, "ranges": [[0, 1], [0, 1]],
                            "objectives": objectives, "senses": ["max", "max"]})
    assert result["clusters"] == [[0, 1], [2, 3]] or result["clusters"] == [[2, 3], [0, 1]]
    chosen = dict(zip(map(tuple, result["clusters"]), result["representatives"]))
    assert chosen[(0, 1)] == 1
    assert chosen[(2, 3)] == 3


# BAD INPUT
@pytest.mark.parametrize("payload,words", [
    ({"objectives": [[1.0]], "senses": ["max", "max"], "clusters": [[0]]}, "senses"),
    ({"objectives": [[1.0]], "senses": ["most"], "clusters": [[0]]}, "sense"),
    ({"objectives": [[1.0]], "senses": ["max"], "clusters": [[1]]}, "outside"),
    ({"objectives": [[1.0], [2.0, 3.0]], "senses": ["max"], "clusters": [[0, 1]]}, "objectives[1]"),
    ({"senses": ["max"], "clusters": [[0]]}, "objectives"),
])
def test_bad_selection_input_fails(payload, words):
    result = fcm("select", payload)
    assert result.returncode != 0 and words in result.stderr
