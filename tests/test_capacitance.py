import re

import pytest

from trips import options
from trips.capacitance import (
    BALANCE_LIMIT,
    SETTLE,
    CapacitanceError,
    capacitance_deck,
    judged_charges,
    measure_instance,
    measure_pin_capacitance,
    run_capacitance,
    timing,
)


PLAIN = 100e-15


@pytest.mark.parametrize("supply", ["vdd", "iovdd"])
def test_plain_capacitor(corner, netlist, tmp_path, supply):
    level = getattr(corner, supply)
    measured = measure_instance("cdut pin 0 100f", "pin", level, corner, netlist, tmp_path)
    for value in (measured.rise, measured.fall, measured.mean):
        assert value == pytest.approx(PLAIN, rel=0.01)


def test_garbled_instance_raises(corner, netlist, tmp_path):
    with pytest.raises(CapacitanceError, match="failed"):
        measure_instance("xdut pin 0 no_such_cell", "pin", corner.vdd, corner, netlist, tmp_path)


def test_deck_takes_the_capacitance_set(corner, netlist):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist)
    assert options.CAPACITANCE.option_line in deck.splitlines()
    step = options.CAPACITANCE.floor
    assert re.search(rf"(?m)^tran {step:g} \S+ 0 {step:g}$", deck)
    assert "set num_threads=1" in deck


def test_missing_value_raises(corner, netlist, tmp_path):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist)
    lines = [line for line in deck.splitlines() if "pin_fall_integral" not in line]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(CapacitanceError, match="pin_fall_integral"):
        run_capacitance("\n".join(lines) + "\n", "pin", corner.vdd, tmp_path)


def test_window_outside_run_raises(corner, netlist, tmp_path):
    deck = capacitance_deck("cdut pin 0 100f", "pin", corner.vdd, corner, netlist)
    stop = timing()["stop"]
    moved = re.sub(r"(fall_integral integ pin_current) from=\S+ to=\S+",
                   rf"\1 from={2 * stop} to={3 * stop}", deck)
    assert moved != deck
    with pytest.raises(CapacitanceError, match="differ"):
        run_capacitance(moved, "pin", corner.vdd, tmp_path)


def test_floating_side_pin_refused(corner, netlist, tmp_path):
    with pytest.raises(ValueError, match="c2p_en"):
        measure_pin_capacitance("sg13g2_IOPadTriOut4mA", "c2p", corner, netlist, tmp_path)


@pytest.mark.parametrize("cell, pin", [
    ("sg13g2_IOPadOut16mA", "c2p"),
    ("sg13g2_IOPadIn", "pad"),
])
def test_release_pins(corner, netlist, tmp_path, cell, pin):
    measured = measure_pin_capacitance(cell, pin, corner, netlist, tmp_path)
    assert 1e-15 < measured.mean < 1e-12

    # the pin returns to its starting state, so both edges move the same charge
    assert measured.rise == pytest.approx(measured.fall, rel=0.01)


# edge balance

def balanced(rise, fall):
    """Printed values of a run with no leakage whose edges move the given charges."""
    return {"steady_low": 0.0, "steady_high": 0.0, "end_low": 0.0, "late_low": 0.0, "rise_integral": rise,
            "fall_integral": -fall}


@pytest.mark.parametrize("rise, fall", [(100e-15, 99.1e-15), (99.1e-15, 100e-15)])
def test_edges_just_inside_the_balance_limit(rise, fall):
    assert judged_charges(balanced(rise, fall), "run") == pytest.approx((rise, fall))


@pytest.mark.parametrize("rise, fall", [(100e-15, 98.9e-15), (98.9e-15, 100e-15)])
def test_edges_just_past_the_balance_limit(rise, fall):
    with pytest.raises(CapacitanceError, match="differ"):
        judged_charges(balanced(rise, fall), "run")


@pytest.mark.parametrize("pin, other", [("c2p", "c2p_en"), ("c2p_en", "c2p")])
def test_stacked_gate_pins_balance_after_a_first_cycle(corner, netlist, tmp_path, pin, other):
    # from the operating point the inner node of the decoder's gates kept part of the first edge's
    # charge, 1.2 % on c2p and 2.6 % on c2p_en of sg13g2_IOPadTriOut30mA at nominal
    measured = measure_pin_capacitance("sg13g2_IOPadTriOut30mA", pin, corner, netlist, tmp_path,
                                       side_pins={other: 0})
    assert abs(measured.rise - measured.fall) / measured.mean < 0.2 * BALANCE_LIMIT


@pytest.mark.parametrize("ohms", ["10k", "30k"])
def test_a_current_still_settling_after_the_falling_edge_is_refused(corner, netlist, tmp_path, ohms):
    # 100 fF behind a resistor keeps charging for several ns; the first cycle leaves the same tail
    # before the measured rising edge, so only a second low hold shows it
    instance = f"cdut pin 0 100f\nrtail pin tail {ohms}\nctail tail 0 100f"
    with pytest.raises(CapacitanceError, match="has not returned to its leakage"):
        measure_instance(instance, "pin", corner.vdd, corner, netlist, tmp_path)


@pytest.mark.parametrize("end, late, refused", [(0.0, 0.99e-3, False), (0.0, 1.01e-3, True),
                                                (0.99e-3, 0.99e-3, False), (1.01e-3, 1.01e-3, True)])
def test_drift_limit_just_inside_and_just_past(end, late, refused):
    # currents as shares of the falling charge per 5 ns
    fall = 100e-15
    values = balanced(fall, fall)
    values["end_low"] = end * fall / SETTLE
    values["late_low"] = late * fall / SETTLE
    values["fall_integral"] += values["end_low"] * SETTLE
    if refused:
        with pytest.raises(CapacitanceError, match="has not returned"):
            judged_charges(values, "run")
    else:
        judged_charges(values, "run")
