import hashlib
from pathlib import Path

import numpy as np
import pytest

from trips import options
from trips.capacitance import measure_pin_capacitance
from trips.checks.pin_capacitance import (
    LibraryPin,
    PinCapacitanceError,
    Result,
    ac_deck,
    bias_points,
    cell_ports,
    error_ratio,
    judge,
    library_pins,
    main,
    mean_capacitance,
    measure_ac,
    measure_ac_curve,
    run_ac,
    side_settings,
    worst_ratios,
)


# gmin is added per instance, so this check simulates the netlist with its fingers, as the sign-off hands it
@pytest.fixture(scope="module")
def netlist(fingers_netlist):
    return fingers_netlist


CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15


def case(name):
    return (CASES / f"pin_capacitance_{name}.lib").read_text()


def pin(pin_class="three_state_pad", capacitance=10 * FEMTO, rise=None, fall=None, cell="sg13g2_IOPadTriOut4mA"):
    rise = capacitance if rise is None else rise
    fall = capacitance if fall is None else fall
    return LibraryPin(cell, "pad", pin_class, capacitance, rise, fall)


def result(pin_class, ratio, cell):
    return Result(pin(pin_class, cell=cell), {None: 1 * FEMTO}, 1 * FEMTO, {"capacitance": ratio}, ratio)


# library

