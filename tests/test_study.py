import pytest

from arctrim import study, sweep
from arctrim.ngspice import Result
from arctrim.trim import most_points


def sweep_result(corner, currents):
    return Result("sweep", corner, {f"sweep_{code}": value for code, value in enumerate(currents)})


def test_worst_of_two_roles_in_both_orders():
    assert study.worst([41.0, 40.5]) == 40.5
    assert study.worst([40.5, 41.0]) == 40.5
    assert study.worst(39.0) == 39.0


def test_sweep_marks_nearest_in_both_orders():
    below_nearer = sweep.table([sweep_result("tt_27", [7.9, 8.2])], [0, 1], 8.0)[-1]
    above_nearer = sweep.table([sweep_result("tt_27", [7.7, 8.2])], [0, 1], 8.0)[-1]
    assert below_nearer == "| tt_27 | **7.90** | 8.20 |"
    assert above_nearer == "| tt_27 | 7.70 | **8.20** |"
    falling = sweep.table([sweep_result("tt_27", [8.2, 7.9])], [0, 1], 8.0)[-1]
    assert falling == "| tt_27 | 8.20 | **7.90** |"


def test_sweep_tie_marks_lower_code():
    assert sweep.table([sweep_result("tt_27", [7.5, 8.5])], [0, 1], 8.0)[-1] == "| tt_27 | **7.50** | 8.50 |"


@pytest.mark.parametrize("currents", [[7.5, None], [7.5, [8.1, 8.2]], [7.5, float("nan")]])
def test_sweep_refuses_a_missing_or_garbled_current(currents):
    with pytest.raises(ValueError):
        sweep.table([sweep_result("tt_27", currents)], [0, 1], 8.0)


def test_sweep_refuses_a_missing_code():
    with pytest.raises(ValueError):
        sweep.table([sweep_result("tt_27", [7.5])], [0, 1], 8.0)


def points(*counts):
    return [Result("amp", f"corner{index}", {"trim_points": float(count)}) for index, count in enumerate(counts)]


def test_count_points_just_past_bound():
    bound = most_points(4)
    assert sweep.count_points(points(8, bound), 4) == (bound, True)
    assert sweep.count_points(points(bound + 1, 8), 4) == (bound + 1, False)
    assert sweep.count_points(points(8, bound + 1), 4) == (bound + 1, False)


@pytest.mark.parametrize("value", [None, 8.5, 0.0, [8.0, 8.0]])
def test_count_points_refuses_a_garbled_count(value):
    with pytest.raises(ValueError):
        sweep.count_points([Result("amp", "tt_27", {"trim_points": value})], 4)


def test_count_points_needs_a_run():
    with pytest.raises(ValueError):
        sweep.count_points([], 4)
