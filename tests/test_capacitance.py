import re
from pathlib import Path

import pytest

from trips import cli, kit, options
from trips.capacitance import (
    BALANCE_LIMIT,
    DC_PATH_LIMIT,
    RAMP,
    STATE_LIMIT,
    WINDOW,
    CapacitanceError,
    OppositeCharges,
    PinCapacitance,
    capacitance_deck,
    cell_instance,
    check_dc_path,
    check_states,
    driven_outputs,
    judged_charges,
    measure_instance,
    measure_pin_capacitance,
    run_capacitance,
    run_values,
    timing,
)
from trips.corners import get_corner
from trips.ngspice import run_pool

CASES = Path(__file__).parent / "cases"
PLAIN = 100e-15
TRI_OUT = "sg13g2_IOPadTriOut4mA"


@pytest.mark.parametrize("supply", ["vdd", "iovdd"])
def test_plain_capacitor(corner, netlist, tmp_path, supply):
    level = getattr(corner, supply)
    measured = measure_instance("cdut pin 0 100f", "pin", level, corner, netlist, tmp_path)
    for value in (measured.rise, measured.fall, measured.mean):
        assert value == pytest.approx(PLAIN, rel=0.01)


# a tail slower than the window is left out of the value by definition, and only the independent
# pad and core-input checks, which see the whole charge, can judge it (review finding R12)
@pytest.mark.parametrize("resistance, expected", [("10k", 199.6e-15), ("30k", 177.7e-15)])
def test_a_slow_rc_tail_beyond_the_window_is_left_out(corner, netlist, tmp_path, resistance, expected):
    instance = f"cdut pin 0 100f\ncslow slow 0 100f\nrslow pin slow {resistance}"
    measured = measure_instance(instance, "pin", corner.vdd, corner, netlist, tmp_path)
    assert measured.mean == pytest.approx(expected, rel=2e-3)


def test_leakage_is_the_current_of_the_operating_point(corner, netlist, tmp_path):
    # op takes the altered dc value of the pin source, not its pwl value at time 0, which is 0 V
    instance = "cdut pin 0 100f\nrleak pin 0 10meg"
    deck = capacitance_deck(instance, "pin", corner.vdd, corner, netlist)
    values = run_values(deck, "pin", tmp_path)
    assert values["low_dc"] == pytest.approx(0, abs=1e-15)
    assert values["high_dc"] == pytest.approx(corner.vdd / 10e6, rel=1e-3)
    measured = run_capacitance(deck, "pin", corner.vdd, tmp_path)
    assert measured.mean == pytest.approx(PLAIN, rel=0.01)


def test_garbled_instance_raises(corner, netlist, tmp_path):
    with pytest.raises(CapacitanceError, match="failed"):
        measure_instance("xdut pin 0 no_such_cell", "pin", corner.vdd, corner, netlist, tmp_path)


def test_deck_takes_the_capacitance_set(corner, netlist):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist)
    assert options.CAPACITANCE.option_line in deck.splitlines()
    step = options.CAPACITANCE.floor
    assert re.search(rf"(?m)^tran {step:g} \S+ 0 {step:g}$", deck)
    assert "set num_threads=1" in deck


def test_deck_integrates_the_ramp_and_the_window(corner, netlist):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist)
    times = timing()
    assert times["fall_start"] - times["rise_start"] == pytest.approx(RAMP + WINDOW)
    assert times["stop"] - times["fall_start"] == pytest.approx(RAMP + WINDOW)
    assert f"integ pin_current from={times['rise_start']:g} to={times['fall_start']:g}" in deck
    assert f"integ pin_current from={times['fall_start']:g} to={times['stop']:g}" in deck


# a value that is missing or garbled

HIGH_OUTPUT = {"high": {"pin": 1.2}}


@pytest.mark.parametrize("name, compared", [
    ("pin_fall_integral", None),
    ("pin_high_dc", None),
    ("pin_pin_high_op", HIGH_OUTPUT),
    ("pin_pin_high_tran", HIGH_OUTPUT),
])
def test_missing_value_raises(corner, netlist, tmp_path, name, compared):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist, compared=compared)
    lines = [line for line in deck.splitlines() if f'"{name} =' not in line]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(CapacitanceError, match=name):
        run_capacitance("\n".join(lines) + "\n", "pin", corner.vdd, tmp_path, compared=compared)


