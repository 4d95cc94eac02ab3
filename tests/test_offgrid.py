from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from trips import characterise, decks, options
from trips.characterise import Expectation, PointFailure
from trips.cells import subckt_ports
from trips.checks import offgrid
from trips.checks.kit_tables import KitCompareError
from trips.checks.offgrid import (
    ArcTables, Error, OffGridError, cell_crossings, draw_points, errors, library_arcs, line_crossings, worst)
from trips.netlist import MERGED_NAME
from trips.options import OptionSet
from trips.tables import interpolator


# made-up tables whose corners all differ
VALUES = {
    "cell_rise": "\"1.0, 1.2, 1.5\", \"2.0, 2.3, 2.9\"",
    "rise_transition": "\"0.2, 0.3, 0.5\", \"0.4, 0.6, 0.7\"",
    "cell_fall": "\"1.1, 1.4, 1.6\", \"2.2, 2.4, 3.1\"",
    "fall_transition": "\"0.25, 0.35, 0.55\", \"0.45, 0.65, 0.75\"",
}


def library(values=VALUES, timing_type="three_state_disable", units='time_unit : "1ns"; capacitive_load_unit (1, pf);'):
    tables = " ".join(f'{name} (t) {{ index_1 ("0.1, 1.1"); index_2 ("1, 2, 4"); values ({rows}); }}'
                      for name, rows in values.items())
    return (f"library (test) {{ {units} cell (pad_cell) {{ pin (pad) {{ direction : output; "
            f"three_state : \"c2p_en'\"; timing () {{ related_pin : \"c2p_en\"; timing_type : {timing_type}; "
            f"{tables} }} }} }} }}")


def test_tables_read_in_seconds_and_farads():
    (arc,) = library_arcs(library(), "disable")
    assert arc.cell == "pad_cell" and arc.three_state == "c2p_en'"
    assert arc.index_1.tolist() == pytest.approx([0.1e-9, 1.1e-9])
    assert arc.index_2.tolist() == pytest.approx([1e-12, 2e-12, 4e-12])
    assert arc.values["cell_fall"][1][2] == pytest.approx(3.1e-9)


def test_interpolation_off_the_grid_in_both_axes_and_the_last_interval():
    (arc,) = library_arcs(library(), "disable")
    # a quarter into index_1 and three quarters into the last interval of index_2
    point = (0.35e-9, 3.5e-12)
    direct = {"cell_rise": 0.0, "rise_transition": 0.0, "cell_fall": 0.0, "fall_transition": 0.0}
    found = {error.quantity: error.table for error in errors(arc, point, direct)}
    low = 1.2 + 0.75 * (1.5 - 1.2)
    high = 2.3 + 0.75 * (2.9 - 2.3)
    assert found["cell_rise"] == pytest.approx((low + 0.25 * (high - low)) * 1e-9)


def test_a_library_without_the_family_fails():
    with pytest.raises(OffGridError, match="no three_state_disable arc"):
        library_arcs(library(timing_type="three_state_enable"), "disable")


def test_a_garbled_table_fails():
    values = dict(VALUES, cell_fall="\"1.1, 1.4\", \"2.2, 2.4, 3.1\"")
    with pytest.raises(KitCompareError, match="cell_fall does not read as a table"):
        library_arcs(library(values), "disable")


def test_a_missing_time_unit_fails():
    with pytest.raises(OffGridError, match="units do not read"):
        library_arcs(library(units="capacitive_load_unit (1, pf);"), "disable")


def test_draws_lie_off_every_grid_line_and_clear_of_midpoints():
    index_1 = np.array([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5])
    index_2 = np.array([1.0, 2.0, 3.0, 4.0, 7.0, 10.0])
    points = draw_points(index_1, index_2, np.random.default_rng(offgrid.SEED))
    assert len(points) == offgrid.RANDOM_POINTS + 1
    assert 1.26 < points[0][0] < 2.5 and 7.0 < points[0][1] < 10.0
    for point in points:
        for axis, value in zip((index_1, index_2), point):
            i = int(np.searchsorted(axis, value)) - 1
            share = (value - axis[i]) / (axis[i + 1] - axis[i])
            assert offgrid.CLEARANCE <= share <= 1 - offgrid.CLEARANCE
            assert abs(share - 0.5) >= offgrid.CLEARANCE
    assert points == draw_points(index_1, index_2, np.random.default_rng(offgrid.SEED))


def test_every_row_of_a_table_flat_along_the_load_weighs_at_least_six_tenths_somewhere():
    # with one point per interval, a row of a disable table entered its only point at a weight of
    # 0.12, so a 39 % error there passed
    index_1 = np.array([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5])
    index_2 = np.array([1.0, 2.0, 3.0, 4.0, 7.0, 10.0])
    points = draw_points(index_1, index_2, np.random.default_rng(offgrid.SEED), every_row=True)
    assert len(points) == 2 * (len(index_1) - 1)
    weight = np.zeros(len(index_1))
    for slew, load in points:
        i = int(np.searchsorted(index_1, slew)) - 1
        share = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
        assert offgrid.CLEARANCE <= share <= 1 - offgrid.CLEARANCE and abs(share - 0.5) >= offgrid.CLEARANCE
        assert load not in index_2
        weight[i] = max(weight[i], 1 - share)
        weight[i + 1] = max(weight[i + 1], share)
    assert weight.min() >= 0.6
    assert any(1.26 < slew < 2.5 and 7.0 < load < 10.0 for slew, load in points)


