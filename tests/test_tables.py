import numpy as np
import pytest

from trips import characterise as characterise_module
from trips.cells import make_arc
from trips.characterise import characterise_arc, Counter
from trips.corners import get_corner
from trips.tables import Miss, Table, bilinear, bound, check_points, interpolator, judge, refine, split_axis, worst

INDEX_1 = [0.1, 0.4, 1.0]
INDEX_2 = [1.0, 2.0, 5.0]
# every corner of every cell differs
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 7.0, 11.0],
    [6.0, 13.0, 29.0],
]


def test_bilinear_off_grid_in_the_last_interval():
    # x = 0.7 is halfway along 0.4..1.0, y = 4.25 is three quarters along 2..5
    expected = 0.5 * 0.25 * 7.0 + 0.5 * 0.25 * 13.0 + 0.5 * 0.75 * 11.0 + 0.5 * 0.75 * 29.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.7, 4.25) == pytest.approx(expected)


def test_bilinear_off_grid_in_the_first_interval():
    # x = 0.2 is a third along 0.1..0.4, y = 1.5 is halfway along 1..2
    u, v = 1 / 3, 0.5
    expected = (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 3.0 + (1 - u) * v * 2.0 + u * v * 7.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.2, 1.5) == pytest.approx(expected)


def test_bilinear_hits_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_extrapolates_from_the_end_interval():
    # beyond the last point the last interval's line goes on, as in OpenSTA
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.3, 5.0) == pytest.approx(29.0 + (29.0 - 11.0) * 0.5)


def test_bilinear_needs_two_points():
    with pytest.raises(ValueError):
        bilinear([0.1], INDEX_2, [VALUES[0]], 0.1, 1.0)


def bump_table(scale):
    """A 2x2 table on 0..1 whose midpoint sits scale above the interpolation of its corners."""
    def value(x, y):
        return 1e-9 * (1 + scale * 4 * x * (1 - x))

    def simulate(points):
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in (0.0, 1.0)}
    return Table([0.0, 1.0], [0.0, 1.0], points, ("cell_rise",)), simulate


def midpoint_error(percent):
    """The bump whose midpoint error is percent of the smallest value of the cell, its corners."""
    return percent / 100


def test_refinement_leaves_a_table_just_inside_four_percent():
    table, simulate = bump_table(midpoint_error(3.99))
    result = refine(table, simulate)
    assert result.ok and result.rounds == 0
    assert table.index_1 == [0.0, 1.0]


def test_refinement_inserts_a_point_just_past_four_percent():
    table, simulate = bump_table(midpoint_error(4.01))
    result = refine(table, simulate)
    assert result.ok and result.rounds == 1
    assert table.index_1 == [0.0, 0.5, 1.0]
    assert table.index_2 == [0.0, 1.0]


def small_table(error):
    """Values near 10 ps, where the 1.5 ps floor is larger than 4 %."""
    def value(x, y):
        return 10e-12 + (error if (x, y) == (0.5, 0.5) else 0.0)

    def simulate(points):
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in (0.0, 1.0)}
    return Table([0.0, 1.0], [0.0, 1.0], points, ("cell_rise",)), simulate


def test_refinement_floor_of_one_and_a_half_picoseconds():
    table, simulate = small_table(1.49e-12)
    assert refine(table, simulate).ok
    table, simulate = small_table(1.51e-12)
    result = refine(table, simulate, rounds=0)
    assert not result.ok
    assert result.misses[0].error == pytest.approx(1.51e-12)


def step_table():
    """A step between grid lines, which no number of rounds can follow."""
    def value(x, y):
        return 1e-9 if x < 0.3 else 2e-9

    def simulate(points):
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in (0.0, 1.0)}
    return Table([0.0, 1.0], [0.0, 1.0], points, ("cell_rise",)), simulate


def test_a_table_that_still_misses_after_three_rounds_is_reported():
    table, simulate = step_table()
    result = refine(table, simulate)
    assert not result.ok
    assert result.rounds == 3
    assert worst(result.misses).error > bound(2e-9)


