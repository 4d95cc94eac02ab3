import hashlib
import re
from pathlib import Path

import numpy as np
import pytest

from trips import options
from trips.capacitance import measure_pin_capacitance
from trips.checks.core_capacitance import (
    FLAT,
    PERIOD,
    ROUNDING,
    RUN_IN,
    SETTLE_LIMIT,
    SLOPE,
    Comparison,
    CoreCapacitanceError,
    LibraryPin,
    Measured,
    check,
    compare,
    larger,
    edge_charges,
    error_ratio,
    judged_charges,
    library_pins,
    main,
    measure_periodic,
    periodic_deck,
    run_periodic,
    side_settings,
    wave,
    windows,
    worst_ratios,
)
from trips.checks.pin_capacitance import cell_ports


# gmin is added per instance, so this check simulates the netlist with its fingers, as the sign-off hands it
@pytest.fixture(scope="module")
def netlist(fingers_netlist):
    return fingers_netlist


CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15


def case(name):
    return (CASES / f"core_capacitance_{name}.lib").read_text()


def library_pin(rise, fall, mean, pin_class="c2p"):
    values = {"rise_capacitance": rise * FEMTO, "fall_capacitance": fall * FEMTO, "capacitance": mean * FEMTO}
    return LibraryPin("sg13g2_IOPadTriOut4mA", pin_class, pin_class, values)


def ratios(pin, rise, fall):
    return {found.edge: found.ratio for found in compare(pin, Measured(rise * FEMTO, fall * FEMTO))}


def comparison(pin_class, ratio):
    return Comparison(library_pin(1, 1, 1, pin_class), "rise", FEMTO, FEMTO, ratio)


# flat currents of a settled run, whose interpolation across either slope is 0.05 nA
SETTLED = {"low_early": -1e-10, "low_late": -1e-10, "high_early": 2e-10, "high_late": 2e-10,
           "after_early": -1e-10, "after_late": -1e-10}


def currents(rise_charge, fall_charge, **changes):
    values = dict(SETTLED, rise=rise_charge / SLOPE + 0.5e-10, fall=-fall_charge / SLOPE + 0.5e-10)
    values.update(changes)
    return values


# library

def test_the_core_inputs_of_every_cell():
    found = {(item.cell, item.pin): item for item in library_pins(case("cells"))}
    assert set(found) == {("sg13g2_IOPadOut16mA", "c2p"), ("sg13g2_IOPadTriOut4mA", "c2p"),
                          ("sg13g2_IOPadTriOut4mA", "c2p_en")}
    assert found["sg13g2_IOPadTriOut4mA", "c2p_en"].pin_class == "c2p_en"
    values = found["sg13g2_IOPadOut16mA", "c2p"].values
    assert values["capacitance"] == pytest.approx(40 * FEMTO)
    assert values["rise_capacitance"] == pytest.approx(41 * FEMTO)
    assert values["fall_capacitance"] == pytest.approx(39 * FEMTO)


def test_a_femtofarad_unit_is_read():
    (only,) = library_pins(case("femtofarad"))
    assert only.values["capacitance"] == pytest.approx(30 * FEMTO)


@pytest.mark.parametrize("name, message", [
    ("garbled_capacitance", "not a number"),
    ("quoted_capacitance", "not a number"),
    ("no_fall_capacitance", "0 fall_capacitance attributes"),
    ("zero_capacitance", "fall_capacitance of sg13g2_IOPadOut16mA pin c2p is 0"),
    ("no_pin", "sg13g2_IOPadTriOut4mA has 0 pins c2p_en"),
    ("unknown_cell", "sg13g2_IOPadOut4mA is not one of the cells"),
    ("no_core_input", "no cell with a core input"),
    ("no_unit", "0 capacitive_load_unit"),
    ("unparsed", "does not parse"),
    ("twice", "sg13g2_IOPadIn is given twice"),
])
def test_a_bad_library_fails(name, message):
    with pytest.raises(CoreCapacitanceError, match=message):
        library_pins(case(name))


# comparison

def test_a_halved_library_value_fails():
    found = ratios(library_pin(20, 20, 20), 40, 40)
    assert all(ratio > 1 for ratio in found.values())
    assert found["mean"] == pytest.approx(10)


