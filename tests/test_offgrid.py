import numpy as np
import pytest

from trips.characterise import PointFailure
from trips.checks import offgrid
from trips.checks.kit_tables import KitCompareError
from trips.checks.offgrid import Error, OffGridError, draw_points, errors, library_arcs, worst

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
