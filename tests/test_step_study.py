import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from trips import options
from trips.options import REFERENCE, OptionSet
from trips.step_study import (
    COMPARED, Difference, SetRun, StudyError, choose, compare, family_table, study_points, worse)

CHEAP = OptionSet("cheap", 1e-4, 1.0, 0.4e-12)
DEAR = OptionSet("dear", 1e-5, 0.1, 0.4e-12)
FIRST = (0.1e-9, 1e-12)
SECOND = (2e-9, 20e-12)
# every quantity at 1 ns, so the bound is 1 ps
DELAY = 1e-9


def quantities(**shifts):
    return {quantity: DELAY + shifts.get(quantity, 0.0) for quantity in COMPARED}


def reference_run():
    return SetRun(REFERENCE, 100.0, {FIRST: quantities(), SECOND: quantities()})


def difference(ratio, failure=None):
    return Difference(ratio, ratio * 1e-12, FIRST, "cell_rise", failure)


# study points

SLEWS = (0.1e-9, 0.5e-9, 2e-9, 5e-9)
LOADS = (1e-12, 5e-12, 20e-12)


def test_study_points_are_the_corners_and_the_middle():
    assert study_points((SLEWS, LOADS), "drive") == [
        (0.1e-9, 1e-12), (0.1e-9, 20e-12), (5e-9, 1e-12), (5e-9, 20e-12), (2e-9, 5e-12)]


def test_disable_runs_at_the_first_load_only():
    assert study_points((SLEWS, LOADS), "disable") == [(0.1e-9, 1e-12), (5e-9, 1e-12), (2e-9, 1e-12)]


def test_small_grids_have_no_duplicates():
    assert study_points(((1e-9,), (2e-12,)), "drive") == [(1e-9, 2e-12)]
    assert study_points(((1e-9, 3e-9), (2e-12, 8e-12)), "enable") == [
        (1e-9, 2e-12), (1e-9, 8e-12), (3e-9, 2e-12), (3e-9, 8e-12)]
    assert study_points(((1e-9, 3e-9), (2e-12, 8e-12)), "disable") == [(1e-9, 2e-12), (3e-9, 2e-12)]


# compare

@pytest.mark.parametrize("shift, inside", [(0.99e-12, True), (1.01e-12, False), (-0.99e-12, True), (-1.01e-12, False)])
def test_compare_at_the_bound(shift, inside):
    run = SetRun(CHEAP, 1.0, {FIRST: quantities(), SECOND: quantities(cell_fall=shift)})
    worst = compare(run, reference_run())
    assert worst.within is inside
    assert worst.ratio == pytest.approx(abs(shift) / 1e-12)
    assert (worst.coordinate, worst.quantity) == (SECOND, "cell_fall")


@pytest.mark.parametrize("first, second", [(0.3e-12, 0.8e-12), (0.8e-12, 0.3e-12)])
def test_compare_picks_the_worst_point_and_quantity(first, second):
    run = SetRun(CHEAP, 1.0, {FIRST: quantities(cell_rise=0.1e-12, fall_transition=first),
                              SECOND: quantities(rise_transition=second, cell_fall=0.2e-12)})
    worst = compare(run, reference_run())
    expected = (FIRST, "fall_transition") if first > second else (SECOND, "rise_transition")
    assert (worst.coordinate, worst.quantity) == expected
    assert worst.seconds == pytest.approx(max(first, second))
    assert worst.within


def test_a_failed_point_is_a_miss():
    run = SetRun(CHEAP, 1.0, {FIRST: quantities(), SECOND: quantities()}, {SECOND: "timestep too small"})
    worst = compare(run, reference_run())
    assert (worst.ratio, worst.coordinate, worst.failure) == (math.inf, SECOND, "timestep too small")
    assert not worst.within


def test_a_missing_point_is_a_miss():
    worst = compare(SetRun(CHEAP, 1.0, {FIRST: quantities()}), reference_run())
    assert (worst.ratio, worst.coordinate, worst.failure) == (math.inf, SECOND, "no values")
    assert not worst.within


def test_a_failed_reference_stops_the_study():
    reference = reference_run()
    reference.failures = {SECOND: "timestep too small"}
    with pytest.raises(StudyError, match="the reference failed"):
        compare(SetRun(CHEAP, 1.0, {FIRST: quantities(), SECOND: quantities()}), reference)


def test_a_garbled_value_is_a_miss():
    run = SetRun(CHEAP, 1.0, {FIRST: quantities(), SECOND: quantities()})
    run.values[SECOND]["cell_fall"] = math.nan
    assert not compare(run, reference_run()).within