@pytest.mark.parametrize("name, compared", [("pin_low_dc", None), ("pin_pin_high_op", HIGH_OUTPUT)])
def test_garbled_value_raises(corner, netlist, tmp_path, name, compared):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist, compared=compared)
    garbled = re.sub(rf'"{name} = \S+"', f'"{name} = 1.0e-1x9"', deck)
    assert garbled != deck
    with pytest.raises(CapacitanceError, match="does not parse"):
        run_capacitance(garbled, "pin", corner.vdd, tmp_path, compared=compared)


# a leaky pin leaves a sliver of the other sign once its leakage is taken from the empty window
@pytest.mark.parametrize("instance", ["cdut pin 0 100f", "cdut pin 0 100f\nrleak pin vdd 10meg"])
def test_window_outside_run_raises(corner, netlist, tmp_path, instance):
    deck = capacitance_deck(instance, "pin", corner.vdd, corner, netlist)
    stop = timing()["stop"]
    moved = re.sub(r"(fall_integral integ pin_current) from=\S+ to=\S+",
                   rf"\1 from={2 * stop} to={3 * stop}", deck)
    assert moved != deck

    with pytest.raises(CapacitanceError, match="gave charges") as refusal:
        run_capacitance(moved, "pin", corner.vdd, tmp_path)
    assert not isinstance(refusal.value, OppositeCharges)


@pytest.mark.parametrize("rise, fall", [(1e-13, -1.01e-15), (-1.01e-15, 1e-13)])
def test_opposite_charges_of_comparable_size_stop_the_corner(rise, fall):
    with pytest.raises(OppositeCharges):
        judged_charges(printed(rise, fall), "run")


@pytest.mark.parametrize("rise, fall", [(1e-13, -0.99e-15), (-0.99e-15, 1e-13)])
def test_a_sliver_of_the_other_sign_is_a_plain_refusal(rise, fall):
    with pytest.raises(CapacitanceError, match="gave charges") as refusal:
        judged_charges(printed(rise, fall), "run")
    assert not isinstance(refusal.value, OppositeCharges)


def test_floating_side_pin_refused(corner, netlist, tmp_path):
    with pytest.raises(ValueError, match="c2p_en"):
        measure_pin_capacitance(TRI_OUT, "c2p", corner, netlist, tmp_path)


@pytest.mark.parametrize("cell, pin", [
    ("sg13g2_IOPadOut16mA", "c2p"),
    ("sg13g2_IOPadIn", "pad"),
])
def test_release_pins(corner, netlist, tmp_path, cell, pin):
    measured = measure_pin_capacitance(cell, pin, corner, netlist, tmp_path)
    assert 1e-15 < measured.mean < 1e-12

    # the pin returns to its starting state, so both edges move the same charge
    assert measured.rise == pytest.approx(measured.fall, rel=0.01)


# printed values of a run

def printed(rise, fall, low=0.0, high=0.0, **outputs):
    """Values of a run whose edges move the given charges over the given DC currents."""
    return {"rise_integral": rise + (low + high) / 2 * RAMP + high * WINDOW,
            "fall_integral": (low + high) / 2 * RAMP + low * WINDOW - fall,
            "low_dc": low, "high_dc": high, **outputs}


@pytest.mark.parametrize("rise, fall", [(100e-15, 99.1e-15), (99.1e-15, 100e-15)])
def test_edges_just_inside_the_balance_limit(rise, fall):
    assert judged_charges(printed(rise, fall), "run") == pytest.approx((rise, fall))


@pytest.mark.parametrize("rise, fall", [(100e-15, 98.9e-15), (98.9e-15, 100e-15)])
def test_edges_just_past_the_balance_limit(rise, fall):
    with pytest.raises(CapacitanceError, match="differ"):
        judged_charges(printed(rise, fall), "run")


@pytest.mark.parametrize("rise, fall", [(100e-15, -100e-15), (-100e-15, 100e-15)])
def test_charges_of_opposite_sign_are_their_own_refusal(rise, fall):
    with pytest.raises(OppositeCharges, match="gave charges"):
        judged_charges(printed(rise, fall), "run")


@pytest.mark.parametrize("rise, fall", [(0.0, 0.0), (-100e-15, -100e-15)])
def test_charges_that_are_not_positive_are_refused(rise, fall):
    with pytest.raises(CapacitanceError, match="gave charges") as refusal:
        judged_charges(printed(rise, fall), "run")
    assert not isinstance(refusal.value, OppositeCharges)


def test_leakage_is_interpolated_across_the_ramp():
    values = printed(100e-15, 100e-15, low=-2e-9, high=5e-9)
    assert judged_charges(values, "run") == pytest.approx((100e-15, 100e-15))


