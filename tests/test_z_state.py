import hashlib
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from trips import options
from trips.cells import subckt_ports_cached
from trips.checks import z_state
from trips.checks.z_state import (
    PadCurve, ZStateError, distances, greatest, main, measure, point_name, predicted_time, run_one,
    three_state_cells, worst, z_state_deck,
)
from trips.corners import get_corner

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
SWING = 3.3
SETTLED = ("settled_high_distance", "settled_low_distance")


# gmin is added per instance, so this check simulates the netlist with its fingers, as the sign-off hands it
@pytest.fixture(scope="module")
def netlist(fingers_netlist):
    return fingers_netlist


def case(name):
    return (CASES / f"z_state_{name}.lib").read_text()


def levels(rise_level, fall_level, settled_high=SWING, settled_low=0.0, **changed):
    values = {"start_low": settled_low, "rise_level": rise_level, "high_early": settled_high,
              "settled_high": settled_high, "fall_level": fall_level, "low_early": settled_low,
              "settled_low": settled_low}
    values.update(changed)
    return values


# distances

def test_distances_just_inside_the_bound():
    found = distances(levels(0.9001 * SWING, 0.0999 * SWING), SWING, "test")
    assert found["rise_distance"] == pytest.approx(0.0999)
    assert found["fall_distance"] == pytest.approx(0.0999)


def test_distances_just_past_the_bound():
    found = distances(levels(0.8999 * SWING, 0.1001 * SWING), SWING, "test")
    assert found["rise_distance"] == pytest.approx(0.1001)
    assert found["fall_distance"] == pytest.approx(0.1001)


def test_distances_are_taken_from_the_settled_levels():
    found = distances(levels(0.85 * SWING, 0.15 * SWING, settled_high=0.95 * SWING, settled_low=0.05 * SWING),
                      SWING, "test")
    assert found["rise_distance"] == pytest.approx(0.1)
    assert found["fall_distance"] == pytest.approx(0.1)
    assert found["settled_high_distance"] == pytest.approx(0.05)
    assert found["settled_low_distance"] == pytest.approx(0.05)


def test_settled_levels_just_inside_and_just_past_the_bound():
    inside = distances(levels(0.85 * SWING, 0.1 * SWING, settled_high=0.9001 * SWING, settled_low=0.0999 * SWING),
                       SWING, "test")
    past = distances(levels(0.85 * SWING, 0.1 * SWING, settled_high=0.8999 * SWING, settled_low=0.1001 * SWING),
                     SWING, "test")
    assert worst(inside, SETTLED) < 0.1 < worst(past, SETTLED)