@pytest.mark.parametrize("direct, table, past", [
    (100e-12, 104.99e-12, False), (100e-12, 105.01e-12, True),
    (10e-12, 11.99e-12, False), (10e-12, 12.01e-12, True),
])
def test_bound_is_five_percent_or_two_picoseconds(direct, table, past):
    assert (Error("cell", "cell_rise", (0, 0), table, direct).ratio > 1) == past


def test_worst_is_picked_in_both_orders():
    small = Error("a", "cell_rise", (0, 0), 101e-12, 100e-12)
    large = Error("b", "cell_fall", (0, 0), 103e-12, 100e-12)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_no_error_to_judge_fails():
    with pytest.raises(OffGridError):
        worst([])


def test_a_failed_direct_run_fails_the_check(monkeypatch, tmp_path, capsys):
    lib = tmp_path / "trips.lib"
    lib.write_text(library())
    netlist = tmp_path / "cells.spice"
    (tmp_path / "sg13g2_io.sp").write_text("* errata netlist\n")
    netlist.write_text(f".include {tmp_path / 'sg13g2_io.sp'}\n")
    monkeypatch.setattr(offgrid, "same_circuit", lambda library_text, netlist_text: None)

    def failing(*args, **kwargs):
        raise PointFailure((0.35e-9, 3.5e-12), "doAnalyses: TRAN:  Timestep too small", tmp_path)

    monkeypatch.setattr(offgrid, "simulate_points", failing)
    monkeypatch.setattr(offgrid, "subckt_ports_cached", lambda cell: ("c2p_en", "pad"))
    assert offgrid.main(["--corner", "nominal", "--lib", str(lib), "--netlist", str(netlist),
                         "--out", str(tmp_path / "runs"), "--cores", "1"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "Timestep too small" in captured.err


def test_a_missing_library_fails(tmp_path, capsys):
    assert offgrid.main(["--corner", "nominal", "--lib", str(tmp_path / "none.lib"),
                         "--netlist", str(tmp_path / "cells.spice"), "--cores", "1"]) == 1
    assert "offgrid check failed" in capsys.readouterr().err


# receive arcs of the inout cells

CASES = Path(__file__).parent / "cases"
# corners all differ; cell_rise crosses zero along both axes, in the last interval of each, and
# inside three of the four cells
INDEX_1 = np.array([1.0, 2.0, 4.0])
INDEX_2 = np.array([10.0, 20.0, 40.0])
SIGNED = np.array([[3.0, 5.0, 9.0], [-1.0, 2.0, 6.0], [-7.0, -4.0, 1.0]])


def case(name):
    return (CASES / f"offgrid_receive_{name}.lib").read_text()


def bilinear_value(point, values=SIGNED):
    return float(interpolator(INDEX_1, INDEX_2, values)(point))


def cell_of(axis, value):
    return min(int(np.searchsorted(axis, value)) - 1, len(axis) - 2)


def test_only_the_receive_arc_of_an_inout_cell_is_taken():
    (arc,) = library_arcs(case("cells"), "receive")
    assert arc.cell == "sg13g2_IOPadInOut16mA" and arc.three_state is None
    assert arc.index_1.tolist() == pytest.approx([0.12e-9, 1.2e-9, 3.5e-9])
    assert arc.index_2.tolist() == pytest.approx([0.024e-12, 0.096e-12, 0.24e-12])
    assert arc.values["cell_rise"][2][0] == pytest.approx(-0.78e-9)


def test_a_library_without_an_inout_receive_arc_fails():
    with pytest.raises(OffGridError, match="no receive arc of sg13g2_IOPadInOut16mA or sg13g2_IOPadInOut30mA"):
        library_arcs(case("input_only"), "receive")


def test_a_garbled_receive_table_fails():
    with pytest.raises(KitCompareError, match="cell_rise does not read as a table"):
        library_arcs(case("garbled_table"), "receive")


def test_zero_crossings_along_grid_lines_including_the_last_intervals():
    found = line_crossings(INDEX_1, INDEX_2, SIGNED)
    # along index_1 at 10 and at 20 (the last slew interval), along index_2 at 2 and at 4 (the last load interval)
    expected = [(1.75, 10.0), (2 + 2 * 2 / 6, 20.0), (2.0, 10 + 10 / 3), (4.0, 20 + 20 * 4 / 5)]
    assert np.array(found) == pytest.approx(np.array(expected))
    for point in found:
        assert bilinear_value(point) == pytest.approx(0.0, abs=1e-12)


def test_zero_crossings_inside_cells_lie_on_the_contour_clear_of_edges_and_middle_lines():
    found = cell_crossings(INDEX_1, INDEX_2, SIGNED)
    # the cell from 1 to 2 and 20 to 40 has corners 5, 2, 9 and 6 and no crossing
    assert sorted((cell_of(INDEX_1, x), cell_of(INDEX_2, y)) for x, y in found) == [(0, 0), (1, 0), (1, 1)]
    for x, y in found:
        assert bilinear_value((x, y)) == pytest.approx(0.0, abs=1e-9)
        for axis, value in zip((INDEX_1, INDEX_2), (x, y)):
            i = cell_of(axis, value)
            share = (value - axis[i]) / (axis[i + 1] - axis[i])
            assert 0 < share < 1 and share != pytest.approx(0.5, abs=1e-3)


def test_a_contour_near_a_corner_keeps_off_the_edges():
    # only the corner at the largest slew and load is negative, and just so
    shares = offgrid.contour_shares(1.0, 0.9, 0.8, -0.05)
    assert shares is not None
    t, s = shares
    assert 0.5 < t < 1 and 0.5 < s < 1
    value = (1 - t) * (1 - s) * 1.0 + t * (1 - s) * 0.9 + (1 - t) * s * 0.8 - t * s * 0.05
    assert value == pytest.approx(0.0, abs=1e-9)


def test_the_contour_point_does_not_depend_on_the_order_of_the_corners():
    t, s = offgrid.contour_shares(1.0, 0.9, 0.8, -0.05)
    assert offgrid.contour_shares(0.9, 1.0, -0.05, 0.8) == pytest.approx((1 - t, s))
    assert offgrid.contour_shares(0.8, -0.05, 1.0, 0.9) == pytest.approx((t, 1 - s))


def test_no_crossing_without_a_sign_change():
    values = np.abs(SIGNED) + 0.5
    assert line_crossings(INDEX_1, INDEX_2, values) == []
    assert cell_crossings(INDEX_1, INDEX_2, values) == []
    assert line_crossings(INDEX_1, INDEX_2, -values) == []
    assert cell_crossings(INDEX_1, INDEX_2, -values) == []


def receive_tables(index_1=INDEX_1, index_2=INDEX_2, rise=SIGNED):
    positive = np.abs(rise) + 1.0
    return ArcTables("sg13g2_IOPadInOut16mA", None, index_1, index_2,
                     {"cell_rise": rise, "rise_transition": positive, "cell_fall": rise[::-1] * 0.5,
                      "fall_transition": positive})


def test_every_chosen_receive_point_is_off_the_grid_and_off_every_cell_midpoint():
    index_1 = np.array([0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5])
    index_2 = np.array([0.024, 0.048, 0.096, 0.144, 0.192, 0.24])
    rise = np.array([[0.07 - 0.25 * x + 0.6 * y for y in index_2] for x in index_1])
    chosen = offgrid.chosen_points(receive_tables(index_1, index_2, rise), "receive")
    points = [point for point, _ in chosen]
    assert len(points) == len(set(points))
    assert {origin for _, origin in chosen} == {
        "near node", "cell_rise zero on a grid line", "cell_rise zero inside a cell",
        "cell_fall zero on a grid line", "cell_fall zero inside a cell"}
    midpoints = {((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
                 for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)}
    for x, y in points:
        assert index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]
        assert not (x in index_1 and y in index_2)
        assert (x, y) not in midpoints
    near = [point for point, origin in chosen if origin == "near node"]
    assert near == offgrid.near_node_points(index_1, index_2, np.random.default_rng(offgrid.SEED))
    assert len(near) == len(index_1) * len(index_2)
    assert chosen == offgrid.chosen_points(receive_tables(index_1, index_2, rise), "receive")


def test_the_disable_points_are_unchanged():
    index_1 = np.array([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5])
    index_2 = np.array([1.0, 2.0, 3.0, 4.0, 7.0, 10.0])
    arc = ArcTables("sg13g2_IOPadTriOut30mA", "c2p_en'", index_1, index_2, {})
    chosen = offgrid.chosen_points(arc, "disable")
    assert [point for point, _ in chosen] == draw_points(index_1, index_2, np.random.default_rng(offgrid.SEED),
                                                         every_row=True)
    assert {origin for _, origin in chosen} == {""}


@pytest.mark.parametrize("direct, table, past", [
    (-1e-12, 0.99e-12, False), (-1e-12, 1.01e-12, True),
    (-800e-12, -839.9e-12, False), (-800e-12, -840.1e-12, True),
])
def test_bound_of_a_negative_delay(direct, table, past):
    assert (Error("cell", "cell_rise", (0, 0), table, direct).ratio > 1) == past


def test_worst_is_the_largest_share_of_the_bound_not_the_most_picoseconds_in_both_orders():
    near_zero = Error("sg13g2_IOPadInOut16mA", "cell_rise", (1, 1), 2.4e-12, 0.5e-12)
    slow_edge = Error("sg13g2_IOPadInOut30mA", "cell_rise", (2, 2), -836e-12, -800e-12)
    assert near_zero.ratio == pytest.approx(0.95) and slow_edge.ratio == pytest.approx(0.9)
    assert worst([near_zero, slow_edge]) is near_zero
    assert worst([slow_edge, near_zero]) is near_zero


def table_steps(arc_tables, points, family):
    """The chosen set's maximum step at each point, from the smaller of the table's transitions there."""
    chosen = options.chosen(family)
    steps = []
    for point in points:
        transition = min(float(interpolator(arc_tables.index_1, arc_tables.index_2, arc_tables.values[quantity])(
            (point.slew, point.load))) for quantity in ("rise_transition", "fall_transition"))
        steps.append(chosen.max_step(point.slew, transition))
    return steps


def fake_runs(tmp_path, monkeypatch, corner, offset=1e-12):
    """Direct runs that return the table's own values, cell_rise moved by offset; records the decks."""
    lib = tmp_path / "trips.lib"
    lib.write_text(case("cells"))
    netlist = tmp_path / "cells.spice"
    (tmp_path / "sg13g2_io.sp").write_text("* errata netlist\n")
    netlist.write_text(f".include {tmp_path / 'sg13g2_io.sp'}\n")
    monkeypatch.setattr(offgrid, "same_circuit", lambda library_text, netlist_text: None)
    (arc_tables,) = library_arcs(case("cells"), "receive")
    rendered = []

    def simulate(arc, corner_used, netlist_used, ports, points, *rest):
        rendered.append(decks.transition_deck(arc, corner, netlist_used, ports, points))
        assert [point.max_step for point in points] == pytest.approx(table_steps(arc_tables, points, "receive"))
        assert {point.options for point in points} == {options.chosen("receive")}
        found = {}
        for point in points:
            direct = {quantity: float(interpolator(arc_tables.index_1, arc_tables.index_2,
                                                   arc_tables.values[quantity])((point.slew, point.load)))
                      for quantity in decks.QUANTITIES}
            direct["cell_rise"] += offset
            found[(point.slew, point.load)] = direct
        return found

    monkeypatch.setattr(offgrid, "simulate_points", simulate)
    return ["--corner", "nominal", "--lib", str(lib), "--netlist", str(netlist), "--family", "receive",
            "--out", str(tmp_path / "runs"), "--cores", "1"], rendered


def test_receive_runs_hold_c2p_en_and_c2p_low_and_print_the_worst(tmp_path, monkeypatch, capsys, corner):
    arguments, rendered = fake_runs(tmp_path, monkeypatch, corner)
    assert offgrid.main(arguments) == 0
    (deck,) = rendered
    assert "vc2p_en c2p_en 0 0\n" in deck and "vc2p c2p 0 0\n" in deck
    # the sign-off hands the netlist with its fingers; the runs include a merged copy in the run folder
    merged = tmp_path / "runs" / "netlist" / MERGED_NAME
    assert f".include {merged.resolve()}" in deck or f".include {merged}" in deck
    assert merged.read_text().startswith("* sg13g2_io.sp with each group of equal device instances merged")
    assert "xdut " in deck and " sg13g2_IOPadInOut16mA\n" in deck
    output = capsys.readouterr().out
    assert "sg13g2_IOPadIn " not in output
    assert "(cell_rise zero on a grid line)" in output and "(cell_rise zero inside a cell)" in output
    # 1 ps against the 2 ps floor of the bound wherever the delay is under 40 ps
    assert "receive_worst_ratio = 0.5000\n" in output
    assert "receive_worst_ps = 1.000\n" in output


def test_receive_just_past_the_bound_is_reported_above_one(tmp_path, monkeypatch, capsys, corner):
    arguments, _ = fake_runs(tmp_path, monkeypatch, corner, offset=2.01e-12)
    assert offgrid.main(arguments) == 0
    assert "receive_worst_ratio = 1.0050\n" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("input_only", "no receive arc of sg13g2_IOPadInOut16mA or sg13g2_IOPadInOut30mA"),
    ("garbled_table", "cell_rise does not read as a table"),
])
def test_a_receive_library_that_does_not_serve_fails(tmp_path, monkeypatch, capsys, name, message):
    lib = tmp_path / "trips.lib"
    lib.write_text(case(name))
    netlist = tmp_path / "cells.spice"
    (tmp_path / "sg13g2_io.sp").write_text("* errata netlist\n")
    netlist.write_text(f".include {tmp_path / 'sg13g2_io.sp'}\n")
    monkeypatch.setattr(offgrid, "same_circuit", lambda library_text, netlist_text: None)
    assert offgrid.main(["--corner", "nominal", "--lib", str(lib), "--netlist", str(netlist),
                         "--family", "receive", "--cores", "1"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert message in captured.err


def test_a_failed_receive_run_fails_the_check(tmp_path, monkeypatch, capsys, corner):
    arguments, _ = fake_runs(tmp_path, monkeypatch, corner)

    def failing(*args, **kwargs):
        raise PointFailure((3.2e-9, 0.2e-12), "p3_cell_rise is missing", tmp_path)

    monkeypatch.setattr(offgrid, "simulate_points", failing)
    assert offgrid.main(arguments) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "p3_cell_rise is missing" in captured.err


# enable arcs of the inout cells

SIXTEEN, THIRTY = "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"
# the kit's enable grid, with made-up tables whose corners all differ
ENABLE_INDEX_1 = np.array([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]) * 1e-9
ENABLE_INDEX_2 = np.array([1.0, 2.0, 3.0, 4.0, 7.0, 10.0]) * 1e-12


def enable_case(name):
    return (CASES / f"offgrid_enable_{name}.lib").read_text()


def inout_case(name):
    return (CASES / f"offgrid_inout_{name}.lib").read_text()


def enable_tables(cell=SIXTEEN):
    slews, loads = np.meshgrid(ENABLE_INDEX_1 * 1e9, ENABLE_INDEX_2 * 1e12, indexing="ij")
    delay = (1.3 + 0.09 * slews + 0.12 * loads + 0.004 * slews * loads) * 1e-9
    transition = (0.25 + 0.21 * loads + 0.001 * slews) * 1e-9
    return ArcTables(cell, "c2p_en'", ENABLE_INDEX_1, ENABLE_INDEX_2,
                     {"cell_rise": delay, "rise_transition": transition, "cell_fall": 0.8 * delay,
                      "fall_transition": 0.9 * transition})


def shares(axis, value):
    i = cell_of(axis, value)
    return i, (value - axis[i]) / (axis[i + 1] - axis[i])


def test_only_the_enable_arc_of_an_inout_cell_is_taken():
    (arc,) = library_arcs(enable_case("cells"), "enable")
    assert arc.cell == SIXTEEN and arc.three_state == "c2p_en'"
    assert arc.index_1.tolist() == pytest.approx([0.02e-9, 0.33e-9, 2.5e-9])
    assert arc.index_2.tolist() == pytest.approx([1e-12, 4e-12, 10e-12])
    assert arc.values["rise_transition"][0][2] == pytest.approx(2.38e-9)
    assert arc.values["cell_fall"][2][0] == pytest.approx(1.18e-9)


def test_an_inout_cell_without_the_arc_or_missing_from_the_library_is_named():
    assert offgrid.uncompared(enable_case("cells"), "enable") == [
        (THIRTY, "has no three_state_enable arc in the library")]
    assert offgrid.uncompared(enable_case("cells"), "receive") == [(THIRTY, "has no receive arc in the library")]
    assert offgrid.uncompared(enable_case("cells"), "disable") == []
    assert offgrid.uncompared(case("cells"), "receive") == [(THIRTY, "is not in the library")]
    assert offgrid.uncompared(inout_case("one_cell"), "enable") == [(THIRTY, "is not in the library")]


def test_the_inout_cells_come_from_the_cell_table():
    assert offgrid.INOUT_CELLS == (SIXTEEN, THIRTY)


@pytest.mark.parametrize("family", ["receive", "enable"])
def test_a_pad_written_as_output_fails(family):
    with pytest.raises(OffGridError, match=f"{THIRTY} has its pad written with direction output, not inout"):
        library_arcs(inout_case("pad_output"), family)
    with pytest.raises(OffGridError, match=f"{THIRTY} has its pad written with direction output"):
        offgrid.uncompared(inout_case("pad_output"), family)


def test_a_pad_without_a_direction_or_a_cell_without_a_pad_fails():
    text = inout_case("pad_output").replace("      direction : output;\n      is_pad : true;", "      is_pad : true;")
    with pytest.raises(OffGridError, match=f"{THIRTY} has its pad written with direction none, not inout"):
        library_arcs(text, "receive")
    text = inout_case("pad_output").replace(f"cell ({THIRTY}) {{\n    pin (pad)", f"cell ({THIRTY}) {{\n    pin (pads)")
    with pytest.raises(OffGridError, match=f"{THIRTY} has no pad pin in the library"):
        library_arcs(text, "enable")


def test_a_library_without_an_inout_enable_arc_fails():
    with pytest.raises(OffGridError, match=f"no three_state_enable arc of {SIXTEEN} or {THIRTY}"):
        library_arcs(enable_case("tri_only"), "enable")


def test_a_garbled_enable_table_fails():
    with pytest.raises(KitCompareError, match="rise_transition does not read as a table"):
        library_arcs(enable_case("garbled_table"), "enable")


# a grid of 4 slews by 3 loads
SMALL_INDEX_1 = np.array([0.02, 0.17, 0.64, 2.5]) * 1e-9
SMALL_INDEX_2 = np.array([1.0, 4.0, 10.0]) * 1e-12


def near_points(index_1, index_2):
    return offgrid.near_node_points(index_1, index_2, np.random.default_rng(offgrid.SEED))


def node_weights(index_1, index_2, points):
    """weights[k, i, j] of node (i, j) in the interpolation at point k, from a unit table per node."""
    weights = np.zeros((len(points), len(index_1), len(index_2)))
    for i in range(len(index_1)):
        for j in range(len(index_2)):
            unit = np.zeros((len(index_1), len(index_2)))
            unit[i, j] = 1.0
            weights[:, i, j] = interpolator(index_1, index_2, unit)(points)
    return weights


def test_enable_points_are_off_the_grid_and_off_every_cell_midpoint():
    tables = enable_tables()
    for values in tables.values.values():
        assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4
    chosen = offgrid.chosen_points(tables, "enable")
    points = [point for point, _ in chosen]
    assert {origin for _, origin in chosen} == {""}
    assert len(points) == len(set(points)) == len(ENABLE_INDEX_1) * len(ENABLE_INDEX_2)
    midpoints = {((ENABLE_INDEX_1[i] + ENABLE_INDEX_1[i + 1]) / 2, (ENABLE_INDEX_2[j] + ENABLE_INDEX_2[j + 1]) / 2)
                 for i in range(len(ENABLE_INDEX_1) - 1) for j in range(len(ENABLE_INDEX_2) - 1)}
    for x, y in points:
        assert x not in ENABLE_INDEX_1 and y not in ENABLE_INDEX_2 and (x, y) not in midpoints
        for axis, value in zip((ENABLE_INDEX_1, ENABLE_INDEX_2), (x, y)):
            _, share = shares(axis, value)
            assert offgrid.CLEARANCE <= min(share, 1 - share) <= offgrid.NEAR_SHARE
            assert abs(share - 0.5) >= offgrid.CLEARANCE


def test_the_same_points_on_every_run_and_for_both_cells():
    chosen = offgrid.chosen_points(enable_tables(), "enable")
    assert chosen == offgrid.chosen_points(enable_tables(), "enable")
    assert chosen == offgrid.chosen_points(enable_tables(THIRTY), "enable")
    assert [point for point, _ in chosen] == near_points(ENABLE_INDEX_1, ENABLE_INDEX_2)


def test_every_node_of_a_four_by_three_grid_weighs_at_least_036_at_some_point():
    points = near_points(SMALL_INDEX_1, SMALL_INDEX_2)
    assert len(points) == 12
    weights = node_weights(SMALL_INDEX_1, SMALL_INDEX_2, points)
    assert weights.sum(axis=(1, 2)) == pytest.approx(np.ones(12))
    assert weights.max(axis=0).min() >= 0.36
    # each point belongs to its own node
    assert weights.reshape(12, 12).argmax(axis=1).tolist() == list(range(12))


@pytest.mark.parametrize("index_1, index_2", [(SMALL_INDEX_1, SMALL_INDEX_2), (ENABLE_INDEX_1, ENABLE_INDEX_2)])
def test_a_bump_at_any_single_node_moves_some_point_past_the_bound(index_1, index_2):
    slews, loads = np.meshgrid(index_1 * 1e9, index_2 * 1e12, indexing="ij")
    values = (1.3 + 0.09 * slews + 0.12 * loads + 0.004 * slews * loads) * 1e-9
    points = near_points(index_1, index_2)
    clean = interpolator(index_1, index_2, values)(points)
    for node in np.ndindex(values.shape):
        bumped = values.copy()
        bumped[node] *= 1.15
        moved = np.abs(interpolator(index_1, index_2, bumped)(points) - clean) / np.abs(clean)
        assert moved.max() > 0.05, node


def test_points_in_the_last_interval_of_both_axes():
    points = near_points(SMALL_INDEX_1, SMALL_INDEX_2)
    last = [(shares(SMALL_INDEX_1, x)[1], shares(SMALL_INDEX_2, y)[1]) for x, y in points
            if 0.64e-9 < x < 2.5e-9 and 4e-12 < y < 10e-12]
    # from the four nodes around the last cell, one in each corner of it
    assert sorted((x > 0.5, y > 0.5) for x, y in last) == [(False, False), (False, True), (True, False), (True, True)]


def test_near_node_points_on_a_grid_with_more_load_intervals_than_slew_intervals():
    index_1 = np.array([0.02, 0.33, 2.5]) * 1e-9
    points = near_points(index_1, ENABLE_INDEX_2)
    assert len(points) == 3 * 6
    assert {shares(index_1, x)[0] for x, _ in points} == {0, 1}
    assert {shares(ENABLE_INDEX_2, y)[0] for _, y in points} == set(range(5))
    assert node_weights(index_1, ENABLE_INDEX_2, points).max(axis=0).min() >= 0.36


def test_worst_enable_error_is_picked_in_both_orders():
    tables = enable_tables()
    point = (0.25e-9, 5.5e-12)
    lookup = {quantity: float(interpolator(ENABLE_INDEX_1, ENABLE_INDEX_2, values)(point))
              for quantity, values in tables.values.items()}
    # 3 % on cell_fall of one cell and 4 % on rise_transition of the other
    small = errors(tables, point, dict(lookup, cell_fall=lookup["cell_fall"] * 1.03))
    large = errors(enable_tables(THIRTY), point, dict(lookup, rise_transition=lookup["rise_transition"] / 1.04))
    for found in (small + large, large + small):
        picked = worst(found)
        assert (picked.cell, picked.quantity) == (THIRTY, "rise_transition")
        assert picked.ratio == pytest.approx(0.8)


def fake_check(tmp_path, monkeypatch, corner, library_text, family, change=lambda quantity, value: value):
    """Direct runs that return the table's own values passed through change; records decks and points per call."""
    lib = tmp_path / "trips.lib"
    lib.write_text(library_text)
    netlist = tmp_path / "cells.spice"
    (tmp_path / "sg13g2_io.sp").write_text("* errata netlist\n")
    netlist.write_text(f".include {tmp_path / 'sg13g2_io.sp'}\n")
    monkeypatch.setattr(offgrid, "same_circuit", lambda library_text, netlist_text: None)
    tables = {arc.cell: arc for arc in library_arcs(library_text, family)}
    pads = {}
    rendered, sent = [], []

    def simulate(arc, corner_used, netlist_used, ports, points, *rest):
        if family == "enable" and not pads:
            pads.update(offgrid.written_pads(library_text))
        rendered.append(decks.transition_deck(arc, corner, netlist_used, ports, points))
        sent.append(points)
        arc_tables = tables[arc.cell]
        found = {}
        for point in points:
            # an enable table holds the net's total, the pad's own rise or fall capacitance included
            net = {quantity: point.load + (offgrid.pad_capacitance(pads[arc.cell], quantity) if pads else 0.0)
                   for quantity in decks.QUANTITIES}
            found[(point.slew, point.load)] = {
                quantity: change(quantity, float(interpolator(arc_tables.index_1, arc_tables.index_2,
                                                              arc_tables.values[quantity])((point.slew, net[quantity]))))
                for quantity in decks.QUANTITIES}
        return found

    # the pilot runs through the characteriser's own module
    monkeypatch.setattr(offgrid, "simulate_points", simulate)
    monkeypatch.setattr(characterise, "simulate_points", simulate)
    arguments = ["--corner", "nominal", "--lib", str(lib), "--netlist", str(netlist), "--family", family,
                 "--out", str(tmp_path / "runs"), "--cores", "1"]
    return arguments, rendered, sent


def test_enable_runs_drive_c2p_en_of_the_inout_cell_and_print_the_worst(tmp_path, monkeypatch, capsys, corner):
    arguments, rendered, sent = fake_check(
        tmp_path, monkeypatch, corner, enable_case("cells"), "enable",
        lambda quantity, value: value / 1.01 if quantity == "cell_fall" else value)
    assert offgrid.main(arguments) == 0
    for deck in rendered:
        assert " enable c2p_en to pad at nominal\n" in deck
        assert "ven c2p_en 0 pwl(" in deck and "alter @ven[pwl] = [ 0 1.2 " in deck
        assert "vdata c2p 0 pwl(" in deck and "cload pad 0 " in deck
        assert "xdut " in deck and f" {SIXTEEN}\n" in deck
    pilot_points, points = sent
    # the pilot runs at the end loads of the grid less the pad's written 178 fF, as the characteriser's
    assert np.array([(point.slew, point.load) for point in pilot_points]) == pytest.approx(
        np.array([(0.02e-9, 0.822e-12), (0.02e-9, 9.822e-12)]), rel=1e-9, abs=0)
    for point in pilot_points:
        assert point.options == options.chosen("enable")
        assert point.max_step == options.chosen("enable").max_step(point.slew)
        assert point.hold == decks.start_hold("enable", point.slew, point.load)
    # the characteriser's own step and hold, set from the pilot
    (arc_tables,) = library_arcs(enable_case("cells"), "enable")
    pads = offgrid.written_pads(enable_case("cells"))
    pilot_values = [{quantity: float(interpolator(arc_tables.index_1, arc_tables.index_2, values)(
        (0.02e-9, load + offgrid.pad_capacitance(pads[SIXTEEN], quantity))))
        for quantity, values in arc_tables.values.items()} for load in (0.822e-12, 9.822e-12)]
    pilot_values = [dict(values, cell_fall=values["cell_fall"] / 1.01) for values in pilot_values]
    expectation = Expectation.from_values((0.822e-12, 9.822e-12), pilot_values)
    assert len(points) == 9
    for point in points:
        expected = expectation.point("enable", point.name, point.slew, point.load)
        assert replace(point, hold=None, max_step=None, scale=None) == replace(expected, hold=None, max_step=None,
                                                                              scale=None)
        for name in ("hold", "max_step", "scale"):
            assert getattr(point, name) == pytest.approx(getattr(expected, name), rel=1e-12)
    assert max(point.max_step for point in points) > options.chosen("enable").floor
    output = capsys.readouterr().out
    assert "sg13g2_IOPadTriOut30mA" not in output
    assert output.count(f"{SIXTEEN} cell_fall at ") == 9
    assert f"not compared: {THIRTY} has no three_state_enable arc in the library\n" in output
    assert "enable_worst_ratio = 0.2000\n" in output
    assert output.index("not compared") < output.index("enable_worst_ratio")


@pytest.mark.parametrize("share, ratio", [(0.0499, "0.9980"), (0.0501, "1.0020")])
def test_enable_just_either_side_of_the_bound(tmp_path, monkeypatch, capsys, corner, share, ratio):
    arguments, _, _ = fake_check(
        tmp_path, monkeypatch, corner, enable_case("cells"), "enable",
        lambda quantity, value: value / (1 + share) if quantity == "rise_transition" else value)
    assert offgrid.main(arguments) == 0
    output = capsys.readouterr().out
    assert f"enable_worst_ratio = {ratio}\n" in output
    assert "enable_worst_ps = " in output


def test_receive_names_the_inout_cell_without_a_receive_arc(tmp_path, monkeypatch, capsys, corner):
    arguments, rendered, sent = fake_check(tmp_path, monkeypatch, corner, enable_case("cells"), "receive")
    assert offgrid.main(arguments) == 0
    assert len(rendered) == 1 and f" {SIXTEEN}\n" in rendered[0]
    (arc_tables,) = library_arcs(enable_case("cells"), "receive")
    assert [point.max_step for point in sent[0]] == pytest.approx(table_steps(arc_tables, sent[0], "receive"))
    output = capsys.readouterr().out
    assert f"not compared: {THIRTY} has no receive arc in the library\n" in output
    assert "receive_worst_ratio = 0.0000\n" in output


def test_disable_points_take_their_step_from_the_table_transition(tmp_path, monkeypatch, corner):
    # a share large enough that the step follows the time scale and not the floor
    wide = OptionSet("wide", 1e-4, 0.5, 1e-15)
    monkeypatch.setitem(options.CHOSEN, "disable", wide)
    arguments, rendered, sent = fake_check(tmp_path, monkeypatch, corner,
                                           library().replace("pad_cell", "sg13g2_IOPadTriOut30mA"), "disable")
    assert offgrid.main(arguments) == 0
    (arc_tables,) = library_arcs(library(), "disable")
    (points,) = sent
    scales = [min(point.slew, float(interpolator(arc_tables.index_1, arc_tables.index_2,
                                                 arc_tables.values["rise_transition"])((point.slew, point.load))))
              for point in points]
    # the rise transitions of the table lie below its fall transitions everywhere
    assert [point.scale for point in points] == pytest.approx(scales)
    assert [point.max_step for point in points] == pytest.approx([0.5 * scale for scale in scales])
    assert any(point.slew > point.scale for point in points) and any(point.slew == point.scale for point in points)
    assert all(f"option {wide.options}\n" in deck for deck in rendered)


def test_a_table_transition_that_is_not_positive_fails(tmp_path, monkeypatch, capsys, corner):
    values = dict(VALUES, fall_transition="\"-0.25, -0.35, -0.55\", \"-0.45, -0.65, -0.75\"")
    arguments, _, _ = fake_check(tmp_path, monkeypatch, corner,
                                 library(values).replace("pad_cell", "sg13g2_IOPadTriOut30mA"), "disable")
    assert offgrid.main(arguments) == 1
    captured = capsys.readouterr()
    assert "not a time scale" in captured.err and "_worst_ratio" not in captured.out


def test_disable_prints_no_not_compared_line(tmp_path, monkeypatch, capsys, corner):
    arguments, _, _ = fake_check(tmp_path, monkeypatch, corner,
                                 library().replace("pad_cell", "sg13g2_IOPadTriOut30mA"), "disable")
    assert offgrid.main(arguments) == 0
    assert "not compared" not in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("tri_only", "no three_state_enable arc of sg13g2_IOPadInOut16mA or sg13g2_IOPadInOut30mA"),
    ("garbled_table", "rise_transition does not read as a table"),
])
def test_an_enable_library_that_does_not_serve_fails(tmp_path, monkeypatch, capsys, name, message):
    lib = tmp_path / "trips.lib"
    lib.write_text(enable_case(name))
    netlist = tmp_path / "cells.spice"
    (tmp_path / "sg13g2_io.sp").write_text("* errata netlist\n")
    netlist.write_text(f".include {tmp_path / 'sg13g2_io.sp'}\n")
    monkeypatch.setattr(offgrid, "same_circuit", lambda library_text, netlist_text: None)
    assert offgrid.main(["--corner", "nominal", "--lib", str(lib), "--netlist", str(netlist),
                         "--family", "enable", "--cores", "1"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert message in captured.err


def test_a_failed_enable_run_fails_the_check(tmp_path, monkeypatch, capsys, corner):
    arguments, _, _ = fake_check(tmp_path, monkeypatch, corner, enable_case("cells"), "enable")

    def failing(*args, **kwargs):
        raise PointFailure((2.2e-9, 8.9e-12), "pad was not at the rail when c2p_en rose (-0.06324 V and 3.384 V)",
                           tmp_path)

    monkeypatch.setattr(offgrid, "simulate_points", failing)
    monkeypatch.setattr(characterise, "simulate_points", failing)
    assert offgrid.main(arguments) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out and "not compared" not in captured.out
    assert "was not at the rail when c2p_en rose" in captured.err


def test_an_active_low_enable_fails_before_any_run(tmp_path, monkeypatch, capsys, corner):
    arguments, rendered, _ = fake_check(tmp_path, monkeypatch, corner,
                                        enable_case("cells").replace("c2p_en'", "c2p_en"), "enable")
    assert offgrid.main(arguments) == 1
    assert rendered == []
    assert "drives an active-high enable, and this arc is negative_unate" in capsys.readouterr().err


def test_a_cell_missing_from_the_netlist_fails(tmp_path, monkeypatch, capsys, corner):
    arguments, _, _ = fake_check(tmp_path, monkeypatch, corner, enable_case("cells"), "enable")
    netlist = tmp_path / "sg13g2_io.sp"
    netlist.write_text(f".subckt {THIRTY} iovdd iovss vdd vss pad c2p c2p_en p2c\n.ends\n")
    monkeypatch.setattr(offgrid, "subckt_ports_cached", lambda cell: subckt_ports(netlist, cell))
    assert offgrid.main(arguments) == 1
    assert f"has no .subckt {SIXTEEN}" in capsys.readouterr().err


def test_a_cell_outside_the_cell_table_is_not_taken(tmp_path, monkeypatch, capsys, corner):
    arguments, rendered, _ = fake_check(tmp_path, monkeypatch, corner, enable_case("cells"), "enable")
    (tmp_path / "trips.lib").write_text(enable_case("cells").replace(SIXTEEN, "sg13g2_IOPadInOut8mA"))
    assert offgrid.main(arguments) == 1
    assert rendered == []
    assert "no three_state_enable arc of sg13g2_IOPadInOut16mA or sg13g2_IOPadInOut30mA" in capsys.readouterr().err


@pytest.mark.parametrize("family", ["receive", "enable"])
def test_a_copy_with_the_pad_written_as_output_fails_before_any_run(tmp_path, monkeypatch, capsys, corner, family):
    arguments, rendered, _ = fake_check(tmp_path, monkeypatch, corner, inout_case("one_cell"), family)
    (tmp_path / "trips.lib").write_text(inout_case("pad_output"))
    assert offgrid.main(arguments) == 1
    assert rendered == []
    captured = capsys.readouterr()
    assert " = " not in captured.out and "not compared" not in captured.out
    assert f"{THIRTY} has its pad written with direction output, not inout" in captured.err


@pytest.mark.parametrize("family, ending", [("receive", " allowed (near node)"), ("enable", " allowed")])
def test_a_library_missing_one_inout_cell_names_it(tmp_path, monkeypatch, capsys, corner, family, ending):
    arguments, rendered, _ = fake_check(tmp_path, monkeypatch, corner, inout_case("one_cell"), family)
    assert offgrid.main(arguments) == 0
    assert all(f" {SIXTEEN}\n" in deck for deck in rendered)
    output = capsys.readouterr().out
    assert f"not compared: {THIRTY} is not in the library\n" in output
    assert f"not compared: {SIXTEEN}" not in output
    near = [line for line in output.splitlines()
            if line.startswith(f"{SIXTEEN} cell_rise at ") and line.endswith(ending)]
    assert len(near) == 9
    assert f"{family}_worst_ratio = 0.0000\n" in output


def test_an_enable_pad_without_a_three_state_string_fails(tmp_path, monkeypatch, capsys, corner):
    arguments, rendered, _ = fake_check(tmp_path, monkeypatch, corner,
                                        enable_case("cells").replace("three_state : \"c2p_en'\";", ""), "enable")
    assert offgrid.main(arguments) == 1
    assert rendered == []
    # the pad capacitance reader refuses a three-state pad without the string first
    assert "pin pad is a three_state_pad, which has a three_state" in capsys.readouterr().err