def test_exchanged_rise_and_fall_fail():
    assert max(ratios(library_pin(30, 40, 35), 30, 40).values()) == pytest.approx(0)
    exchanged = ratios(library_pin(40, 30, 35), 30, 40)
    assert exchanged["rise"] > 1 and exchanged["fall"] > 1
    assert exchanged["mean"] == pytest.approx(0)


@pytest.mark.parametrize("library, passes", [
    (10.499, True), (10.501, False), (9.501, True), (9.499, False),
])
def test_five_percent_of_the_measured_value(library, passes):
    found = ratios(library_pin(library, library, library), 10, 10)
    assert (max(found.values()) <= 1) is passes
    assert found["rise"] == pytest.approx(abs(library - 10) / 0.5)


@pytest.mark.parametrize("library, passes", [
    (0.5499, True), (0.5501, False), (0.4501, True), (0.4499, False),
])
def test_the_floor_of_a_twentieth_of_a_femtofarad(library, passes):
    ratio = error_ratio(library * FEMTO, 0.5 * FEMTO)
    assert (ratio <= 1) is passes
    assert ratio == pytest.approx(abs(library - 0.5) / 0.05)


def test_the_mean_is_judged_against_the_mean_of_both_edges():
    found = ratios(library_pin(30, 40, 35), 30, 40)
    assert found["mean"] == pytest.approx(0)
    assert ratios(library_pin(30, 40, 36.8), 30, 40)["mean"] > 1


@pytest.mark.parametrize("values", [(0.2, 0.7), (0.7, 0.2)])
def test_the_worst_ratio_of_a_class(values):
    found = [comparison("c2p", values[0]), comparison("c2p", values[1]), comparison("c2p_en", 0.1)]
    assert worst_ratios(found) == {"c2p": 0.7, "c2p_en": 0.1}


def test_only_the_classes_the_library_has():
    assert list(worst_ratios([comparison("c2p_en", 0.3)])) == ["c2p_en"]


# edge charges

def test_the_flat_current_is_taken_out():
    rise, fall = edge_charges(currents(30e-15, 36e-15))
    assert rise == pytest.approx(30e-15)
    assert fall == pytest.approx(36e-15)


@pytest.mark.parametrize("rise, fall", [(-1e-15, 30e-15), (30e-15, 0.0)])
def test_a_charge_that_is_not_positive_fails(rise, fall, tmp_path):
    with pytest.raises(CoreCapacitanceError, match="edge charges"):
        judged_charges(currents(rise, fall), tmp_path)


@pytest.mark.parametrize("flat", ["low", "high", "after"])
@pytest.mark.parametrize("charges", [(30e-15, 36e-15), (36e-15, 30e-15)])
def test_a_flat_current_that_has_not_settled_fails(flat, charges, tmp_path):
    # the limit follows the smaller charge, whichever edge carries it
    smaller = min(charges)
    inside = SETTLE_LIMIT * smaller / SLOPE * 0.99
    past = SETTLE_LIMIT * smaller / SLOPE * 1.01
    early = f"{flat}_early"
    judged_charges(currents(*charges, **{early: SETTLED[early] + inside}), tmp_path)
    with pytest.raises(CoreCapacitanceError, match=f"the {flat} flat current .* has not settled"):
        judged_charges(currents(*charges, **{early: SETTLED[early] - past}), tmp_path)


# source and windows

def test_the_source_rounds_its_corners(corner):
    times, levels = np.array(wave(corner.vdd)).T
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    assert levels.min() == pytest.approx(0) and levels.max() == pytest.approx(corner.vdd)

    slopes = np.diff(levels) / np.diff(times)
    peak = corner.vdd / (SLOPE - ROUNDING)
    assert np.max(np.abs(slopes)) == pytest.approx(peak, rel=1e-6)
    # every sample changes the slope by a small share of its peak, where a triangle would reverse it
    assert np.max(np.abs(np.diff(slopes))) <= 0.1 * peak


def test_flat_parts_at_both_levels_and_whole_periods(corner):
    times, levels = np.array(wave(corner.vdd)).T
    for period in range(RUN_IN + 1):
        start = period * PERIOD
        low = (times > start) & (times < start + FLAT)
        high = (times > start + FLAT + SLOPE) & (times < start + 2 * FLAT + SLOPE)
        assert not low.any() and not high.any()
        assert np.interp(start + FLAT, times, levels) == pytest.approx(0)
        assert np.interp(start + FLAT + SLOPE, times, levels) == pytest.approx(corner.vdd)

    periods = RUN_IN + 1
    assert (len(times) - 1) % periods == 0
    period_times = times[1:].reshape(periods, -1)
    assert np.allclose(np.diff(period_times, axis=0), PERIOD, rtol=0, atol=1e-15)
    assert np.allclose(np.diff(levels[1:].reshape(periods, -1), axis=0), 0, atol=1e-12)


