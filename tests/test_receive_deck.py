import hashlib
import re
from pathlib import Path

import numpy as np
import pytest

from trips import options
from trips.checks import receive_deck
from trips.checks.kit_tables import KitCompareError
from trips.checks.receive_deck import (
    TABLES, Point, ReceiveDeckError, cell_ports, check, crossing, edge_timing, errors, grid_points,
    header_supplies, main, measure, point_step, read_waveform, receive_deck as deck_text, receive_tables, simulate,
    widest, widest_of_each_cell)
from trips.options import OptionSet
from trips.decks import model_lines


CASES = Path(__file__).parent / "cases"
SIXTEEN, THIRTY = "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"
STEP = options.chosen("receive").floor


def case(name):
    return (CASES / f"receive_deck_{name}.lib").read_text()


def chosen(library_text):
    """{cell: chosen point} of the library's receive tables."""
    found, _ = receive_tables(library_text)
    return {found_point.cell: found_point for found_point in widest_of_each_cell(found, grid_points(found))}


def in_thirty(text, old, new):
    """The text with old replaced by new once, in the sg13g2_IOPadInOut30mA cell."""
    start = text.index(f"cell ({THIRTY})")
    assert old in text[start:]
    return text[:start] + text[start:].replace(old, new, 1)


def point(rise=-0.5e-9, fall=1.5e-9, rise_transition=0.01e-9, fall_transition=1e-9, cell=SIXTEEN):
    return Point(cell, 0, 0, 3.5e-9, 0.024e-12, {"cell_rise": rise, "cell_fall": fall,
                                                 "rise_transition": rise_transition,
                                                 "fall_transition": fall_transition})


def row_tables(points_by_cell):
    """Receive tables of one row per cell, with a column for each point, as the library reader gives them."""
    return {cell: (np.array([points[0].transition]), np.array([0.024e-12 * (1 + j) for j in range(len(points))]),
                   {key: np.array([[found.values[key] for found in points]]) for key in TABLES})
            for cell, points in points_by_cell.items()}


def picked(found):
    """(cell, column) of the point chosen in each cell."""
    return [(found_point.cell, found_point.column) for found_point in widest_of_each_cell(found, grid_points(found))]


# library

def test_the_chosen_points_are_read_in_seconds_and_farads():
    found = chosen(case("inout"))
    assert list(found) == [SIXTEEN, THIRTY]
    assert [(found[cell].row, found[cell].column) for cell in found] == [(0, 0), (0, 0)]
    assert found[SIXTEEN].transition == pytest.approx(0.12e-9)
    assert found[SIXTEEN].load == pytest.approx(0.024e-12)
    assert found[SIXTEEN].values["cell_rise"] == pytest.approx(0.073866e-9)
    assert found[SIXTEEN].values["fall_transition"] == pytest.approx(0.123165e-9)
    assert found[THIRTY].values["cell_fall"] == pytest.approx(0.43061e-9)
    assert found[THIRTY].values["fall_transition"] == pytest.approx(0.123148e-9)


def test_a_delay_just_inside_the_floor_is_passed_over_and_one_just_past_it_is_chosen():
    # sg13g2_IOPadInOut30mA (0, 1) has the greatest spread of its table, but a rise delay of -19.9 ps
    text = case("inout")
    assert chosen(text)[THIRTY].column == 0
    past = chosen(in_thirty(text, '"0.073866, -0.0199"', '"0.073866, -0.0201"'))
    assert (past[THIRTY].row, past[THIRTY].column) == (0, 1)
    positive = in_thirty(text, '"0.073866, -0.0199"', '"0.073866, 0.0201"')
    assert chosen(positive)[THIRTY].column == 1
    assert chosen(in_thirty(positive, '"0.43061, 0.6"', '"0.43061, -0.0201"'))[THIRTY].column == 1
    assert chosen(in_thirty(positive, '"0.43061, 0.6"', '"0.43061, -0.0199"'))[THIRTY].column == 0
    assert chosen(positive)[SIXTEEN].column == 0


@pytest.mark.parametrize("delay", [19.99e-12, -19.99e-12, 20.01e-12, -20.01e-12])
def test_the_floor_holds_for_either_sign_and_edge(delay):
    narrow = point(rise=1.0e-9, fall=1.5e-9)
    for wide in (point(rise=delay, fall=1.5e-9), point(rise=1.5e-9, fall=delay)):
        assert wide.spread > narrow.spread
        assert picked(row_tables({THIRTY: [narrow, wide]})) == [(THIRTY, 1 if abs(delay) >= 20e-12 else 0)]