def test_pads_classes_and_units():
    found = {item.cell: item for item in library_pins(case("cells"))}
    assert set(found) == {"sg13g2_IOPadIn", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut16mA"}
    assert {item.pin for item in found.values()} == {"pad"}
    assert found["sg13g2_IOPadIn"].pin_class == "pad_input"
    assert found["sg13g2_IOPadTriOut4mA"].pin_class == "three_state_pad"
    assert found["sg13g2_IOPadInOut16mA"].pin_class == "bidirectional_pad"
    assert found["sg13g2_IOPadIn"].capacitance == pytest.approx(250 * FEMTO)
    assert found["sg13g2_IOPadIn"].rise_capacitance == pytest.approx(240 * FEMTO)
    assert found["sg13g2_IOPadIn"].fall_capacitance == pytest.approx(260 * FEMTO)
    assert found["sg13g2_IOPadInOut16mA"].rise_capacitance == pytest.approx(170 * FEMTO)


def test_a_femtofarad_unit_is_read():
    (only,) = library_pins(case("femtofarad"))
    assert only.capacitance == pytest.approx(250 * FEMTO)
    assert only.rise_capacitance == pytest.approx(250 * FEMTO)


@pytest.mark.parametrize("name, message", [
    ("no_capacitance", "sg13g2_IOPadIn pin pad has no capacitance$"),
    ("no_rise_capacitance", "sg13g2_IOPadIn pin pad has no rise_capacitance"),
    ("zero_fall_capacitance", "fall_capacitance of sg13g2_IOPadIn pin pad is 0"),
    ("no_pad", "sg13g2_IOPadTriOut4mA has no pad pin"),
    ("garbled_capacitance", "not a number"),
    ("quoted_capacitance", "not a number"),
    ("twice", "2 capacitance attributes"),
    ("no_unit", "0 capacitive_load_unit"),
    ("garbled_unit", "is not"),
    ("unclassed_pin", "sg13g2_IOPadIn pin p2c has a capacitance"),
    ("driven_pad", "sg13g2_IOPadOut16mA pin pad has a capacitance"),
    ("driven_only", "no cell whose pad carries a capacitance"),
    ("unknown_cell", "sg13g2_IOPadInOut4mA is not in the cell table"),
    ("cell_twice", "sg13g2_IOPadIn is given twice"),
    ("unparsed", "does not parse"),
])
def test_a_bad_library_fails(name, message):
    with pytest.raises(PinCapacitanceError, match=message):
        library_pins(case(name))


@pytest.mark.parametrize("name, message", [
    ("inout_as_output", "sg13g2_IOPadInOut16mA pin pad has direction output, where a bidirectional_pad is inout"),
    ("no_three_state", "sg13g2_IOPadTriOut4mA pin pad is a three_state_pad, which has a three_state"),
    ("input_three_state", "sg13g2_IOPadIn pin pad is a pad_input, which has no three_state"),
    ("no_direction", "sg13g2_IOPadIn pin pad has no direction, where a pad_input is input"),
])
def test_a_pad_unlike_its_class_fails(name, message):
    with pytest.raises(PinCapacitanceError, match=message):
        library_pins(case(name))


# comparison

@pytest.mark.parametrize("library, passes", [
    (10.499, True), (10.501, False), (9.501, True), (9.499, False),
])
def test_five_percent_of_the_ac_value(library, passes):
    ratio = error_ratio(library * FEMTO, 10 * FEMTO)
    assert (ratio <= 1) is passes
    assert ratio == pytest.approx(abs(library - 10) / 0.5)


@pytest.mark.parametrize("library, passes", [
    (0.5499, True), (0.5501, False), (0.4501, True), (0.4499, False),
])
def test_the_floor_of_a_twentieth_of_a_femtofarad(library, passes):
    ratio = error_ratio(library * FEMTO, 0.5 * FEMTO)
    assert (ratio <= 1) is passes
    assert ratio == pytest.approx(abs(library - 0.5) / 0.05)


def test_the_floor_applies_where_five_percent_is_smaller():
    # at 0.9 fF five percent is 0.045 fF, so a 0.048 fF error is inside the floor
    assert error_ratio(0.948 * FEMTO, 0.9 * FEMTO) == pytest.approx(0.96)


@pytest.mark.parametrize("rise, fall, capacitance, worst", [
    (100, 106, 100, "fall_capacitance"),
    (94, 100, 100, "rise_capacitance"),
    (100, 100, 105.5, "capacitance"),
])
def test_rise_fall_and_capacitance_are_each_judged(rise, fall, capacitance, worst):
    judged = judge(pin(capacitance=capacitance * FEMTO, rise=rise * FEMTO, fall=fall * FEMTO), {0.0: 100 * FEMTO})
    assert judged.ratio > 1
    assert judged.ratio == judged.ratios[worst]
    assert all(ratio == 0 for name, ratio in judged.ratios.items() if name != worst)


@pytest.mark.parametrize("rise, fall, ratio", [(94, 103, 1.2), (103, 94, 1.2), (97, 106, 1.2), (106, 97, 1.2)])
def test_the_pad_ratio_is_the_greater_of_rise_and_fall(rise, fall, ratio):
    judged = judge(pin(capacitance=100 * FEMTO, rise=rise * FEMTO, fall=fall * FEMTO), {0.0: 100 * FEMTO})
    assert judged.ratio == pytest.approx(ratio)


@pytest.mark.parametrize("library, passes", [(0.5499, True), (0.5501, False), (10.499, True), (10.501, False)])
def test_a_pad_just_inside_and_just_past_the_bound(library, passes):
    ac = 0.5 if library < 1 else 10
    judged = judge(pin(capacitance=ac * FEMTO, rise=ac * FEMTO, fall=library * FEMTO), {0.0: ac * FEMTO})
    assert (judged.ratio <= 1) is passes


@pytest.mark.parametrize("ratios", [(0.2, 0.7), (0.7, 0.2)])
def test_the_worst_ratio_of_a_class(ratios):
    results = [result("three_state_pad", ratios[0], "sg13g2_IOPadTriOut4mA"),
               result("three_state_pad", ratios[1], "sg13g2_IOPadTriOut30mA"),
               result("bidirectional_pad", ratios[1] / 2, "sg13g2_IOPadInOut16mA"),
               result("bidirectional_pad", ratios[0] / 2, "sg13g2_IOPadInOut30mA"),
               result("pad_input", 0.1, "sg13g2_IOPadIn")]
    assert worst_ratios(results) == {"pad_input": 0.1, "three_state_pad": 0.7, "bidirectional_pad": 0.35}


def test_only_the_classes_present_are_given():
    assert list(worst_ratios([result("bidirectional_pad", 0.3, "sg13g2_IOPadInOut16mA")])) == ["bidirectional_pad"]


@pytest.mark.parametrize("means", [(100, 120), (120, 100)])
def test_the_larger_of_the_two_c2p_levels(means):
    judged = judge(pin("three_state_pad", 120 * FEMTO), {0.0: means[0] * FEMTO, 1.2: means[1] * FEMTO})
    assert judged.ac == pytest.approx(120 * FEMTO)
    assert judged.ratio == pytest.approx(0.0)


def test_no_ac_result_fails():
    with pytest.raises(PinCapacitanceError, match="no AC result"):
        judge(pin(), {})


# deck

@pytest.mark.parametrize("level", [3.3, 1.2, 1.08, 3.6])
@pytest.mark.parametrize("step", [0.1, 0.25])
def test_bias_points_cover_the_swing(level, step):
    points = bias_points(level, step)
    assert points[0] == 0 and points[-1] == pytest.approx(level)
    assert np.max(np.diff(points)) <= step + 1e-12


def test_a_bias_step_of_zero_fails():
    with pytest.raises(PinCapacitanceError, match="not positive"):
        bias_points(3.3, 0.0)


def test_the_mean_of_a_linear_capacitance():
    biases = bias_points(3.3)
    assert mean_capacitance(biases, 100 + 10 * biases) == pytest.approx(100 + 10 * 3.3 / 2)


def test_side_levels(corner):
    ports = ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")
    driver_off = [{"c2p_en": 0.0, "c2p": 0.0}, {"c2p_en": 0.0, "c2p": corner.vdd}]
    assert side_settings(pin("three_state_pad"), ports, corner) == driver_off
    assert side_settings(pin("bidirectional_pad", cell="sg13g2_IOPadInOut16mA"), ports + ("p2c",), corner) == driver_off
    ports_in = ("vss", "vdd", "iovss", "iovdd", "p2c", "pad")
    assert side_settings(pin("pad_input", cell="sg13g2_IOPadIn"), ports_in, corner) == [{}]
    with pytest.raises(PinCapacitanceError, match="no port pad"):
        side_settings(pin(), ports[:-1], corner)
    with pytest.raises(PinCapacitanceError, match="not both"):
        side_settings(pin("three_state_pad", cell="sg13g2_IOPadIn"), ports_in, corner)


def test_ports_are_found_through_an_include(netlist, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    assert cell_ports(cells, "sg13g2_IOPadTriOut30mA") == ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")
    with pytest.raises(PinCapacitanceError, match="defines nokit_IOPadIn"):
        cell_ports(cells, "nokit_IOPadIn")
    cells.write_text(f'* cells\n.include "{tmp_path / "missing.sp"}"\n')
    with pytest.raises(PinCapacitanceError, match="missing"):
        cell_ports(cells, "sg13g2_IOPadIn")


def test_a_library_without_the_netlist_hash_fails(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    code = main(["--corner", "nominal", "--lib", str(CASES / "pin_capacitance_cells.lib"),
                 "--netlist", str(cells), "--out", str(tmp_path / "runs")])
    assert code == 1
    assert " = " not in capsys.readouterr().out


# ngspice

def test_ac_mean_agrees_with_charge_over_swing(corner, netlist, tmp_path):
    ac = measure_ac("sg13g2_IOPadIn", "pad", corner, netlist, tmp_path / "ac", {})
    charge = measure_pin_capacitance("sg13g2_IOPadIn", "pad", corner, netlist, tmp_path / "charge")
    assert error_ratio(charge.mean, ac) <= 1


def test_the_curve_covers_the_swing(corner, netlist, tmp_path):
    biases, capacitances = measure_ac_curve("sg13g2_IOPadIn", "pad", corner, netlist, tmp_path, {}, max_bias_step=0.5)
    assert biases.shape == capacitances.shape == (8,)
    assert biases[0] == 0 and biases[-1] == pytest.approx(corner.iovdd)
    assert np.all(np.diff(biases) > 0) and np.max(np.diff(biases)) <= 0.5
    assert np.all(capacitances > 0)


def test_the_ac_deck_takes_the_ac_option_line(corner, netlist):
    deck = ac_deck("sg13g2_IOPadIn", "pad", cell_ports(netlist, "sg13g2_IOPadIn"), {}, corner, netlist)
    assert options.AC.option_line in deck.splitlines()
    assert deck.count(".option ") == 1 and "set num_threads=1" in deck


def test_a_missing_bias_value_fails(corner, netlist, tmp_path):
    deck = ac_deck("sg13g2_IOPadIn", "pad", cell_ports(netlist, "sg13g2_IOPadIn"), {}, corner, netlist)
    marker = 'echo "cap = $&cap"\n'
    assert deck.count(marker) == len(bias_points(corner.iovdd))
    with pytest.raises(PinCapacitanceError, match="bias_00: missing cap"):
        run_ac(deck.replace(marker, "", 1), corner.iovdd, tmp_path)


def test_a_negative_capacitance_fails(corner, netlist, tmp_path):
    deck = ac_deck("sg13g2_IOPadIn", "pad", cell_ports(netlist, "sg13g2_IOPadIn"), {}, corner, netlist)
    flipped = deck.replace("let cap = -imag(", "let cap = imag(")
    assert flipped != deck
    with pytest.raises(PinCapacitanceError, match="at 0 V"):
        run_ac(flipped, corner.iovdd, tmp_path)


def test_the_check_prints_only_the_classes_it_has(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    library = tmp_path / "femtofarad.lib"
    library.write_text(f"/* SHA-256 {hashlib.sha256(netlist.read_bytes()).hexdigest()} */\n" + case("femtofarad"))
    code = main(["--corner", "nominal", "--lib", str(library), "--netlist", str(cells),
                 "--out", str(tmp_path / "runs")])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["pad_input_worst_ratio"]

    # the made-up 250 fF lies far from the pad's own capacitance
    assert float(figures["pad_input_worst_ratio"]) > 1
    (line,) = [line for line in lines if line.startswith("sg13g2_IOPadIn pad (pad_input): AC ")]
    assert "rise 250.000 fF" in line and "fall 250.000 fF" in line and "capacitance 250.000 fF" in line


def test_an_unknown_corner_fails_on_one_line(tmp_path, capsys):
    assert main(["--corner", "nokit", "--lib", str(CASES / "pin_capacitance_cells.lib"),
                 "--netlist", str(tmp_path / "cells.spice"), "--out", str(tmp_path / "runs")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.splitlines()) == 1 and "nokit" in output.err