def test_the_windows_follow_the_measured_period(corner):
    times, levels = np.array(wave(corner.vdd)).T
    found = {window["name"]: (window["start"], window["end"]) for window in windows()}
    assert found["rise"][0] >= RUN_IN * PERIOD
    for name in ("rise", "fall"):
        start, end = found[name]
        assert end - start == pytest.approx(SLOPE)
        ends = sorted([np.interp(start, times, levels), np.interp(end, times, levels)])
        assert ends == pytest.approx([0, corner.vdd])
    for name in ("low", "high", "after"):
        early, late = found[f"{name}_early"], found[f"{name}_late"]
        assert early[1] == late[0] and late[0] - early[0] == pytest.approx(late[1] - late[0])
        assert not ((times > early[0]) & (times < late[1])).any()
    assert found["after_late"][1] == pytest.approx(found["fall"][1] + FLAT)


def test_the_deck_takes_the_core_input_set(corner, netlist):
    ports = cell_ports(netlist, "sg13g2_IOPadTriOut4mA")
    deck = periodic_deck("sg13g2_IOPadTriOut4mA", "c2p_en", ports, corner, netlist)
    assert options.CORE_INPUT.option_line in deck.splitlines()
    step = options.CORE_INPUT.floor
    stop = float(re.search(rf"(?m)^tran {step:g} (\S+) 0 {step:g}$", deck).group(1))
    assert stop >= max(window["end"] for window in windows())
    assert deck.count(".option ") == 1 and "set num_threads=1" in deck
    assert "vc2p c2p 0 0" in deck.splitlines()
    assert not re.search(r"(?m)^v\w* pad ", deck)


def test_the_other_core_input_is_run_at_both_levels(corner, netlist):
    ports = cell_ports(netlist, "sg13g2_IOPadTriOut4mA")
    assert side_settings("sg13g2_IOPadTriOut4mA", "c2p", ports, corner) == [{"c2p_en": 0.0}, {"c2p_en": corner.vdd}]
    assert side_settings("sg13g2_IOPadTriOut4mA", "c2p_en", ports, corner) == [{"c2p": 0.0}, {"c2p": corner.vdd}]
    assert side_settings("sg13g2_IOPadOut16mA", "c2p", cell_ports(netlist, "sg13g2_IOPadOut16mA"), corner) == [{}]
    deck = periodic_deck("sg13g2_IOPadTriOut4mA", "c2p", ports, corner, netlist, {"c2p_en": corner.vdd})
    assert f"vc2p_en c2p_en 0 {corner.vdd:g}" in deck.splitlines()


def test_the_larger_mean_is_compared_in_either_order():
    low, high = Measured(25e-15, 26e-15), Measured(33e-15, 33.5e-15)
    assert larger([("c2p_en_low", low), ("c2p_en_high", high)]) == ("c2p_en_high", high)
    assert larger([("c2p_en_high", high), ("c2p_en_low", low)]) == ("c2p_en_high", high)
    assert larger([("c2p_en_low", low), ("c2p_en_high", Measured(26e-15, 25e-15))])[0] == "c2p_en_low"
    with pytest.raises(CoreCapacitanceError, match="no periodic run"):
        larger([])


def test_a_pin_the_netlist_lacks_fails(corner, netlist):
    with pytest.raises(CoreCapacitanceError, match="no port c2p_en"):
        periodic_deck("sg13g2_IOPadOut16mA", "c2p_en", cell_ports(netlist, "sg13g2_IOPadOut16mA"), corner, netlist)


# command

