import math

import pytest

from keamatch.macro_check import Operation, Record
from keamatch.tolerance import ToleranceError, compare_figures, compare_records, printed_figures, transient_cost

LOG = """Using KLU as Direct Linear Solver
Transient analysis time = 412.5
Transient iterations = 90000
Transient timepoints = 18000
errors = 0
capture_margin_ns = 1.2345
"""

WRITE = Operation("write", 3, 0x5555)
READ = Operation("read", 3)
SEARCH = Operation("search", 0, 0xAAAA)


def records(read_settle=1.30, search_settle=1.60, search_outputs=(0xFFFE, 0x0001)):
    return [Record(WRITE, (), 0.40), Record(READ, (0x5555,), read_settle), Record(SEARCH, search_outputs, search_settle)]


def test_transient_cost_known_answer():
    cost = transient_cost(LOG)
    assert cost == {"cpu_s": 412.5, "iterations": 90000, "points": 18000}
    assert cost["iterations"] / cost["points"] == pytest.approx(5.0)


def test_unfinished_transient_fails():
    with pytest.raises(ToleranceError, match="did not finish"):
        transient_cost(LOG.replace("Transient timepoints = 18000\n", ""))


def test_printed_figures():
    assert printed_figures(LOG) == {"errors": 0.0, "capture_margin_ns": 1.2345}


def test_same_records_agree():
    differences = compare_records(records(), records(), 0.02)
    assert all(difference.agrees for difference in differences)
    assert {difference.name.split(" ")[0] for difference in differences} == {"first", "read", "search", "write"}


@pytest.mark.parametrize("order", [(1.30, 1.34), (1.34, 1.30)])
def test_settling_change_caught_in_either_order(order):
    differences = compare_records(records(read_settle=order[0]), records(read_settle=order[1]), 0.02)
    moved = [difference for difference in differences if not difference.agrees]
    assert len(moved) == 1 and moved[0].name.startswith("read settling")


def test_small_settling_change_agrees():
    differences = compare_records(records(search_settle=1.60), records(search_settle=1.61), 0.02)
    assert all(difference.agrees for difference in differences)


def test_first_search_reported():
    differences = compare_records(records(search_settle=1.60), records(search_settle=1.70), 0.02)
    first = [difference for difference in differences if difference.name.startswith("first search")]
    assert len(first) == 1 and not first[0].agrees and first[0].name.endswith("(operation 2)")


def test_different_outputs_differ():
    differences = compare_records(records(), records(search_outputs=(0xFFFF, 0x0000)), 0.02)
    assert [difference.name for difference in differences if not difference.agrees] == ["operation 2"]


def test_settling_in_one_run_only_differs():
    differences = compare_records(records(search_settle=math.nan), records(), 0.02)
    assert not all(difference.agrees for difference in differences)


def test_unequal_lengths_fail():
    with pytest.raises(ToleranceError):
        compare_records(records()[:2], records(), 0.02)
    with pytest.raises(ToleranceError):
        compare_records([], [], 0.02)


@pytest.mark.parametrize("pair", [(10.0, 10.5), (10.5, 10.0)])
def test_figures_relative(pair):
    differences = compare_figures({"energy": pair[0]}, {"energy": pair[1]}, 0.01)
    assert not differences[0].agrees
    assert compare_figures({"energy": pair[0]}, {"energy": pair[0] * 1.005}, 0.01)[0].agrees


def test_figure_in_one_run_only_fails():
    with pytest.raises(ToleranceError, match="one run only"):
        compare_figures({"energy": 1.0}, {}, 0.01)