def test_a_driver_left_on_is_far_from_the_rail_it_is_pulled_to():
    # the pad stays at iovss: no pull moves it, and its high level is a whole swing from iovdd
    found = distances(levels(0.0, 0.0, settled_high=0.001), SWING, "test")
    assert found["rise_distance"] < 0.1
    assert found["settled_high_distance"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("early, settled", [("high_early", "settled_high"), ("low_early", "settled_low")])
def test_a_hold_just_inside_and_just_past_the_settle_limit(early, settled):
    values = levels(0.95 * SWING, 0.05 * SWING)
    distances({**values, early: values[settled] - 0.00099 * SWING}, SWING, "test")
    with pytest.raises(ZStateError, match="not settled"):
        distances({**values, early: values[settled] - 0.00101 * SWING}, SWING, "test")
    with pytest.raises(ZStateError, match="not settled"):
        distances({**values, early: values[settled] + 0.00101 * SWING}, SWING, "test")


def test_a_start_just_inside_and_just_past_the_settle_limit():
    distances(levels(0.95 * SWING, 0.05 * SWING, start_low=0.00099 * SWING), SWING, "test")
    with pytest.raises(ZStateError, match="starts"):
        distances(levels(0.95 * SWING, 0.05 * SWING, start_low=0.00101 * SWING), SWING, "test")


def test_the_worst_is_the_greatest_in_either_order():
    assert worst({"a_rise_distance": 0.09, "b_fall_distance": 0.11}) == 0.11
    assert worst({"b_fall_distance": 0.11, "a_rise_distance": 0.09}) == 0.11
    assert worst({"a_settled_high_distance": 0.02, "a_settled_low_distance": 0.01}, SETTLED) == 0.02
    assert worst({"a_settled_low_distance": 0.01, "a_settled_high_distance": 0.02}, SETTLED) == 0.02


def test_each_worst_reads_only_its_own_figures():
    figures = {"a_rise_distance": 0.05, "a_fall_distance": 0.04, "a_settled_high_distance": 0.5,
               "a_settled_low_distance": 0.001}
    assert worst(figures) == 0.05
    assert worst(figures, SETTLED) == 0.5


def test_the_worst_of_nothing_or_of_a_nan_fails():
    with pytest.raises(ZStateError, match="was measured"):
        worst({})
    with pytest.raises(ZStateError, match="was measured"):
        worst({"a_rise_distance": 0.05}, SETTLED)
    with pytest.raises(ZStateError, match="finite"):
        worst({"a_rise_distance": 0.09, "b_fall_distance": math.nan})


# greatest AC capacitance

def curve(*values):
    return np.linspace(0.0, SWING, len(values)), np.array(values) * 1e-15


def test_the_greatest_capacitance_over_both_levels_in_either_order():
    for first, second in ((0, 1), (1, 0)):
        curves = {first: curve(200, 220, 230), second: curve(210, 240, 235)}
        pad = greatest("cell", curves)
        assert pad.capacitance == pytest.approx(240e-15)
        assert pad.level == second
        assert pad.bias == pytest.approx(SWING / 2)


def test_the_greatest_capacitance_is_not_the_mean():
    biases, capacitances = curve(226, 230, 236, 243)
    pad = greatest("cell", {0: (biases, capacitances)})
    assert pad.capacitance == pytest.approx(243e-15)
    assert pad.capacitance > float(np.trapezoid(capacitances, biases)) / SWING


@pytest.mark.parametrize("curves, message", [
    ({}, "no AC sweep"),
    ({0: curve()}, "no usable curve"),
    ({0: (np.array([0.0, 1.0]), np.array([1e-13]))}, "no usable curve"),
    ({0: curve(200, math.nan)}, "not positive"),
    ({0: curve(200, 210), 1: curve(200, -5)}, "not positive"),
])
def test_a_missing_or_garbled_ac_sweep_fails(curves, message):
    with pytest.raises(ZStateError, match=message):
        greatest("cell", curves)


# timing and deck

def test_the_predicted_time_leaves_a_tenth_of_an_rc_step():
    resistance, capacitance = 1e6, 0.2e-12
    remaining = math.exp(-predicted_time(resistance, capacitance) / (resistance * capacitance))
    assert remaining == pytest.approx(0.1)


def test_each_hold_lasts_twenty_time_constants():
    times = z_state.timing(0.3e-12)
    tau = z_state.PULL_OHMS * 0.3e-12
    assert times["fall_start"] - times["rise_end"] == pytest.approx(z_state.HOLD_TAUS * tau)
    assert times["low_settled"] - times["fall_end"] == pytest.approx(z_state.HOLD_TAUS * tau)
    assert times["max_step"] == pytest.approx(tau / z_state.STEPS_PER_TAU)
    order = ["rise_start", "rise_check", "high_early", "fall_start", "fall_check", "low_early", "low_settled",
             "stop"]
    assert [times[name] for name in order] == sorted(times[name] for name in order)


def test_figure_names_are_plain():
    assert point_name("sg13g2_IOPadTriOut4mA", 1) == "sg13g2_IOPadTriOut4mA_c2p1"
    assert point_name("pad-cell.x", 0) == "pad_cell_x_c2p0"


def test_levels_are_read_after_the_middle_of_each_edge(corner, netlist):
    cell = "sg13g2_IOPadTriOut4mA"
    deck = z_state_deck(cell, 1, 0.2e-12, corner, netlist, subckt_ports_cached(cell))
    lines = deck.splitlines()
    assert lines[0].startswith("* trips sg13g2_IOPadTriOut4mA")
    middle = z_state.EDGE_START + z_state.EDGE / 2
    rise_check = middle + 0.2e-6 * math.log(10)
    assert f"meas tran rise_level find v(pad) at={rise_check:.9g}" in lines
    assert "vc2p_en c2p_en 0 0" in lines
    inverted = z_state_deck(cell, 1, 0.2e-12, corner, netlist, subckt_ports_cached(cell), disabled=1)
    assert f"vc2p_en c2p_en 0 {corner.vdd}" in inverted.splitlines()
    assert f"vc2p c2p 0 {corner.vdd}" in lines
    assert lines.index("set num_threads=1") == lines.index(".control") + 1
    # reltol of the disable arcs, and the pull's own step
    assert options.chosen("disable").option_line in lines
    step = 0.2e-6 / z_state.STEPS_PER_TAU
    assert f"tran {step:.9g} " in deck and deck.count(".option ") == 1


# library

def test_three_state_cells_in_library_order():
    assert three_state_cells(case("two_cells")) == {"sg13g2_IOPadTriOut4mA": 0, "sg13g2_IOPadInOut30mA": 0}


def test_the_disabling_level_follows_the_three_state_string():
    assert three_state_cells(case("enable_inverted")) == {"sg13g2_IOPadTriOut4mA": 1}


@pytest.mark.parametrize("name, message", [
    ("no_three_state", "no cell with a three-state pad"),
    ("not_three_state", "not three-state"),
    ("unknown_cell", "no enable arc"),
    ("garbled_three_state", "does not depend on c2p_en"),
    ("cell_twice", "given twice"),
])
def test_a_library_that_disagrees_with_the_cell_table_fails(name, message):
    with pytest.raises(ZStateError, match=message):
        three_state_cells(case(name))


def test_a_library_that_does_not_parse_fails():
    with pytest.raises(ZStateError, match="does not parse"):
        three_state_cells(case("triout4ma")[:-20])


# command

def signoff_files(tmp_path, library_name, netlist=None):
    if netlist is None:
        netlist = tmp_path / "sg13g2_io.sp"
        netlist.write_text("* errata netlist\n")
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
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
    library, cells = signoff_files(tmp_path, "triout4ma")
    (tmp_path / "sg13g2_io.sp").write_text("* another netlist\n")
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    assert "another netlist" in capsys.readouterr().err


def test_the_z_check_simulates_the_netlist_with_its_fingers(tmp_path, monkeypatch, capsys):
    # gmin is added per instance, so off-state currents differ on the merged netlist
    library, cells = signoff_files(tmp_path, "triout4ma")
    simulated = []

    def record(pad_cells, corner, netlist, folder):
        simulated.append(Path(netlist))
        pad = PadCurve(next(iter(pad_cells)), 0.12e-12, 3.3, 0)
        return {pad.cell: pad}, {"sg13g2_IOPadTriOut4mA_c2p0_rise_distance": 0.05,
                                 "sg13g2_IOPadTriOut4mA_c2p0_settled_high_distance": 0.001}

    monkeypatch.setattr(z_state, "measure", record)
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 0
    assert simulated == [cells]
    assert "merged" not in cells.read_text()
    output = capsys.readouterr().out
    assert "worst_distance = 0.050000" in output
    assert "worst_settled = 0.001000" in output


# ngspice

def test_a_triout4ma_pad_floats_within_both_bounds(corner, netlist, tmp_path):
    pads, figures = measure({"sg13g2_IOPadTriOut4mA": 0}, corner, netlist, tmp_path)
    pad = pads["sg13g2_IOPadTriOut4mA"]
    assert 0.1e-12 < pad.capacitance < 0.15e-12
    assert len(figures) == 8
    assert worst(figures) < 0.1
    assert worst(figures, SETTLED) < 0.1


def test_the_charge_over_swing_expectation_misses_on_the_rising_pull(corner, netlist, tmp_path):
    # the pad's incremental capacitance near iovdd exceeds the charge over the swing, so an RC time
    # from the library value is too short for the rising pull; kept to show why the check takes the
    # greatest AC value
    cell = "sg13g2_IOPadInOut30mA"
    pin = parse_liberty(case("inout30ma")).get_groups("cell")[0].get_groups("pin")[0]
    library_rise = float(pin["rise_capacitance"]) * 1e-12
    found = run_one(cell, 0, library_rise, corner, netlist, tmp_path, subckt_ports_cached(cell))
    assert found[f"{point_name(cell, 0)}_rise_distance"] > 0.1
    assert found[f"{point_name(cell, 0)}_fall_distance"] < 0.1


def test_the_settled_level_at_burn_in(netlist, tmp_path):
    burn_in = get_corner("burn-in")
    cell = "sg13g2_IOPadTriOut30mA"
    pads, figures = measure({cell: 0}, burn_in, netlist, tmp_path)
    settled_low = figures[f"{point_name(cell, 0)}_settled_low_distance"]
    # the off-state current at 125 C leaves the pad millivolts above iovss, past the 1e-3 of the
    # swing a start from the rail was once required to meet
    assert 1e-4 < settled_low < 0.1
    assert worst(figures) < 0.1


def test_a_copy_with_the_driver_left_on_fails(netlist, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "trips", copy / "trips", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "corners.toml", copy)
    subprocess.run(["git", "apply", str(FAULTS / "z_state_driver_on.patch")], cwd=copy, check=True)
    library, cells = signoff_files(tmp_path, "triout4ma", netlist)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run(
        [sys.executable, "-c", "import sys, trips.checks.z_state as z; print(z.__file__); sys.exit(z.main())",
         "--corner", "nominal", "--lib", str(library), "--netlist", str(cells), "--out", str(tmp_path / "runs")],
        cwd=copy, env=environment, capture_output=True, text=True, timeout=1200)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0] == str(copy / "trips" / "checks" / "z_state.py")
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line and "R C" not in line)
    assert float(figures["worst_settled"]) > 0.8
    assert float(figures["worst_distance"]) < 0.1


def test_a_run_that_fails_fails_the_check(corner, tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    cell = "sg13g2_IOPadTriOut4mA"
    with pytest.raises(ZStateError, match="failed"):
        run_one(cell, 0, 0.12e-12, corner, empty, tmp_path / "run", subckt_ports_cached(cell))


def test_a_failed_ac_sweep_fails_the_check(corner, tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    with pytest.raises(ZStateError):
        measure({"sg13g2_IOPadTriOut4mA": 0}, corner, empty, tmp_path / "runs")


def test_an_inverted_three_state_string_fails(corner, netlist, tmp_path):
    # the check disables the driver at the level the library names, so a wrong sense leaves it on
    try:
        _, figures = measure(three_state_cells(case("enable_inverted")), corner, netlist, tmp_path)
    except ZStateError:
        return
    assert worst(figures, SETTLED) > 0.8


def test_an_unknown_corner_fails_on_one_line(tmp_path, capsys):
    library, cells = signoff_files(tmp_path, "triout4ma")
    assert main(["--corner", "nokit", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.splitlines()) == 1 and "nokit" in output.err