def test_a_library_without_the_netlist_hash_fails(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    cells = cells_file(netlist, tmp_path)
    code = main(["--corner", "nominal", "--lib", str(CASES / "core_capacitance_cells.lib"),
                 "--netlist", str(cells), "--out", str(tmp_path / "runs")])
    assert code == 1
    assert " = " not in capsys.readouterr().out


def cells_file(netlist, folder):
    cells = folder / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    return cells


def hashed(netlist, name, folder):
    library = folder / f"{name}.lib"
    library.write_text(f"/* SHA-256 {hashlib.sha256(netlist.read_bytes()).hexdigest()} */\n" + case(name))
    return library


def test_an_unknown_cell_fails_the_command(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    cells = cells_file(netlist, tmp_path)
    code = main(["--corner", "nominal", "--lib", str(hashed(netlist, "unknown_cell", tmp_path)),
                 "--netlist", str(cells), "--out", str(tmp_path / "runs")])
    assert code == 1
    output = capsys.readouterr()
    assert output.out == "" and "sg13g2_IOPadOut4mA is not one of the cells" in output.err


# ngspice

def test_c2p_agrees_with_charge_over_swing(corner, netlist, tmp_path):
    periodic = measure_periodic("sg13g2_IOPadOut16mA", "c2p", corner, netlist, tmp_path / "periodic")
    charge = measure_pin_capacitance("sg13g2_IOPadOut16mA", "c2p", corner, netlist, tmp_path / "charge")
    assert error_ratio(charge.rise, periodic.rise) <= 1
    assert error_ratio(charge.fall, periodic.fall) <= 1
    assert error_ratio(charge.mean, periodic.mean) <= 1


def test_c2p_en_agrees_with_charge_over_swing(corner, netlist, tmp_path):
    cell = "sg13g2_IOPadInOut30mA"
    periodic = measure_periodic(cell, "c2p_en", corner, netlist, tmp_path / "periodic")
    charge = measure_pin_capacitance(cell, "c2p_en", corner, netlist, tmp_path / "charge", {"c2p": 0})
    assert error_ratio(charge.rise, periodic.rise) <= 1
    assert error_ratio(charge.fall, periodic.fall) <= 1
    assert error_ratio(charge.mean, periodic.mean) <= 1


def test_a_missing_measure_fails(corner, netlist, tmp_path):
    deck = periodic_deck("sg13g2_IOPadOut16mA", "c2p", cell_ports(netlist, "sg13g2_IOPadOut16mA"), corner, netlist)
    lines = [line for line in deck.splitlines() if not line.startswith("meas tran after_late ")]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(CoreCapacitanceError, match="after_late"):
        run_periodic("\n".join(lines) + "\n", corner.vdd, tmp_path)


def test_a_failed_run_fails(corner, netlist, tmp_path):
    deck = periodic_deck("sg13g2_IOPadOut16mA", "c2p", cell_ports(netlist, "sg13g2_IOPadOut16mA"), corner, netlist)
    broken = re.sub(r"(?m)^(xdut .*) sg13g2_IOPadOut16mA$", r"\1 nokit_IOPadOut16mA", deck)
    assert broken != deck
    with pytest.raises(CoreCapacitanceError, match="failed"):
        run_periodic(broken, corner.vdd, tmp_path)


def test_the_command_prints_only_the_classes_it_has(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    cells = cells_file(netlist, tmp_path)
    code = main(["--corner", "nominal", "--lib", str(hashed(netlist, "femtofarad", tmp_path)),
                 "--netlist", str(cells), "--out", str(tmp_path / "runs")])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["c2p_worst_ratio"]

    # the made-up 30 fF lies far from the pin's own capacitance
    assert float(figures["c2p_worst_ratio"]) > 1
    for name in ("rise", "fall", "mean"):
        assert any(line.startswith(f"sg13g2_IOPadOut16mA c2p {name}: library 30.000 fF") for line in lines)
    assert (tmp_path / "runs" / "nominal" / "sg13g2_IOPadOut16mA_c2p" / "run.log").is_file()


def test_core_inputs_written_at_the_other_input_low_fail(corner, netlist, tmp_path):
    # with c2p_en high the latch behind c2p moves about a third more charge, so the values measured
    # with the other core input low lie far below the load the drive arcs see
    comparisons = check(case("low_state"), corner, netlist, tmp_path)
    ratios = worst_ratios(comparisons)
    assert ratios["c2p"] > 1 and ratios["c2p_en"] > 1
    assert {comparison.setting for comparison in comparisons} == {"c2p_en_high", "c2p_high"}


def test_an_unknown_corner_fails_on_one_line(tmp_path, capsys):
    assert main(["--corner", "nokit", "--lib", str(CASES / "core_capacitance_cells.lib"),
                 "--netlist", str(tmp_path / "cells.spice"), "--out", str(tmp_path / "runs")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.splitlines()) == 1 and "nokit" in output.err