def test_a_table_that_misses_is_left_out_and_listed(monkeypatch, tmp_path):
    table, simulate = step_table()

    def fake_points(arc, corner, netlist, ports, points, folder, cache_dir, counter, cores):
        return simulate([(point.slew, point.load) for point in points])

    def fake_pilot(*arguments):
        return characterise_module.Expectation((0.0, 1.0), (1e-9, 1e-9), (1e-10, 1e-10), (1e-10, 1e-10))

    monkeypatch.setattr(characterise_module, "simulate_points", fake_points)
    monkeypatch.setattr(characterise_module, "pilot", fake_pilot)
    monkeypatch.setattr(characterise_module.decks, "QUANTITIES", ("cell_rise",))
    arc = make_arc("sg13g2_IOPadIn", "receive")
    result = characterise_arc(arc, get_corner("nominal"), tmp_path / "net.sp", (), ([0.0, 1.0], [0.0, 1.0]),
                              tmp_path, None, Counter(), 1)
    assert result.table is None
    assert "cell_rise misses interpolation" in result.miss
    assert "after 3 rounds" in result.miss
    miss = worst(characterise_module.refine(*step_table()).misses)
    assert f"against a limit of {miss.limit * 1e12:.2f} ps" in result.miss
    record = characterise_module.table_record(result, [])
    assert record["miss"] == result.miss and "values" not in record


def test_zero_crossing_of_a_delay_is_checked_and_refined():
    # +100 ps to -300 ps with a 3.8 ps bow: the midpoint passes its 4 %, but at the
    # interpolated zero crossing the bow is 2.85 ps, past the 1.5 ps floor
    def value(x, y):
        return 100e-12 - 400e-12 * x + 3.8e-12 * 4 * x * (1 - x)

    def simulate(points):
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in (0.0, 1.0)}
    table = Table([0.0, 1.0], [0.0, 1.0], points, ("cell_rise",))
    assert value(0.25, 0.0) == pytest.approx(2.85e-12)
    assert abs(value(0.5, 0.5) - table.interpolate("cell_rise", 0.5, 0.5)) <= bound(value(0.5, 0.5))
    result = refine(table, simulate)
    assert result.ok
    assert any(0.2 < x < 0.3 for x in table.index_1)


def miss(error, measured=1e-9):
    return Miss("cell_rise", (0.0, 0.0), measured, measured - error, 0, 0.0)


def test_worst_picks_the_greatest_error_in_either_order():
    small, large = miss(50e-12), miss(90e-12)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_weighs_errors_by_their_own_bound():
    # 30 ps on 100 ps is worse than 60 ps on 10 ns
    short, long = miss(30e-12, 100e-12), miss(60e-12, 10e-9)
    assert worst([short, long]) is short
    assert worst([long, short]) is short


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def curved(along):
    """A 3x3 table curved along one axis only."""
    axis = [0.0, 1.0, 2.0]
    points = {}
    for x in axis:
        for y in axis:
            t = x if along == 0 else y
            points[(x, y)] = {"cell_rise": 1e-9 * (1 + t * t)}
    return Table(list(axis), list(axis), points, ("cell_rise",))


def test_split_axis_follows_the_curvature_in_both_orders():
    assert split_axis(curved(0), "cell_rise", 0, 0) == 0
    assert split_axis(curved(1), "cell_rise", 0, 0) == 1


def test_zero_crossing_inside_a_cell_is_checked():
    # a delay linear along index_1 and bowed along index_2: every grid line crosses zero exactly
    # where interpolation says, and every midpoint passes its 4 %, but halfway between two grid
    # lines the interpolated zero lies 2.5 ps off
    def value(x, y):
        return 100e-12 - 400e-12 * x + 10e-12 * 4 * y * (1 - y)

    def simulate(points):
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    index_2 = [0.0, 0.5, 1.0]
    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in index_2}
    table = Table([0.0, 1.0], index_2, points, ("cell_rise",))
    result = refine(table, simulate, rounds=0)
    assert not result.ok
    miss = worst(result.misses)
    assert miss.point[1] in (0.25, 0.75)
    assert miss.interpolated == pytest.approx(0.0, abs=1e-18)
    assert miss.error == pytest.approx(2.5e-12, rel=1e-6)
    assert all(other.point[1] in (0.25, 0.75) for other in result.misses)