# DC path guard

INSIDE = 0.99 * DC_PATH_LIMIT
PAST = 1.01 * DC_PATH_LIMIT


@pytest.mark.parametrize("low, high, level", [
    (PAST, INSIDE, "low"), (INSIDE, PAST, "high"),
    (-PAST, INSIDE, "low"), (INSIDE, -PAST, "high"),
])
def test_dc_current_just_past_the_limit_is_refused(low, high, level):
    with pytest.raises(CapacitanceError, match=rf"A at its {level} level at the operating point, a DC path") as refusal:
        check_dc_path({"low": low, "high": high}, "run")
    assert str(refusal.value).count("level") == 1


@pytest.mark.parametrize("low, high", [(INSIDE, -INSIDE), (-INSIDE, INSIDE)])
def test_dc_current_just_inside_the_limit_is_accepted(low, high):
    check_dc_path({"low": low, "high": high}, "run")


def test_dc_path_past_the_limit_at_both_levels_names_both():
    with pytest.raises(CapacitanceError, match="low level and .* high level"):
        check_dc_path({"low": PAST, "high": -PAST}, "run")


@pytest.mark.parametrize("level", ["low", "high"])
def test_judged_run_with_a_dc_path_is_refused(level):
    currents = {"low": 0.0, "high": 0.0, level: PAST}
    with pytest.raises(CapacitanceError, match="DC path"):
        judged_charges(printed(100e-15, 100e-15, **currents), "run")


def test_opposite_charges_come_before_the_guard():
    with pytest.raises(OppositeCharges):
        judged_charges(printed(100e-15, -100e-15, high=PAST), "run")


def test_guard_comes_before_the_balance():
    with pytest.raises(CapacitanceError, match="DC path"):
        judged_charges(printed(100e-15, 90e-15, high=PAST), "run")


@pytest.mark.parametrize("c2p, level", [("low", "high"), ("high", "low")])
def test_driver_on_is_a_dc_path_where_it_fights_the_source(corner, netlist, tmp_path, c2p, level):
    side_pins = {"c2p_en": corner.vdd, "c2p": corner.vdd if c2p == "high" else 0}
    deck = capacitance_deck(cell_instance(TRI_OUT, "pad", side_pins), "pad", corner.iovdd, corner, netlist,
                            side_pins, name="pad")
    values = run_values(deck, "pad", tmp_path)
    other = "low" if level == "high" else "high"
    with pytest.raises(CapacitanceError, match=rf"at its {level} level") as refusal:
        check_dc_path({"low": values["low_dc"], "high": values["high_dc"]}, "run")
    assert f"{other} level" not in str(refusal.value)
    assert abs(values[f"{level}_dc"]) > 1e-3
    assert abs(values[f"{other}_dc"]) < 100e-9
    with pytest.raises(OppositeCharges, match="gave charges"):
        judged_charges(values, tmp_path)


# with the driver off the operating point leaves the floating pad where leakage puts it, not where
# the transient left it, and the state check cannot see that; the leakage of c2p_en does not follow it
def test_core_input_leakage_does_not_follow_a_floating_pad(corner, netlist, tmp_path):
    currents = []
    for tied in (False, True):
        side_pins = {"c2p": 0, **({"pad": 0} if tied else {})}
        deck = capacitance_deck(cell_instance(TRI_OUT, "c2p_en", side_pins), "c2p_en", corner.vdd, corner, netlist,
                                side_pins, name="c2p_en")
        currents.append(run_values(deck, "c2p_en", tmp_path / str(tied))["low_dc"])
    assert currents[0] == pytest.approx(currents[1], rel=1e-3)
    assert abs(currents[0]) < 1e-9


# operating point state

PAD_SWING = 3.3


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("operating, transient", [(0.0, (STATE_LIMIT + 0.01) * PAD_SWING),
                                                   ((STATE_LIMIT + 0.01) * PAD_SWING, 0.0)])
def test_operating_point_in_another_state_is_refused(level, operating, transient):
    values = {f"pad_{level}_op": operating, f"pad_{level}_tran": transient}
    with pytest.raises(CapacitanceError, match=f"operating point at the {level} level has pad"):
        check_states(values, {level: {"pad": PAD_SWING}}, "run")


@pytest.mark.parametrize("operating, transient", [(0.0, (STATE_LIMIT - 0.01) * PAD_SWING),
                                                   ((STATE_LIMIT - 0.01) * PAD_SWING, 0.0)])