# choose

def rows(option_set, cpus, ratios, retried=(0, 0, 0)):
    return [(option_set, corner, cpu, difference(ratio), count)
            for corner, cpu, ratio, count in zip(("nominal", "burn-in", "cold-start"), cpus, ratios, retried)]


@pytest.mark.parametrize("cheap_first", [True, False])
def test_the_cheaper_passing_set_wins(cheap_first):
    cheap, dear = rows(CHEAP, (10, 10), (0.5, 0.999)), rows(DEAR, (30, 30), (0.1, 0.1))
    assert choose(cheap + dear if cheap_first else dear + cheap) == CHEAP


def test_cpu_is_summed_over_corners():
    assert choose(rows(CHEAP, (5, 40), (0.1, 0.1)) + rows(DEAR, (20, 20), (0.1, 0.1))) == DEAR


def test_a_cheaper_set_past_the_bound_loses():
    assert choose(rows(CHEAP, (10, 10), (0.5, 1.001)) + rows(DEAR, (30, 30), (0.1, 0.1))) == DEAR


def test_equal_cpu_keeps_the_first():
    assert choose(rows(CHEAP, (10, 20), (0.1, 0.1)) + rows(DEAR, (20, 10), (0.1, 0.1))) == CHEAP
    assert choose(rows(DEAR, (20, 10), (0.1, 0.1)) + rows(CHEAP, (10, 20), (0.1, 0.1))) == DEAR


def test_no_passing_set_gives_none():
    assert choose(rows(CHEAP, (10,), (1.5,)) + [(DEAR, "nominal", 30, difference(math.inf, "no values"), 0)]) is None


def test_missing_cpu_fails():
    with pytest.raises(StudyError, match="no CPU seconds for dear"):
        choose(rows(CHEAP, (10,), (0.1,)) + [(DEAR, "nominal", None, difference(0.1), 0)])


@pytest.mark.parametrize("cheap_first", [True, False])
def test_a_cheaper_set_with_a_retried_point_loses(cheap_first):
    cheap, dear = rows(CHEAP, (10, 10), (0.1, 0.1), (0, 1)), rows(DEAR, (30, 30), (0.1, 0.1))
    assert choose(cheap + dear if cheap_first else dear + cheap) == DEAR


def test_a_set_without_a_row_at_a_corner_fails():
    # a set run at nominal only would otherwise win on its smaller sum
    with pytest.raises(StudyError, match="cheap has no row at burn-in"):
        choose(rows(CHEAP, (10,), (0.1,)) + rows(DEAR, (8, 8), (0.1, 0.1)))


# worse

def test_a_failure_is_worse_than_any_ratio():
    failed, large = difference(0.0, "timestep too small"), difference(5.0)
    assert worse(failed, large) is failed
    assert worse(large, failed) is failed


def test_the_larger_ratio_is_worse():
    small, large = difference(0.2), difference(0.7)
    assert worse(small, large) is large
    assert worse(large, small) is large


def test_equal_differences_keep_the_first():
    first, second = difference(0.5), difference(0.5)
    assert worse(first, second) is first
    assert worse(second, first) is second


# family table

def row(arc, corner, cpu, ratio, family="drive", retried=0):
    return {"family": family, "corner": corner, "arc": SimpleNamespace(name=arc), "set": CHEAP,
            "cpu": cpu, "retried": retried, "difference": difference(ratio)}


@pytest.mark.parametrize("reverse", [False, True])
def test_family_table_sums_cpu_and_keeps_the_worst_arc(reverse):
    family_rows = [row("out_rise", "nominal", 3.0, 0.2, retried=1), row("out_fall", "nominal", 4.0, 0.7, retried=2),
                   row("out_rise", "burn-in", 5.0, 0.4), row("in_rise", "nominal", 50.0, 9.0, family="receive")]
    table = family_table(family_rows[::-1] if reverse else family_rows, "drive")
    assert set(table) == {(CHEAP, "nominal"), (CHEAP, "burn-in")}
    cpu, worst, arc, retried = table[(CHEAP, "nominal")]
    assert (cpu, worst.ratio, arc.name, retried) == (7.0, 0.7, "out_fall", 3)
    assert table[(CHEAP, "burn-in")][0] == 5.0


def test_the_chosen_sets_are_those_of_the_committed_study():
    printout = (Path(__file__).parents[1] / "doc" / "step_study.txt").read_text()
    found = dict(re.findall(r"^(\w+): chosen (.*)$", printout, re.MULTILINE))
    assert found == {family: options.chosen(family).describe() for family in ("drive", "receive", "enable", "disable")}