def test_a_cell_whose_corners_changed_is_checked_again():
    # two lines inserted a quarter either side of an old midpoint leave a new cell with the same
    # midpoint, which must still be checked
    def value(x, y):
        return 1e-9 * (1 + x + y)

    table = Table([0.0, 1.0], [0.0, 1.0], {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0)
                                           for y in (0.0, 1.0)}, ("cell_rise",))
    first = check_points(table)
    judge(table, first, {point: {"cell_rise": value(*point)} for point, *_ in first.values()})
    table.index_1 = [0.0, 0.25, 0.75, 1.0]
    table.points.update({(x, y): {"cell_rise": value(x, y)} for x in (0.25, 0.75) for y in (0.0, 1.0)})
    again = [point for point, *_ in check_points(table).values()]
    assert (0.5, 0.5) in again


def test_bilinear_needs_two_points_on_the_second_axis():
    with pytest.raises(ValueError):
        bilinear(INDEX_1, [1.0], [[row[0]] for row in VALUES], 0.1, 1.0)


def test_bilinear_extrapolates_below_the_first_points():
    # before the first point of both axes the first interval's plane goes on
    u, v = -1 / 3, -0.5
    expected = (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 3.0 + (1 - u) * v * 2.0 + u * v * 7.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.0, 0.5) == pytest.approx(expected)


def test_values_are_an_array_of_index_1_by_index_2():
    points = {(x, y): {"cell_rise": VALUES[i][j]} for i, x in enumerate(INDEX_1) for j, y in enumerate(INDEX_2[:2])}
    values = Table(INDEX_1, INDEX_2[:2], points, ("cell_rise",)).values("cell_rise")
    assert values.shape == (3, 2)
    assert values[2, 1] == 13.0


def test_worst_breaks_an_exact_tie_by_the_larger_error():
    # 100 ps on 1 ns and 200 ps on 2 ns are both 2.5 bounds out, exactly
    small, large = miss(100e-12, 1e-9), miss(200e-12, 2e-9)
    assert small.error / bound(small.measured) == large.error / bound(large.measured)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_a_check_point_without_a_number_misses():
    table, simulate = bump_table(0.0)
    checks = check_points(table)
    measured = {point: {"cell_rise": float("nan")} for point, *_ in checks.values()}
    misses = judge(table, checks, measured)
    assert [miss.point for miss in misses] == [(0.5, 0.5)]


def test_inserted_lines_are_plain_floats_that_match_the_points():
    def value(x, y):
        return 100e-12 - 400e-12 * x + 3.8e-12 * 4 * x * (1 - x)

    def simulate(points):
        assert all(type(x) is float and type(y) is float for x, y in points)
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in (0.0, 1.0)}
    table = Table([0.0, 1.0], [0.0, 1.0], points, ("cell_rise",))
    assert refine(table, simulate).ok
    assert len(table.index_1) > 2
    assert all(type(x) is float for x in table.index_1 + table.index_2)
    assert not table.missing()


def sloped_table(small, bow):
    """A delay from small at one end of index_1 to 400 ps at the other, bowed by bow at the middle."""
    ends = {0.0: small, 1.0: 400e-12}

    def value(x, y):
        return ends[0.0] + (ends[1.0] - ends[0.0]) * x + bow * 4 * x * (1 - x)

    def simulate(points):
        return {(x, y): {"cell_rise": value(x, y)} for x, y in points}

    points = {(x, y): {"cell_rise": value(x, y)} for x in (0.0, 1.0) for y in (0.0, 1.0)}
    return Table([0.0, 1.0], [0.0, 1.0], points, ("cell_rise",)), simulate


@pytest.mark.parametrize("bow, refined", [(1.49e-12, False), (1.51e-12, True), (-1.51e-12, True)])
def test_a_midpoint_is_held_to_the_bound_of_its_smallest_corner(bow, refined):
    # 4 % of the 205 ps midpoint would allow 8.2 ps, but near the 10 ps corner the specification
    # allows 2 ps, so the midpoint is held to the 1.5 ps floor
    table, simulate = sloped_table(10e-12, bow)
    result = refine(table, simulate, rounds=0)
    assert result.ok is not refined
    if refined:
        assert result.misses[0].limit == pytest.approx(1.5e-12)


