import hashlib
import re
from pathlib import Path

import numpy as np
import pytest

from trips import options
from trips.checks.disable_deck import (
    EDGE_START, EDGES, SETTLE, DisableDeckError, Point, check, disable_deck, disable_tables, errors,
    falling_crossing, grid_point, header_lines, included_ports, main, measure, point_step, read_waveform, widest)
from trips.checks.kit_tables import KitCompareError
from trips.options import OptionSet


CASES = Path(__file__).parent / "cases"
ZERO_Z, ONE_Z = EDGES


def case(name):
    return (CASES / f"disable_deck_{name}.lib").read_text()


def points(name):
    tables, seconds, farads = disable_tables(case(name))
    return [grid_point(cell, found, seconds, farads) for cell, found in tables.items()]


def point(rise=1e-9, fall=1.5e-9, rise_transition=0.4e-9, fall_transition=0.8e-9, cell="sg13g2_IOPadTriOut30mA"):
    return Point(cell, 0.17e-9, 1e-12, {"cell_rise": rise, "cell_fall": fall,
                                        "rise_transition": rise_transition, "fall_transition": fall_transition})


# library

def test_the_grid_point_is_read_in_seconds_and_farads():
    first = points("wide_first")[0]
    assert first.cell == "sg13g2_IOPadTriOut30mA"
    assert first.transition == pytest.approx(0.17e-9)
    assert first.load == pytest.approx(1e-12)
    assert first.values["cell_rise"] == pytest.approx(0.8e-9)
    assert first.values["fall_transition"] == pytest.approx(0.9e-9)


def test_the_cell_whose_edges_differ_most_relative_to_their_mean_is_chosen_in_either_order():
    # the other cell differs more in nanoseconds, so an absolute difference would choose it
    assert widest(points("wide_first")).cell == "sg13g2_IOPadTriOut30mA"
    assert widest(points("wide_last")).cell == "sg13g2_IOPadTriOut30mA"


def test_the_choice_does_not_depend_on_which_edge_is_slower():
    slow_rise = point(rise=2.0e-9, fall=1.0e-9, cell="sg13g2_IOPadTriOut4mA")
    slow_fall = point(rise=1.0e-9, fall=1.6e-9, cell="sg13g2_IOPadTriOut30mA")
    assert widest([slow_rise, slow_fall]).cell == "sg13g2_IOPadTriOut4mA"
    assert widest([slow_fall, slow_rise]).cell == "sg13g2_IOPadTriOut4mA"
    slow_rise = point(rise=1.5e-9, fall=1.0e-9, cell="sg13g2_IOPadTriOut4mA")
    slow_fall = point(rise=1.0e-9, fall=2.0e-9, cell="sg13g2_IOPadTriOut30mA")
    assert widest([slow_rise, slow_fall]).cell == "sg13g2_IOPadTriOut30mA"
    assert widest([slow_fall, slow_rise]).cell == "sg13g2_IOPadTriOut30mA"


def test_a_library_without_a_disable_arc_fails():
    with pytest.raises(DisableDeckError, match="no three_state_disable"):
        disable_tables(case("no_arc"))


def test_a_garbled_table_fails():
    with pytest.raises(KitCompareError, match="cell_fall does not read as a table"):
        disable_tables(case("garbled_table"))


def test_a_disable_arc_from_another_pin_fails():
    with pytest.raises(DisableDeckError, match="from c2p, not from c2p_en"):
        disable_tables(case("wide_first").replace('related_pin : "c2p_en"', 'related_pin : "c2p"', 1))


def test_a_library_without_a_time_unit_fails():
    with pytest.raises(DisableDeckError, match="0 time_unit"):
        disable_tables(case("wide_first").replace('time_unit : "1ns";', ""))


def test_a_table_too_small_for_the_point_fails():
    tables, seconds, farads = disable_tables(case("wide_first"))
    found = tables["sg13g2_IOPadTriOut30mA"]
    cut = {key: (index_1[:2], index_2, values[:2]) for key, (index_1, index_2, values) in found.items()}
    with pytest.raises(DisableDeckError, match="too few"):
        grid_point("sg13g2_IOPadTriOut30mA", cut, seconds, farads)


def test_tables_on_other_indices_fail():
    tables, seconds, farads = disable_tables(case("wide_first"))
    found = dict(tables["sg13g2_IOPadTriOut30mA"])
    index_1, index_2, values = found["fall_transition"]
    found["fall_transition"] = ([0.02, 0.1, 0.2], index_2, values)
    with pytest.raises(DisableDeckError, match="fall_transition has other indices"):
        grid_point("sg13g2_IOPadTriOut30mA", found, seconds, farads)


# error arithmetic

SIMULATED = {"zero_z": (1.0e-9, 0.5e-9), "one_z": (2.0e-9, 1.0e-9)}