def test_the_floor_filter_of_the_library_matches_the_rule():
    found, _ = receive_tables(case("inout"))
    kept = {(found_point.cell, found_point.row, found_point.column) for found_point in grid_points(found)}
    assert (THIRTY, 0, 1) not in kept and (THIRTY, 1, 1) not in kept and (SIXTEEN, 1, 1) not in kept
    assert len(kept) == 2 * 6 - 3


def test_each_cell_gets_the_widest_point_of_its_own_table_in_either_order():
    # every point of sg13g2_IOPadInOut30mA is wider than any of sg13g2_IOPadInOut16mA
    sixteen = [point(rise=1.2e-9, fall=1.5e-9), point(rise=0.9e-9, fall=1.5e-9)]
    thirty = [point(rise=0.45e-9, fall=1.5e-9, cell=THIRTY), point(rise=0.6e-9, fall=1.5e-9, cell=THIRTY)]
    assert max(found.spread for found in sixteen) < min(found.spread for found in thirty)
    assert picked(row_tables({SIXTEEN: sixteen, THIRTY: thirty})) == [(SIXTEEN, 1), (THIRTY, 0)]
    assert picked(row_tables({THIRTY: thirty, SIXTEEN: sixteen})) == [(THIRTY, 0), (SIXTEEN, 1)]
    reversed_rows = row_tables({SIXTEEN: sixteen[::-1], THIRTY: thirty[::-1]})
    assert picked(reversed_rows) == [(SIXTEEN, 0), (THIRTY, 1)]
    found = row_tables({SIXTEEN: sixteen, THIRTY: thirty})
    points = grid_points(found)
    assert widest_of_each_cell(found, points[::-1]) == widest_of_each_cell(found, points)


def test_a_cell_without_a_point_past_the_floor_fails():
    found = row_tables({SIXTEEN: [point(rise=1.0e-9)], THIRTY: [point(rise=19.99e-12, cell=THIRTY)]})
    with pytest.raises(ReceiveDeckError, match=f"no receive point of {THIRTY}"):
        widest_of_each_cell(found, grid_points(found))


def test_the_widest_point_is_chosen_in_either_order():
    narrow = point(rise=0.6e-9, fall=1.5e-9, cell=SIXTEEN)
    wide = point(rise=0.45e-9, fall=1.5e-9, cell=THIRTY)
    assert narrow.spread == pytest.approx(0.9 / 1.5)
    assert wide.spread == pytest.approx(1.05 / 1.5)
    assert widest([narrow, wide]).cell == THIRTY
    assert widest([wide, narrow]).cell == THIRTY


def test_the_smaller_of_the_delay_and_transition_shares_governs():
    # delays far apart but transitions close, against both moderately apart
    close_transitions = point(rise=-0.5e-9, fall=1.5e-9, rise_transition=0.12e-9, fall_transition=0.13e-9,
                              cell=SIXTEEN)
    both_apart = point(rise=0.7e-9, fall=1.5e-9, rise_transition=0.06e-9, fall_transition=0.12e-9, cell=THIRTY)
    assert close_transitions.spread == pytest.approx(0.01 / 0.13)
    assert both_apart.spread == pytest.approx(0.5)
    assert widest([close_transitions, both_apart]).cell == THIRTY
    assert widest([both_apart, close_transitions]).cell == THIRTY
    delays_close = point(rise=1.4e-9, fall=1.5e-9, rise_transition=0.06e-9, fall_transition=0.12e-9)
    assert delays_close.spread == pytest.approx(0.1 / 1.5)


def test_the_spread_is_relative_and_not_absolute():
    # the second point differs by more picoseconds but by less of its larger delay
    relative = point(rise=0.1e-9, fall=0.3e-9, cell=SIXTEEN)
    absolute = point(rise=1.0e-9, fall=2.0e-9, cell=THIRTY)
    assert widest([relative, absolute]).cell == SIXTEEN
    assert widest([absolute, relative]).cell == SIXTEEN


def test_equal_spreads_choose_the_first():
    first = point(rise=0.5e-9, fall=1e-9, cell=SIXTEEN)
    second = point(rise=1e-9, fall=2e-9, cell=THIRTY)
    assert widest([first, second]).cell == SIXTEEN
    assert widest([second, first]).cell == THIRTY