def test_operating_point_within_half_the_swing_is_accepted(operating, transient):
    values = {"pad_low_op": operating, "pad_low_tran": transient, "pad_high_op": transient,
              "pad_high_tran": operating}
    check_states(values, {"low": {"pad": PAD_SWING}, "high": {"pad": PAD_SWING}}, "run")


def test_state_is_judged_after_the_balance():
    values = printed(100e-15, 90e-15, pad_high_op=0.0, pad_high_tran=PAD_SWING)
    with pytest.raises(CapacitanceError, match="differ"):
        judged_charges(values, "run", {"high": {"pad": PAD_SWING}})
    values = printed(100e-15, 100e-15, pad_high_op=0.0, pad_high_tran=PAD_SWING)
    with pytest.raises(CapacitanceError, match="operating point"):
        judged_charges(values, "run", {"high": {"pad": PAD_SWING}})


@pytest.mark.parametrize("cell, pin, side_pins, expected", [
    (TRI_OUT, "c2p", {"c2p_en": 0}, {"low": {}, "high": {}}),
    (TRI_OUT, "c2p", {"c2p_en": 1.2}, {"low": {"pad": 3.3}, "high": {"pad": 3.3}}),
    (TRI_OUT, "pad", {"c2p_en": 0, "c2p": 1.2}, {"low": {}, "high": {}}),
    ("sg13g2_IOPadInOut30mA", "c2p_en", {"c2p": 0}, {"low": {}, "high": {"p2c": 1.2, "pad": 3.3}}),
    ("sg13g2_IOPadInOut16mA", "pad", {"c2p_en": 0, "c2p": 0}, {"low": {"p2c": 1.2}, "high": {"p2c": 1.2}}),
    ("sg13g2_IOPadIn", "pad", {}, {"low": {"p2c": 1.2}, "high": {"p2c": 1.2}}),
    ("sg13g2_IOPadOut16mA", "c2p", {}, {"low": {"pad": 3.3}, "high": {"pad": 3.3}}),
])
def test_driven_outputs_are_compared(corner, cell, pin, side_pins, expected):
    assert driven_outputs(cell, pin, side_pins, corner) == expected


@pytest.mark.parametrize("pin, other", [("c2p", "c2p_en"), ("c2p_en", "c2p")])
def test_stacked_gate_pins_balance_after_a_first_cycle(corner, netlist, tmp_path, pin, other):
    # from the operating point the inner node of the decoder's gates kept part of the first edge's
    # charge, 1.2 % on c2p and 2.6 % on c2p_en of sg13g2_IOPadTriOut30mA at nominal
    measured = measure_pin_capacitance("sg13g2_IOPadTriOut30mA", pin, corner, netlist, tmp_path,
                                       side_pins={other: 0})
    assert abs(measured.rise - measured.fall) / measured.mean < 0.2 * BALANCE_LIMIT


# corners where the c2p current keeps a slow tail

def test_c2p_with_the_driver_enabled_at_burn_in(netlist, tmp_path):
    corner = get_corner("burn-in")
    measured = measure_pin_capacitance(TRI_OUT, "c2p", corner, netlist, tmp_path, side_pins={"c2p_en": corner.vdd})
    assert 1e-15 < measured.mean < 1e-12
    assert measured.rise == pytest.approx(measured.fall, rel=BALANCE_LIMIT)


def test_every_case_of_a_three_state_cell_at_150_c(netlist, tmp_path):
    corner = get_corner("hot", CASES / "corners_hot.toml")
    # the kit has no library at 150 C, and the pins are the same in every corner's library
    library = kit.read_kit_library(kit.kit_library_path(get_corner("nominal")).path)
    cases = [(pin, label, levels) for pin in cli.capacitance_pins(library, TRI_OUT)
             for label, levels in cli.side_levels(TRI_OUT, pin, corner).items()]
    assert len(cases) == 6
    jobs = [(cli.measured_case, (TRI_OUT, pin, corner, netlist, tmp_path / f"{pin}_{label}", levels, None))
            for pin, label, levels in cases]
    results = run_pool(jobs, workers=3)
    refused = [f"{pin} {label}: {result}" for (pin, label, _), result in zip(cases, results)
               if isinstance(result, CapacitanceError)]
    assert all("\n" not in line for line in refused)
    assert refused == []
    assert all(isinstance(result, PinCapacitance) and 1e-15 < result.mean < 1e-12 for result in results)