def library_point(factors):
    """A point whose values are the simulated ones times factors, keyed by figure name."""
    return point(rise=1.0e-9 * factors.get("zero_z_delay_pct", 1),
                 rise_transition=0.5e-9 * factors.get("zero_z_transition_pct", 1),
                 fall=2.0e-9 * factors.get("one_z_delay_pct", 1),
                 fall_transition=1.0e-9 * factors.get("one_z_transition_pct", 1))


def test_errors_are_in_percent_of_the_simulated_value():
    figures = errors(library_point({"zero_z_delay_pct": 1.05, "one_z_transition_pct": 0.8}), SIMULATED)
    assert figures["zero_z_delay_pct"] == pytest.approx(5.0)
    assert figures["zero_z_transition_pct"] == pytest.approx(0.0)
    assert figures["one_z_delay_pct"] == pytest.approx(0.0)
    assert figures["one_z_transition_pct"] == pytest.approx(20.0)
    assert figures["worst_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["zero_z_delay_pct", "zero_z_transition_pct", "one_z_delay_pct",
                                  "one_z_transition_pct"])
def test_each_figure_just_past_and_just_inside_ten_percent(name):
    assert errors(library_point({name: 1.1001}), SIMULATED)["worst_pct"] > 10
    assert errors(library_point({name: 0.8999}), SIMULATED)["worst_pct"] > 10
    assert errors(library_point({name: 1.0999}), SIMULATED)["worst_pct"] < 10
    assert errors(library_point({name: 0.9001}), SIMULATED)["worst_pct"] < 10


def test_the_worst_figure_is_chosen_in_either_order():
    one = errors(library_point({"zero_z_delay_pct": 1.12, "one_z_transition_pct": 1.03}), SIMULATED)
    other = errors(library_point({"zero_z_delay_pct": 1.03, "one_z_transition_pct": 1.12}), SIMULATED)
    assert one["worst_pct"] == pytest.approx(12.0)
    assert other["worst_pct"] == pytest.approx(12.0)
    assert one["zero_z_delay_pct"] == pytest.approx(12.0)
    assert other["one_z_transition_pct"] == pytest.approx(12.0)


def test_a_simulated_value_of_zero_fails():
    with pytest.raises(DisableDeckError, match="0Z delay"):
        errors(point(), {"zero_z": (0.0, 0.5e-9), "one_z": (2.0e-9, 1.0e-9)})


# deck text

PORTS = ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")


def test_the_deck_takes_the_option_line_and_step_of_the_chosen_disable_set(corner, tmp_path):
    chosen = options.chosen("disable")
    text = disable_deck(point(), PORTS, ONE_Z, corner, [], tmp_path / "cells.spice")
    assert f"\n{chosen.option_line}\n" in text and "set num_threads=1" in text
    step, _, _, largest = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", text).groups()
    # the c2p_en transition of 0.17 ns against the faster pad transition of 0.4 ns
    assert float(step) == float(largest) == pytest.approx(chosen.max_step(0.17e-9, 0.4e-9))


def test_the_step_is_the_set_share_of_the_smaller_of_the_enable_and_pad_transitions():
    wide = OptionSet("wide", 1e-4, 0.5, 1e-15)
    assert point_step(point(), wide) == pytest.approx(0.5 * 0.17e-9)
    assert point_step(point(rise_transition=0.1e-9), wide) == pytest.approx(0.5 * 0.1e-9)
    assert point_step(point(fall_transition=0.05e-9), wide) == pytest.approx(0.5 * 0.05e-9)