def test_no_point_past_the_floor_fails():
    with pytest.raises(ReceiveDeckError, match="no receive point"):
        widest([])


def test_a_cell_without_the_arc_is_left_out_and_named():
    found, missing = receive_tables(case("no_arc"))
    assert list(found) == [SIXTEEN] and missing == [THIRTY]
    found, missing = receive_tables(case("inout").replace(f"cell ({THIRTY})", "cell (sg13g2_IOPadInOut4mA)"))
    assert list(found) == [SIXTEEN] and missing == [THIRTY]
    found, missing = receive_tables(case("inout").replace(f"cell ({SIXTEEN})", "cell (sg13g2_IOPadInOut4mA)"))
    assert list(found) == [THIRTY] and missing == [SIXTEEN]
    found, missing = receive_tables(case("inout"))
    assert list(found) == [SIXTEEN, THIRTY] and missing == []


def test_a_library_with_neither_arc_fails():
    with pytest.raises(ReceiveDeckError, match="neither .* has an arc from pad to p2c"):
        receive_tables(case("neither_arc"))
    other_cells = case("inout").replace(f"cell ({SIXTEEN})", "cell (sg13g2_IOPadTriOut4mA)").replace(
        f"cell ({THIRTY})", "cell (sg13g2_IOPadTriOut30mA)")
    with pytest.raises(ReceiveDeckError, match="neither"):
        receive_tables(other_cells)


def test_a_cell_given_twice_fails():
    text = case("inout")
    thirty = text[text.index(f"  cell ({THIRTY})"):text.rindex("}")]
    with pytest.raises(ReceiveDeckError, match=f"2 cells {THIRTY}"):
        receive_tables(text[:text.rindex("}")] + thirty + "}\n")


def test_a_garbled_table_fails():
    with pytest.raises(KitCompareError, match="cell_fall does not read as a table"):
        receive_tables(case("garbled_table"))


def test_a_library_cut_short_fails():
    text = case("inout")
    with pytest.raises(ReceiveDeckError, match="does not parse"):
        receive_tables(text[:len(text) // 2])


def test_a_table_with_a_missing_row_fails():
    cut = case("inout").replace('"0.98, 1.14", \\\n', "", 1)
    with pytest.raises(KitCompareError, match="cell_fall has values that do not match"):
        receive_tables(cut)


def test_tables_on_other_indices_fail():
    text = case("inout")
    start = text.index("fall_transition")
    moved = text[:start] + text[start:].replace('index_1 ("0.12, 1.2, 3.5")', 'index_1 ("0.12, 1.3, 3.5")', 1)
    with pytest.raises(ReceiveDeckError, match="fall_transition has other indices"):
        receive_tables(moved)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', "", "has no time_unit"),
    ("capacitive_load_unit (1, pf);", 'capacitive_load_unit (1, "pq");', "capacitive_load_unit"),
])
def test_a_unit_other_than_the_rule_fails(old, new, message):
    with pytest.raises(ReceiveDeckError, match=message):
        receive_tables(case("inout").replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "pad to p2c has timing_sense negative_unate"),
    ("timing_type : combinational;", "timing_type : rising_edge;", "pad to p2c has timing_type rising_edge"),
    ("timing_sense : positive_unate;", 'timing_sense : positive_unate; when : "!c2p_en";',
     "pad to p2c has a when condition"),
])
@pytest.mark.parametrize("cell", [SIXTEEN, THIRTY])
def test_an_arc_other_than_the_rule_fails_in_either_cell(old, new, message, cell):
    text = case("inout")
    if cell == THIRTY:
        changed = in_thirty(text, old, new)
    else:
        changed = text.replace(old, new, 1)
    with pytest.raises(ReceiveDeckError, match=f"{cell} {message}"):
        receive_tables(changed)


def test_two_receive_arcs_in_a_cell_fail():
    text = case("inout")
    start = text.index("      timing () {")
    end = text.index("    }\n  }\n  cell (sg13g2_IOPadInOut30mA)")
    with pytest.raises(ReceiveDeckError, match=f"{SIXTEEN} has 2 arcs from pad to p2c"):
        receive_tables(text[:end] + text[start:end] + text[end:])
    start = text.rindex("      timing () {")
    end = text.rindex("    }\n  }\n}")
    with pytest.raises(ReceiveDeckError, match=f"{THIRTY} has 2 arcs from pad to p2c"):
        receive_tables(text[:end] + text[start:end] + text[end:])


