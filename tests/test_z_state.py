import hashlib
import math
from pathlib import Path

import pytest

from trips import options
from trips.cells import subckt_ports_cached
from trips.checks import z_state
from trips.checks.z_state import (
    PadCapacitance, ZStateError, distances, main, pad_capacitances, point_name, predicted_time,
    run_one, worst, z_state_deck,
)


# gmin is added per instance, so this check simulates the netlist with its fingers, as the sign-off hands it
@pytest.fixture(scope="module")
def netlist(fingers_netlist):
    return fingers_netlist


CASES = Path(__file__).parent / "cases"
SWING = 3.3


def case(name):
    return (CASES / f"z_state_{name}.lib").read_text()


def levels(rise_level, fall_level, start_low=0.0, settled_high=SWING):
    return {"start_low": start_low, "rise_level": rise_level, "settled_high": settled_high,
            "fall_level": fall_level}


# figures

def test_distances_just_inside_the_bound():
    found = distances(levels(0.9001 * SWING, 0.0999 * SWING), SWING, "test")
    assert found["rise"] == pytest.approx(0.0999)
    assert found["fall"] == pytest.approx(0.0999)
    assert max(found.values()) < 0.1


def test_distances_just_past_the_bound():
    found = distances(levels(0.8999 * SWING, 0.1001 * SWING), SWING, "test")
    assert found["rise"] == pytest.approx(0.1001)
    assert found["fall"] == pytest.approx(0.1001)
    assert min(found.values()) > 0.1


def test_a_pad_held_at_its_rail_is_far_from_the_other():
    # a driver still on: the rising pull leaves the pad where it was
    with pytest.raises(ZStateError, match="below iovdd"):
        distances(levels(0.001, 0.0, settled_high=0.002), SWING, "test")


def test_a_start_just_inside_and_just_past_the_settle_limit():
    distances(levels(0.95 * SWING, 0.05 * SWING, start_low=0.00099 * SWING), SWING, "test")
    with pytest.raises(ZStateError, match="above iovss"):
        distances(levels(0.95 * SWING, 0.05 * SWING, start_low=0.00101 * SWING), SWING, "test")


def test_a_rising_pull_just_inside_and_just_past_the_settle_limit():
    distances(levels(0.95 * SWING, 0.05 * SWING, settled_high=0.99901 * SWING), SWING, "test")
    with pytest.raises(ZStateError, match="below iovdd"):
        distances(levels(0.95 * SWING, 0.05 * SWING, settled_high=0.99899 * SWING), SWING, "test")


def test_the_worst_is_the_greatest_in_either_order():
    assert worst({"a_rise_distance": 0.09, "b_fall_distance": 0.11}) == 0.11
    assert worst({"b_fall_distance": 0.11, "a_rise_distance": 0.09}) == 0.11


def test_the_worst_of_nothing_or_of_a_nan_fails():
    with pytest.raises(ZStateError, match="no distance"):
        worst({})
    with pytest.raises(ZStateError, match="finite"):
        worst({"a_rise_distance": 0.09, "b_fall_distance": math.nan})


def test_the_predicted_time_leaves_a_tenth_of_an_rc_step():
    resistance, capacitance = 1e6, 0.2e-12
    remaining = math.exp(-predicted_time(resistance, capacitance) / (resistance * capacitance))
    assert remaining == pytest.approx(0.1)


def test_the_hold_follows_the_greater_and_the_step_the_lesser_capacitance():
    for rise, fall in ((0.3e-12, 0.1e-12), (0.1e-12, 0.3e-12)):
        times = z_state.timing(PadCapacitance("cell", rise, fall))
        hold = times["fall_start"] - times["rise_end"]
        assert hold == pytest.approx(z_state.HOLD_TAUS * z_state.PULL_OHMS * 0.3e-12)
        assert times["max_step"] == pytest.approx(z_state.PULL_OHMS * 0.1e-12 / z_state.STEPS_PER_TAU)
        assert times["rise_check"] < times["fall_start"] < times["fall_check"] < times["stop"]


def test_figure_names_are_plain():
    assert point_name("sg13g2_IOPadTriOut4mA", 1) == "sg13g2_IOPadTriOut4mA_c2p1"
    assert point_name("pad-cell.x", 0) == "pad_cell_x_c2p0"


# library

def test_capacitances_are_read_in_farads():
    pads = pad_capacitances(case("femtofarads"))
    assert [pad.cell for pad in pads] == ["sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut30mA"]
    assert pads[0].rise == pytest.approx(150e-15)
    assert pads[0].fall == pytest.approx(140e-15)
    assert pads[1].fall == pytest.approx(260e-15)


def test_a_library_without_a_three_state_pad_fails():
    with pytest.raises(ZStateError, match="no cell with a three-state pad"):
        pad_capacitances(case("no_three_state"))


def test_a_missing_rise_capacitance_fails():
    with pytest.raises(ZStateError, match="no rise_capacitance"):
        pad_capacitances(case("no_rise_capacitance"))