@pytest.mark.parametrize("share", [0.05, 0.1, 0.37])
def test_the_stop_lies_a_quarter_step_past_a_whole_number_of_steps_and_keeps_the_window(corner, tmp_path, share):
    wide = OptionSet("wide", 1e-4, share, 1e-15)
    text = disable_deck(point(), PORTS, ZERO_Z, corner, [], tmp_path / "cells.spice", wide)
    step, stop, _, _ = (float(value) for value in re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", text).groups())
    ramp_end = float(re.search(r"pwl\(0 \S+ \S+ \S+ (\S+) 0\)", text).group(1))
    steps = (stop - ramp_end) / step
    assert steps - np.floor(steps) == pytest.approx(0.25, abs=1e-3)
    assert stop - ramp_end >= SETTLE


# waveform measurement

def waveform(edge, end=1e-3, stop=6e-9, start=0.02):
    """c2p_en falls from 1.2 V over 0.2 ns after EDGE_START; the current falls linearly from 1 to end."""
    time = np.linspace(0, stop, 6001)
    enable = np.interp(time, [EDGE_START, EDGE_START + 0.2e-9], [1.2, 0.0])
    relative = np.interp(time, [EDGE_START + 0.5e-9, EDGE_START + 1.5e-9, EDGE_START + 2e-9], [1.0, 0.0, end])
    return time, enable, edge.sign * start * relative


def test_delay_and_transition_of_a_linear_fall():
    for edge in EDGES:
        delay, transition = measure(*waveform(edge), edge, 1.2)
        # the current reaches 10 % at 1.4 ns after EDGE_START and 90 % at 0.6 ns
        assert delay == pytest.approx(1.4e-9 - 0.1e-9, rel=1e-6)
        assert transition == pytest.approx(0.8e-9, rel=1e-6)


def test_a_current_that_ends_just_above_one_percent_fails():
    measure(*waveform(ONE_Z, end=0.0099), ONE_Z, 1.2)
    with pytest.raises(DisableDeckError, match="not below 1 %"):
        measure(*waveform(ONE_Z, end=0.0101), ONE_Z, 1.2)


def test_a_current_of_the_wrong_sign_fails():
    with pytest.raises(DisableDeckError, match="wrong sign"):
        measure(*waveform(ONE_Z), ZERO_Z, 1.2)
    with pytest.raises(DisableDeckError, match="wrong sign"):
        measure(*waveform(ZERO_Z), ONE_Z, 1.2)


def test_an_enable_that_never_falls_fails():
    time, _, current = waveform(ONE_Z)
    with pytest.raises(DisableDeckError, match="c2p_en 50 % crossing is missing"):
        measure(time, np.full_like(time, 1.2), current, ONE_Z, 1.2)


def test_a_crossing_is_interpolated_between_samples():
    assert falling_crossing(np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.8, 0.0]), 0.2, 0.0) == pytest.approx(1.75)
    assert falling_crossing(np.array([0.0, 1.0]), np.array([1.0, 0.9]), 0.2, 0.0) is None


def test_a_waveform_file_of_the_wrong_length_or_garbled_fails(tmp_path):
    path = tmp_path / "one_z.txt"
    path.write_text("0 1.2 0.02\n1e-9 1.2 0.02\n")
    assert read_waveform(path, 2).shape == (3, 2)
    with pytest.raises(DisableDeckError, match="not 3 rows"):
        read_waveform(path, 3)
    path.write_text("0 1.2 0.02\n1e-9 1.2 nan0x\n")
    with pytest.raises(DisableDeckError, match="does not read"):
        read_waveform(path, 2)
    with pytest.raises(DisableDeckError, match="missing"):
        read_waveform(tmp_path / "zero_z.txt", 2)


# circuit and corner

def test_the_ports_come_from_the_included_netlist(netlist, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    assert included_ports(cells, "sg13g2_IOPadTriOut30mA") == (
        "vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")
    with pytest.raises(DisableDeckError, match="ports"):
        included_ports(cells, "sg13g2_IOPadOut16mA")
    with pytest.raises(DisableDeckError, match="no file"):
        included_ports(cells, "nocell")


def test_a_header_of_another_corner_fails(corner, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n.param vddio=3.3\n")
    assert header_lines(header, corner) == [f'.include "{header.resolve()}"']
    header.write_text("* burn-in\n.temp 125\n.param vdd=1.2\n.param vddio=3.3\n")
    with pytest.raises(DisableDeckError, match="temp 125"):
        header_lines(header, corner)
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n")
    with pytest.raises(DisableDeckError, match="sets no vddio"):
        header_lines(header, corner)


def test_a_library_of_another_netlist_fails(netlist, tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    library = tmp_path / "trips_nominal.lib"
    library.write_text(case("triout30ma").replace("*/", f"SHA-256 {'1' * 64} */", 1))
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    assert "another netlist" in capsys.readouterr().err
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    library.write_text(case("no_arc").replace("*/", f"SHA-256 {digest} */", 1))
    assert main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")]) == 1
    assert "no three_state_disable" in capsys.readouterr().err


# ngspice

@pytest.fixture(scope="module")
def cells(netlist, tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text(f'* cells\n.include "{netlist}"\n')
    return path


@pytest.fixture(scope="module")
def triout30ma_run(corner, cells, tmp_path_factory):
    return check(case("triout30ma"), corner, cells, None, tmp_path_factory.mktemp("disable"))


def test_the_deck_agrees_with_its_own_earlier_run(triout30ma_run):
    point, simulated, figures = triout30ma_run
    assert point.cell == "sg13g2_IOPadTriOut30mA"
    assert figures["worst_pct"] < 10


def test_exchanged_edges_exceed_ten_percent(triout30ma_run):
    _, simulated, _ = triout30ma_run
    exchanged = widest(points("triout30ma_exchanged"))
    assert errors(exchanged, simulated)["worst_pct"] > 10


def test_a_window_too_short_for_the_current_to_fall_fails(corner, cells, tmp_path):
    with pytest.raises(DisableDeckError, match="not below 1 %"):
        check(case("triout30ma"), corner, cells, None, tmp_path, settle=0.2e-9)