# error arithmetic

SIMULATED = {"rise": (-0.8e-9, 0.12e-9), "fall": (2.0e-9, 0.15e-9)}


def library_point(factors):
    """A point whose values are the simulated ones times factors, keyed by figure name."""
    return point(rise=-0.8e-9 * factors.get("rise_delay_pct", 1),
                 rise_transition=0.12e-9 * factors.get("rise_transition_pct", 1),
                 fall=2.0e-9 * factors.get("fall_delay_pct", 1),
                 fall_transition=0.15e-9 * factors.get("fall_transition_pct", 1))


def test_errors_are_in_percent_of_the_simulated_magnitude():
    figures = errors(library_point({"rise_delay_pct": 1.05, "fall_transition_pct": 0.8}), SIMULATED)
    assert figures["rise_delay_pct"] == pytest.approx(5.0)
    assert figures["rise_transition_pct"] == pytest.approx(0.0)
    assert figures["fall_delay_pct"] == pytest.approx(0.0)
    assert figures["fall_transition_pct"] == pytest.approx(20.0)
    assert figures["worst_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["rise_delay_pct", "rise_transition_pct", "fall_delay_pct", "fall_transition_pct"])
def test_each_figure_just_past_and_just_inside_ten_percent(name):
    assert errors(library_point({name: 1.1001}), SIMULATED)["worst_pct"] > 10
    assert errors(library_point({name: 0.8999}), SIMULATED)["worst_pct"] > 10
    assert errors(library_point({name: 1.0999}), SIMULATED)["worst_pct"] < 10
    assert errors(library_point({name: 0.9001}), SIMULATED)["worst_pct"] < 10


def test_the_worst_figure_is_chosen_in_either_order():
    one = errors(library_point({"rise_delay_pct": 1.12, "fall_transition_pct": 1.03}), SIMULATED)
    other = errors(library_point({"rise_delay_pct": 1.03, "fall_transition_pct": 1.12}), SIMULATED)
    assert one["worst_pct"] == pytest.approx(12.0)
    assert other["worst_pct"] == pytest.approx(12.0)
    assert one["rise_delay_pct"] == pytest.approx(12.0)
    assert other["fall_transition_pct"] == pytest.approx(12.0)


def test_a_delay_of_the_wrong_sign_is_a_large_error():
    assert errors(library_point({"rise_delay_pct": -1}), SIMULATED)["rise_delay_pct"] == pytest.approx(200.0)


def test_a_simulated_delay_of_zero_or_a_transition_not_above_zero_fails():
    with pytest.raises(ReceiveDeckError, match="rise delay"):
        errors(point(), {"rise": (0.0, 0.12e-9), "fall": (2.0e-9, 0.15e-9)})
    with pytest.raises(ReceiveDeckError, match="fall transition"):
        errors(point(), {"rise": (-0.8e-9, 0.12e-9), "fall": (2.0e-9, -0.15e-9)})


# deck text

def test_the_deck_ramps_the_pad_rail_to_rail_with_the_index_1_transition(tmp_path):
    chosen = options.chosen("receive")
    step = point_step(point(), chosen)
    timing = edge_timing(3.5e-9, step, receive_deck.SETTLE)
    ports = ("vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad")
    text = deck_text(point(), ports, 1.2, 3.3, tmp_path / "header.spice", tmp_path / "cells.spice", timing, chosen)
    assert text.startswith("* ")
    assert "set num_threads=1" in text
    assert f"\n{chosen.option_line}\n" in text
    assert f"x1 {' '.join(ports)} {SIXTEEN}" in text
    assert re.search(r"(?m)^v_c2p c2p 0 dc 0$", text) and re.search(r"(?m)^v_c2p_en c2p_en 0 dc 0$", text)
    assert re.search(r"(?m)^c_p2c p2c 0 2\.4e-14$", text)
    step, stop, _, largest = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", text).groups()
    assert float(largest) == pytest.approx(timing.max_step) and float(step) == pytest.approx(timing.max_step)
    assert float(stop) == pytest.approx(timing.stop)
    pairs = [float(value) for value in re.search(r"v_pad pad 0 pwl\(([^)]*)\)", text).group(1).split()]
    times, volts = pairs[0::2], pairs[1::2]
    assert volts == [0, 0, 3.3, 3.3, 0]
    assert 0.8 * (times[2] - times[1]) == pytest.approx(3.5e-9, rel=1e-9)
    assert 0.8 * (times[4] - times[3]) == pytest.approx(3.5e-9, rel=1e-9)
    assert times[3] - times[2] == pytest.approx(receive_deck.SETTLE)


@pytest.mark.parametrize("step", [STEP, 2.1e-12, 3.7e-12, 0.4e-12])
def test_the_stop_lies_a_quarter_step_past_a_whole_number_of_steps_and_keeps_the_window(step):
    timing = edge_timing(1.2e-9, step, 2.5e-9)
    steps = (timing.stop - timing.fall_end) / step
    assert steps - np.floor(steps) == pytest.approx(0.25, abs=1e-6)
    assert timing.stop - timing.fall_end >= 2.5e-9


def test_the_step_is_the_set_share_of_the_smaller_of_the_pad_and_p2c_transitions():
    wide = OptionSet("wide", 1e-4, 0.5, 1e-15)
    # the pad transition of 3.5 ns against p2c transitions of 0.01 ns and 1 ns
    assert point_step(point(), wide) == pytest.approx(0.5 * 0.01e-9)
    assert point_step(point(rise_transition=5e-9, fall_transition=6e-9), wide) == pytest.approx(0.5 * 3.5e-9)
    assert point_step(point(), options.chosen("receive")) == options.chosen("receive").max_step(3.5e-9, 0.01e-9)


# waveform measurement

def waveform(timing, vdd=1.2, iovdd=3.3, p2c_top=1.2, samples=20001):
    """p2c rises over 0.4 ns from 0.2 ns after the rising ramp starts and falls over 0.5 ns from 1 ns
    after the falling ramp starts."""
    time = np.linspace(0, timing.stop, samples)
    pad = np.interp(time, [timing.rise_start, timing.rise_end, timing.fall_start, timing.fall_end],
                    [0, iovdd, iovdd, 0])
    rise, fall = timing.rise_start + 0.2e-9, timing.fall_start + 1.0e-9
    p2c = np.interp(time, [rise, rise + 0.4e-9, fall, fall + 0.5e-9], [0, p2c_top, p2c_top, 0])
    return time, pad, p2c


TIMING = edge_timing(1.0e-9, STEP, 2.5e-9)


def test_delay_and_transition_of_linear_edges_with_a_negative_rise_delay():
    found = measure(*waveform(TIMING), TIMING, 1.2, 3.3)
    # the pad crosses 50 % 0.625 ns into each ramp
    assert found["rise"][0] == pytest.approx(0.4e-9 - 0.625e-9, abs=1e-15)
    assert found["rise"][1] == pytest.approx(0.8 * 0.4e-9, abs=1e-15)
    assert found["fall"][0] == pytest.approx(1.25e-9 - 0.625e-9, abs=1e-15)
    assert found["fall"][1] == pytest.approx(0.8 * 0.5e-9, abs=1e-15)


def test_a_pad_that_never_reaches_half_its_supply_fails():
    time, _, p2c = waveform(TIMING)
    _, pad, _ = waveform(TIMING, iovdd=1.2)
    with pytest.raises(ReceiveDeckError, match="rise edge has no pad 50 % crossing"):
        measure(time, pad, p2c, TIMING, 1.2, 3.3)


def test_a_p2c_that_never_rises_fails():
    time, pad, _ = waveform(TIMING)
    with pytest.raises(ReceiveDeckError, match="rise edge has no p2c 50 % crossing"):
        measure(time, pad, np.zeros_like(time), TIMING, 1.2, 3.3)


def test_a_p2c_that_falls_only_after_the_window_fails():
    time, pad, p2c = waveform(TIMING)
    late = np.where(time > TIMING.fall_start, 1.2, p2c)
    with pytest.raises(ReceiveDeckError, match="fall edge has no p2c 50 % crossing"):
        measure(time, pad, late, TIMING, 1.2, 3.3)


def test_a_p2c_just_short_of_its_rail_fails():
    measure(*waveform(TIMING, p2c_top=1.2 * 0.9901), TIMING, 1.2, 3.3)
    with pytest.raises(ReceiveDeckError, match="before the falling ramp"):
        measure(*waveform(TIMING, p2c_top=1.2 * 0.9899), TIMING, 1.2, 3.3)


def test_a_waveform_that_ends_before_the_falling_ramp_ends_fails():
    time, pad, p2c = waveform(TIMING)
    cut = time < TIMING.fall_end - 1e-12
    with pytest.raises(ReceiveDeckError, match="does not span"):
        measure(time[cut], pad[cut], p2c[cut], TIMING, 1.2, 3.3)


def test_a_crossing_is_interpolated_in_either_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(time, np.array([0.0, 0.2, 1.0, 1.0]), 0.4, True, 0.0, 3.0) == pytest.approx(1.25)
    assert crossing(time, np.array([1.0, 1.0, 0.2, 0.0]), 0.4, False, 0.0, 3.0) == pytest.approx(1.75)
    assert crossing(time, np.array([1.0, 1.0, 0.2, 0.0]), 0.4, True, 0.0, 3.0) is None
    assert crossing(time, np.array([0.0, 0.2, 1.0, 1.0]), 0.4, True, 2.0, 3.0) is None


def test_a_waveform_file_of_the_wrong_length_or_garbled_fails(tmp_path):
    path = tmp_path / "receive.txt"
    path.write_text("0 0 0\n1e-9 3.3 1.2\n")
    assert read_waveform(path, 2).shape == (3, 2)
    with pytest.raises(ReceiveDeckError, match="not 3 rows"):
        read_waveform(path, 3)
    path.write_text("0 0 0\n1e-9 3.3 1.2x\n")
    with pytest.raises(ReceiveDeckError, match="does not read"):
        read_waveform(path, 2)
    path.write_text("0 0 0\n1e-9 3.3 nan\n")
    with pytest.raises(ReceiveDeckError, match="not finite"):
        read_waveform(path, 2)
    with pytest.raises(ReceiveDeckError, match="missing"):
        read_waveform(tmp_path / "other.txt", 2)


# circuit and corner

def test_the_ports_come_from_the_included_netlist(netlist, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    assert cell_ports(cells, SIXTEEN) == ("vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad")
    with pytest.raises(ReceiveDeckError, match="ports"):
        cell_ports(cells, "sg13g2_IOPadTriOut30mA")
    with pytest.raises(ReceiveDeckError, match="no file"):
        cell_ports(cells, "nocell")


def test_ports_continued_on_a_second_line_are_read(tmp_path):
    (tmp_path / "pads.sp").write_text(f".subckt {SIXTEEN} vss vdd iovss iovdd\n+ p2c c2p c2p_en pad\n.ends\n")
    (tmp_path / "cells.spice").write_text('.include "pads.sp"\n')
    assert cell_ports(tmp_path / "cells.spice", SIXTEEN)[-4:] == ("p2c", "c2p", "c2p_en", "pad")


def test_a_header_of_another_corner_fails(corner, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n.param vddio=3.3\n")
    assert header_supplies(header, corner) == (1.2, 3.3)
    header.write_text("* burn-in\n.temp 125\n.param vdd=1.2\n.param vddio=3.3\n")
    with pytest.raises(ReceiveDeckError, match="temp 125"):
        header_supplies(header, corner)
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n")
    with pytest.raises(ReceiveDeckError, match="sets no vddio"):
        header_supplies(header, corner)
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n.param vddio=3.3V\n")
    with pytest.raises(ReceiveDeckError, match="does not parse"):
        header_supplies(header, corner)


# command line

def hashed_case(name, netlist):
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    return case(name).replace("*/", f"SHA-256 {digest} */", 1)


def arguments(library, cells, tmp_path, header=None):
    found = ["--corner", "nominal", "--lib", str(library), "--netlist", str(cells), "--out", str(tmp_path / "runs")]
    return found + (["--header", str(header)] if header else [])


def case_values(name):
    """{cell: {edge: (delay, transition)}} of the case at the point chosen in each cell, as a deck would give them."""
    return {cell: {"rise": (found.values["cell_rise"], found.values["rise_transition"]),
                   "fall": (found.values["cell_fall"], found.values["fall_transition"])}
            for cell, found in chosen(case(name)).items()}


def run_command(name, netlist, tmp_path, monkeypatch, simulated):
    """Exit code of the command on a case, with a fake deck run that gives simulated[cell]."""
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    header = tmp_path / "header.spice"
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n.param vddio=3.3\n")
    library = tmp_path / "trips_nominal.lib"
    library.write_text(hashed_case(name, netlist))
    runs = []

    def fake(found, ports, vdd, iovdd, given_header, given_netlist, folder, *rest):
        runs.append((found.cell, Path(folder)))
        return simulated[found.cell]

    monkeypatch.setattr(receive_deck, "simulate", fake)
    return main(arguments(library, cells, tmp_path, header)), runs


def figures_of(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_the_report_names_each_point_and_prints_worst_pct(netlist, tmp_path, capsys, monkeypatch):
    simulated = case_values("inout")
    delay, transition = simulated[SIXTEEN]["rise"]
    simulated[SIXTEEN]["rise"] = (delay / 1.04, transition)
    delay, transition = simulated[THIRTY]["fall"]
    simulated[THIRTY]["fall"] = (delay, transition / 1.02)
    code, runs = run_command("inout", netlist, tmp_path, monkeypatch, simulated)
    assert code == 0
    assert runs == [(SIXTEEN, tmp_path / "runs" / SIXTEEN), (THIRTY, tmp_path / "runs" / THIRTY)]
    out = capsys.readouterr().out
    for cell in (SIXTEEN, THIRTY):
        assert f"cell {cell}, point index_1[0] 0.12 ns pad transition, index_2[0] 0.024 pF on p2c" in out
    figures = figures_of(out)
    assert figures[f"{SIXTEEN}_rise_delay_pct"] == pytest.approx(4.0)
    assert figures[f"{THIRTY}_fall_transition_pct"] == pytest.approx(2.0)
    assert figures[f"{THIRTY}_rise_delay_pct"] == 0
    assert re.search(r"(?m)^worst_pct = 4\.000$", out)
    assert "not compared" not in out


@pytest.mark.parametrize("name, faulty", [("inout_exchanged_30ma", THIRTY), ("inout_exchanged", SIXTEEN)])
def test_exchanged_tables_of_either_cell_exceed_ten_percent(netlist, tmp_path, capsys, monkeypatch, name, faulty):
    code, _ = run_command(name, netlist, tmp_path, monkeypatch, case_values("inout"))
    assert code == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["worst_pct"] > 10
    assert figures[f"{faulty}_rise_delay_pct"] == figures["worst_pct"]
    other = THIRTY if faulty == SIXTEEN else SIXTEEN
    assert max(value for key, value in figures.items() if key.startswith(other)) == 0


def test_a_cell_without_the_arc_is_named_and_the_other_compared(netlist, tmp_path, capsys, monkeypatch):
    code, runs = run_command("no_arc", netlist, tmp_path, monkeypatch, case_values("no_arc"))
    assert code == 0
    assert [cell for cell, _ in runs] == [SIXTEEN]
    out = capsys.readouterr().out
    assert f"not compared: {THIRTY} has no receive arc in the library\n" in out
    assert f"{SIXTEEN}_fall_delay_pct = 0.000" in out and THIRTY + "_" not in out
    assert out.index("not compared") < out.index("\nworst_pct = ")
    assert re.search(r"(?m)^worst_pct = 0\.000$", out)


def test_the_command_fails_without_header_library_or_any_arc(netlist, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    header = tmp_path / "header.spice"
    header.write_text("* nominal\n.temp 25\n.param vdd=1.2\n.param vddio=3.3\n")
    library = tmp_path / "trips_nominal.lib"
    library.write_text(hashed_case("inout", netlist))
    assert main(arguments(library, cells, tmp_path)) == 1
    assert "no header" in capsys.readouterr().err
    assert main(arguments(tmp_path / "none.lib", cells, tmp_path, header)) == 1
    assert "none.lib" in capsys.readouterr().err
    library.write_text(hashed_case("neither_arc", netlist))
    assert main(arguments(library, cells, tmp_path, header)) == 1
    captured = capsys.readouterr()
    assert "has an arc from pad to p2c" in captured.err and " = " not in captured.out
    library.write_text(hashed_case("garbled_table", netlist))
    assert main(arguments(library, cells, tmp_path, header)) == 1
    captured = capsys.readouterr()
    assert "cell_fall does not read as a table" in captured.err and " = " not in captured.out
    library.write_text(case("inout").replace("*/", f"SHA-256 {'1' * 64} */", 1))
    assert main(arguments(library, cells, tmp_path, header)) == 1
    assert "another netlist" in capsys.readouterr().err


# ngspice

@pytest.fixture(scope="module")
def cells(netlist, tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text(f'* cells\n.include "{netlist}"\n')
    return path


@pytest.fixture(scope="module")
def header(corner, tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join([f"* {corner.name}", *model_lines(corner), f".temp {corner.temperature:g}",
                               f".param vdd={corner.vdd:g}", f".param vddio={corner.iovdd:g}", ""]))
    return path


@pytest.fixture(scope="module")
def inout_run(corner, cells, header, tmp_path_factory):
    return check(case("inout"), corner, cells, header, tmp_path_factory.mktemp("receive"))


def test_the_deck_reproduces_the_case_within_ten_percent(inout_run):
    compared, missing = inout_run
    assert missing == []
    assert [(found.cell, found.row, found.column) for found, _, _ in compared] == [(SIXTEEN, 0, 0), (THIRTY, 0, 0)]
    for _, simulated, figures in compared:
        assert 0 < simulated["rise"][0] < simulated["fall"][0]
        assert figures["worst_pct"] < 10


@pytest.mark.parametrize("name, faulty", [("inout_exchanged", SIXTEEN), ("inout_exchanged_30ma", THIRTY)])
def test_exchanged_edges_of_one_cell_exceed_ten_percent(inout_run, name, faulty):
    compared, _ = inout_run
    exchanged = chosen(case(name))
    for found, simulated, _ in compared:
        assert (exchanged[found.cell].row, exchanged[found.cell].column) == (found.row, found.column)
        worst = errors(exchanged[found.cell], simulated)["worst_pct"]
        assert worst > 10 if found.cell == faulty else worst < 10


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_either_pair_exchanged_alone_exceeds_ten_percent(inout_run, pair):
    compared, _ = inout_run
    for found, simulated, _ in compared:
        values = dict(found.values)
        values[pair[0]], values[pair[1]] = values[pair[1]], values[pair[0]]
        exchanged = Point(found.cell, found.row, found.column, found.transition, found.load, values)
        assert errors(exchanged, simulated)["worst_pct"] > 10


def test_a_window_too_short_for_p2c_to_settle_fails(cells, header, tmp_path):
    short = Point(SIXTEEN, 0, 0, 0.12e-9, 0.24e-12, {"rise_transition": 0.1e-9, "fall_transition": 0.1e-9})
    ports = cell_ports(cells, SIXTEEN)
    with pytest.raises(ReceiveDeckError, match="p2c"):
        simulate(short, ports, 1.2, 3.3, header, cells, tmp_path, settle=0.1e-9)


def test_a_run_that_fails_in_ngspice_fails(cells, header, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(f'* cells\n.include "{tmp_path / "pads.sp"}"\n')
    (tmp_path / "pads.sp").write_text(f".subckt {SIXTEEN} vss vdd iovss iovdd p2c c2p c2p_en pad\n"
                                      "x2 pad p2c nocell\n.ends\n")
    short = Point(SIXTEEN, 0, 0, 0.12e-9, 0.24e-12, {"rise_transition": 0.1e-9, "fall_transition": 0.1e-9})
    with pytest.raises(ReceiveDeckError, match="failed"):
        simulate(short, cell_ports(broken, SIXTEEN), 1.2, 3.3, header, broken, tmp_path / "run")


@pytest.mark.parametrize("module_name", ["receive_deck", "disable_deck", "timed_path"])
def test_the_second_decks_simulate_a_merged_copy_of_the_sign_off_netlist(module_name, fingers_netlist, tmp_path,
                                                                          monkeypatch):
    import importlib
    module = importlib.import_module(f"trips.checks.{module_name}")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{fingers_netlist}"\n')
    library = tmp_path / "trips_nominal.lib"
    digest = hashlib.sha256(Path(fingers_netlist).read_bytes()).hexdigest()
    library.write_text(f"/* Netlist sg13g2_io.sp, SHA-256 {digest} */\n")
    simulated = []

    def record(library_given, corner, netlist, *rest):
        simulated.append(Path(netlist))
        raise module.KitCompareError("stopped after the netlist was recorded")

    monkeypatch.setattr(module, "check", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert module.main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                        "--header", str(tmp_path / "header.spice"), "--out", str(tmp_path / "bench")]) == 1
    (given,) = simulated
    included = re.findall(r'^\.include "(.+)"$', given.read_text(), re.MULTILINE)
    assert given != cells and len(included) == 1
    assert Path(included[0]).read_text().startswith("* sg13g2_io.sp with each group of equal device instances")