def test_a_capacitance_that_is_not_a_number_fails():
    with pytest.raises(ZStateError, match="not a number"):
        pad_capacitances(case("text_capacitance"))


def test_a_garbled_unit_fails():
    with pytest.raises(ZStateError, match="not a unit of capacitance"):
        pad_capacitances(case("garbled_unit"))


def test_a_unit_of_time_fails():
    with pytest.raises(ZStateError, match="not a unit of capacitance"):
        pad_capacitances(case("time_unit"))


def test_a_missing_unit_fails():
    with pytest.raises(ZStateError, match="no capacitive_load_unit"):
        pad_capacitances(case("no_unit"))


def test_cells_whose_figures_would_share_a_name_fail():
    with pytest.raises(ZStateError, match="same name"):
        pad_capacitances(case("same_names"))


def test_a_library_that_does_not_parse_fails():
    with pytest.raises(ZStateError, match="does not parse"):
        pad_capacitances(case("measured")[:-20])


def test_levels_are_read_after_the_middle_of_each_edge(corner, netlist):
    pad = PadCapacitance("sg13g2_IOPadTriOut4mA", 0.2e-12, 0.1e-12)
    deck = z_state_deck(pad, 1, corner, netlist, subckt_ports_cached(pad.cell))
    lines = deck.splitlines()
    assert lines[0].startswith("* trips sg13g2_IOPadTriOut4mA")
    middle = z_state.EDGE_START + z_state.EDGE / 2
    rise_check = middle + 0.2e-6 * math.log(10)
    assert f"meas tran rise_level find v(pad) at={rise_check:.9g}" in lines
    assert "vc2p_en c2p_en 0 0.0" in lines
    assert f"vc2p c2p 0 {corner.vdd}" in lines
    assert lines.index("set num_threads=1") == lines.index(".control") + 1
    # reltol of the disable arcs, and the pull's own step
    assert options.chosen("disable").option_line in lines
    step = 0.1e-6 / z_state.STEPS_PER_TAU
    assert f"tran {step:.9g} " in deck and deck.count(".option ") == 1


# command

def signoff_files(tmp_path, library_name):
    netlist = tmp_path / "sg13g2_io.sp"
    netlist.write_text("* errata netlist\n")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    library = tmp_path / "trips_nominal.lib"
    library.write_text(f"/* SHA-256 {digest} */\n" + case(library_name))
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    return library, cells


def test_the_command_fails_without_a_three_state_pad(tmp_path, capsys):
    library, cells = signoff_files(tmp_path, "no_three_state")
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "three-state" in output.err


def test_the_command_fails_on_a_missing_library(tmp_path, capsys):
    _, cells = signoff_files(tmp_path, "no_three_state")
    assert main(["--corner", "nominal", "--lib", str(tmp_path / "none.lib"), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    assert capsys.readouterr().out == ""


def test_the_command_fails_on_a_library_of_another_netlist(tmp_path, capsys):
    library, cells = signoff_files(tmp_path, "femtofarads")
    (tmp_path / "sg13g2_io.sp").write_text("* another netlist\n")
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    assert "another netlist" in capsys.readouterr().err


def test_the_z_check_simulates_the_netlist_with_its_fingers(tmp_path, monkeypatch, capsys):
    # gmin is added per instance, so off-state currents differ on the merged netlist
    library, cells = signoff_files(tmp_path, "measured")
    simulated = []

    def record(pads, corner, netlist, folder):
        simulated.append(Path(netlist))
        return {"sg13g2_IOPadTriOut4mA_c2p0_rise_distance": 0.05}

    monkeypatch.setattr(z_state, "measure", record)
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 0
    assert simulated == [cells]
    assert "merged" not in cells.read_text()


# ngspice

def test_the_measured_capacitance_meets_the_bound(corner, netlist, tmp_path):
    pad, = pad_capacitances(case("measured"))
    found = run_one(pad, 0, corner, netlist, tmp_path, subckt_ports_cached(pad.cell))
    assert set(found) == {"sg13g2_IOPadTriOut4mA_c2p0_rise_distance", "sg13g2_IOPadTriOut4mA_c2p0_fall_distance"}
    assert worst(found) < 0.1


def test_a_halved_capacitance_misses_the_bound(corner, netlist, tmp_path):
    pad, = pad_capacitances(case("halved"))
    found = run_one(pad, 0, corner, netlist, tmp_path, subckt_ports_cached(pad.cell))
    assert worst(found) > 0.1


def test_a_driver_left_on_fails(corner, netlist, tmp_path):
    pad, = pad_capacitances(case("measured"))
    with pytest.raises(ZStateError, match="below iovdd"):
        run_one(pad, 0, corner, netlist, tmp_path, subckt_ports_cached(pad.cell), c2p_en=corner.vdd)


def test_a_run_that_fails_fails_the_check(corner, tmp_path):
    pad, = pad_capacitances(case("measured"))
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    with pytest.raises(ZStateError, match="failed"):
        run_one(pad, 0, corner, empty, tmp_path / "run", subckt_ports_cached(pad.cell))
