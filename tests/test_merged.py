import pytest

from trips import kit
from trips.cells import make_arc
from trips.checks import merged
from trips.checks.merged import BOUND, Difference, MergedCompareError, compare_arc, worst

# the cell of each family with the most fingers merged
FAMILY_CELLS = {
    "drive": "sg13g2_IOPadOut16mA",
    "enable": "sg13g2_IOPadTriOut30mA",
    "disable": "sg13g2_IOPadTriOut30mA",
    "receive": "sg13g2_IOPadInOut30mA",
}


def difference(seconds, cell="sg13g2_IOPadIn", quantity="cell_rise"):
    return Difference("nominal", cell, "receive", quantity, 0.12e-9, 24e-15, 100e-12, 100e-12 + seconds)


@pytest.fixture(scope="module")
def netlists(fingers_netlist, merged_netlist):
    return {"fingers": fingers_netlist, "merged": merged_netlist}


@pytest.mark.parametrize("family", sorted(FAMILY_CELLS))
def test_merged_netlist_matches_the_fingers_at_a_fixed_step(family, corner, netlists, tmp_path):
    kit_library = kit.read_kit_library(kit.kit_library_path(corner).path)
    three_state = kit_library.cells[FAMILY_CELLS[family]].pins["pad"].three_state
    arc = make_arc(FAMILY_CELLS[family], family, three_state)
    found = compare_arc(arc, corner, netlists, kit.arc_grid(kit_library, arc), tmp_path, None)
    assert len(found) == 4
    assert worst(found).seconds <= BOUND
    assert all(item.fingers > 0 for item in found)


def test_the_comparison_point_runs_at_the_fixed_fine_step(corner):
    arc = make_arc("sg13g2_IOPadIn", "receive")
    point = merged.comparison_point(arc, ([0.12e-9, 3.5e-9], [24e-15, 0.24e-12]))
    assert (point.slew, point.load) == (0.12e-9, 24e-15)
    assert point.options == merged.OPTIONS
    assert (merged.OPTIONS.reltol, merged.OPTIONS.share, point.max_step) == (1e-3, 0.0, 2e-12)
    assert merged.OPTIONS.options == "method=gear trtol=0.15 reltol=0.001"


def test_worst_is_found_in_either_order():
    small, large = difference(0.01e-12), difference(-0.03e-12, quantity="cell_fall")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(MergedCompareError, match="no difference"):
        worst([])


@pytest.mark.parametrize("seconds, status", [(BOUND * 0.99, 0), (BOUND * 1.01, 1), (-BOUND * 1.01, 1)])
def test_bound_just_inside_and_just_past(seconds, status, monkeypatch, capsys):
    monkeypatch.setattr(merged, "compare", lambda *args: [difference(0.0), difference(seconds)])
    assert merged.main(["--corners", "nominal"]) == status
    assert "merged_worst_ps" in capsys.readouterr().out


def test_a_run_that_fails_gives_no_difference(corner, netlists, tmp_path, monkeypatch):
    monkeypatch.setattr(merged, "simulate", lambda *args: (None, "timestep too small"))
    arc = make_arc("sg13g2_IOPadIn", "receive")
    with pytest.raises(MergedCompareError, match="timestep too small"):
        compare_arc(arc, corner, netlists, ([0.12e-9], [24e-15]), tmp_path, None)


def test_a_point_that_never_settles_fails_after_its_retries(corner, netlists, tmp_path, monkeypatch):
    holds = []

    def unsettled(arc, corner, netlist, point, folder, cache):
        holds.append(point.hold)
        return None, "p2c did not settle before the next edge"

    monkeypatch.setattr(merged, "simulate", unsettled)
    arc = make_arc("sg13g2_IOPadIn", "receive")
    with pytest.raises(MergedCompareError, match="longer holds"):
        compare_arc(arc, corner, netlists, ([0.12e-9], [24e-15]), tmp_path, None)
    assert holds[-1] == pytest.approx(holds[0] * merged.HOLD_GROWTH ** merged.PILOT_RETRIES)


def test_an_unknown_corner_fails(capsys):
    assert merged.main(["--corners", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