@pytest.mark.parametrize("mirrored", [False, True])
def test_the_smallest_corner_counts_on_either_side(mirrored):
    table, simulate = sloped_table(10e-12, 3e-12)
    if mirrored:
        flipped = {(1.0 - x, y): values for (x, y), values in table.points.items()}
        table = Table([0.0, 1.0], [0.0, 1.0], flipped, ("cell_rise",))
        original = simulate
        simulate = lambda points: {(x, y): original([(1.0 - x, y)])[(1.0 - x, y)] for x, y in points}
    result = refine(table, simulate, rounds=0)
    assert not result.ok
    assert result.misses[0].base == pytest.approx(10e-12)


# cases of the review of the refinement bound that the midpoint rule does not meet yet; they stand
# in signoff/pending as method:refinement_bound and fail here as listed misses

AXIS = [0.0, 1.0, 2.0]
LISTED = "listed miss (signoff/pending method:refinement_bound): the midpoint rule "


def lattice_table(value, index_1=AXIS, index_2=AXIS):
    def simulate(points):
        return {(x, y): {"cell_rise": float(value(x, y))} for x, y in points}

    points = simulate([(x, y) for x in index_1 for y in index_2])
    return Table(list(index_1), list(index_2), points, ("cell_rise",)), simulate


def worst_share(value, percent, floor, index_1=AXIS, index_2=AXIS):
    """Worst interpolation error on a dense lattice, as a share of percent or floor of the true value."""
    grid = np.array([[value(x, y) for y in index_2] for x in index_1])
    x, y = np.meshgrid(np.linspace(index_1[0], index_1[-1], 801), np.linspace(index_2[0], index_2[-1], 201),
                       indexing="ij")
    truth = value(x, y)
    lookup = interpolator(index_1, index_2, grid)(np.column_stack([x.ravel(), y.ravel()])).reshape(x.shape)
    return float(np.max(np.abs(lookup - truth) / np.maximum(percent / 100 * np.abs(truth), floor)))


def bent_along_index_1(sag):
    return lambda x, y: 10e-12 + 390e-12 * x + 20e-12 * y + 4 * sag * x * (2 - x)


@pytest.mark.xfail(strict=True, reason=LISTED + "inserts a line where the table is inside the margin everywhere")
@pytest.mark.parametrize("sag", [2e-12, 4e-12, 5e-12])
def test_a_table_inside_the_margin_everywhere_gets_no_line(sag):
    value = bent_along_index_1(sag)
    assert worst_share(value, 4, 1.5e-12) < 0.9
    table, simulate = lattice_table(value)
    assert refine(table, simulate).ok
    assert table.index_1 == AXIS and table.index_2 == AXIS


def test_a_table_past_the_margin_gets_a_line():
    value = bent_along_index_1(6e-12)
    assert worst_share(value, 4, 1.5e-12) > 1
    table, simulate = lattice_table(value)
    assert refine(table, simulate).ok and len(table.index_1) > 3


def bowed(x, y):
    return 10e-12 + 390e-12 * x + 100e-12 * 4 * x * (1 - x) + 0 * y


@pytest.mark.xfail(strict=True, reason=LISTED + "leaves out an arc whose refined table meets the bound")
def test_a_table_that_converges_inside_the_margin_is_kept():
    table, simulate = lattice_table(bowed, [0.0, 1.0], [0.0, 0.5, 1.0])
    result = refine(table, simulate)
    assert worst_share(bowed, 4, 1.5e-12, table.index_1, table.index_2) < 0.9
    assert result.ok


def saddle(x, y):
    return 20e-12 + 10e-12 * x + 10e-12 * y + 4 * 3e-12 * (x * (2 - x) - y * (2 - y))


def fading(x, y):
    return 10e-12 + 20e-12 * x + 5e-12 * y + 4 * 2.9e-12 * (1 - y) * x * (2 - x)


@pytest.mark.xfail(strict=True, reason=LISTED + "cannot see sags that cancel or fade across a cell")
@pytest.mark.parametrize("value", [saddle, fading])
def test_a_sag_the_midpoint_cannot_see_is_refined(value):
    assert worst_share(value, 5, 2e-12) > 1
    table, simulate = lattice_table(value)
    result = refine(table, simulate)
    assert worst_share(value, 5, 2e-12, table.index_1, table.index_2) <= 1 or not result.ok
