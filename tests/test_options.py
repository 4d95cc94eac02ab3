import math

import pytest

from trips import options
from trips.options import BEFORE, CANDIDATES, REFERENCE, OptionSet, bound, finer, retry_set, within

# the floor takes over below a time scale of 10 ps
SET = OptionSet("test", 1e-4, 0.1, 1e-12)


def test_max_step_on_each_side_of_the_floor():
    assert SET.max_step(9e-12) == pytest.approx(1e-12)
    assert SET.max_step(11e-12) == pytest.approx(1.1e-12)


def test_max_step_follows_the_smaller_time_scale():
    assert SET.max_step(1e-9, 11e-12) == pytest.approx(1.1e-12)
    assert SET.max_step(11e-12, 1e-9) == pytest.approx(1.1e-12)
    assert SET.max_step(1e-9, 9e-12) == pytest.approx(1e-12)


def test_option_line_and_description():
    assert REFERENCE.option_line == ".option method=gear trtol=0.15 reltol=1e-05"
    assert REFERENCE.describe() == "method=gear trtol=0.15 reltol=1e-05, maximum step 0.4 ps"
    assert SET.describe() == ("method=gear trtol=0.15 reltol=0.0001, maximum step 0.1 of the smaller of "
                              "input slew and output transition, at least 1 ps")
    assert SET.record()["options"] == SET.options


@pytest.mark.parametrize("option_set", [*BEFORE.values(), *CANDIDATES], ids=lambda option_set: option_set.name)
def test_finer_is_finer_and_stops_at_the_reference(option_set):
    refined = finer(option_set)
    assert options.REFERENCE_RELTOL <= refined.reltol <= option_set.reltol
    if option_set.reltol > options.REFERENCE_RELTOL:
        assert refined.reltol < option_set.reltol
    assert refined.floor >= options.REFERENCE_STEP
    for slew in (1e-12, 50e-12, 1e-9, 10e-9):
        assert refined.max_step(slew) <= option_set.max_step(slew)
    assert refined.max_step(10e-9) < option_set.max_step(10e-9)

    # repeated, it settles no finer than the reference
    for _ in range(10):
        refined = finer(refined)
    assert refined.reltol == pytest.approx(options.REFERENCE_RELTOL)
    assert refined.floor == pytest.approx(options.REFERENCE_STEP)
    for slew in (1e-12, 1e-9, 10e-9):
        assert refined.max_step(slew) >= REFERENCE.max_step(slew)


def test_finer_of_a_reference_is_itself():
    assert finer(REFERENCE) is REFERENCE
    assert finer(options.REFERENCE_RETRY) is options.REFERENCE_RETRY


@pytest.mark.parametrize("family", sorted(BEFORE))
def test_retry_order(family):
    chosen = options.chosen(family)
    assert retry_set(chosen, 0) == chosen
    assert retry_set(chosen, 1) == finer(chosen)
    assert retry_set(chosen, 2) == options.REFERENCE_RETRY
    assert retry_set(chosen, 5) == options.REFERENCE_RETRY
    # a point that first ran at another set refines that set
    assert retry_set(BEFORE[family], 1) == finer(BEFORE[family])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("magnitude, limit", [(100e-12, 0.5e-12), (1e-9, 1e-12)], ids=["picoseconds", "share"])
def test_bound_just_inside_and_just_past(sign, magnitude, limit):
    reference = sign * magnitude
    assert bound(reference) == pytest.approx(limit)
    for side in (1, -1):
        assert within(reference + side * 0.99 * limit, reference)
        assert not within(reference + side * 1.01 * limit, reference)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_value_that_is_not_finite_is_never_within(value):
    assert not within(value, 1e-9)
