import re

import pytest

from trips import options
from trips.capacitance import RAMP, WINDOW, cell_instance, driven_outputs, measure_pin_capacitance, timing
from trips.charge_tail import (
    AGREEMENT_LIMIT,
    HOLDS,
    RESIDUAL_LIMIT,
    TAIL_FLOOR,
    ChargeTailError,
    EdgeTail,
    edge_tails,
    measured_tails,
    source_wave,
    tail_deck,
    tail_shares,
    tail_values,
    window_charges,
    worst_share,
)

TRI_OUT = "sg13g2_IOPadTriOut4mA"
PLAIN = "cdut pin 0 100f"


# one case of the cell at nominal

def test_share_of_c2p_with_c2p_en_high(corner, netlist, tmp_path):
    side_pins = {"c2p_en": corner.vdd}
    found = tail_shares(TRI_OUT, "c2p", side_pins, corner, netlist, tmp_path / "tail")
    measured = measure_pin_capacitance(TRI_OUT, "c2p", corner, netlist, tmp_path / "capacitance", side_pins)
    for edge, capacitance in (("rise", measured.rise), ("fall", measured.fall)):
        charge = capacitance * corner.vdd
        assert 1e-3 < found[edge].share < 5e-2
        assert found[edge].residual <= RESIDUAL_LIMIT
        assert found[edge].window == pytest.approx(charge, rel=AGREEMENT_LIMIT)
        assert found[edge].long_window == pytest.approx(charge, rel=AGREEMENT_LIMIT)


def test_tail_that_has_not_ended_fails(corner, netlist, tmp_path):
    side_pins = {"c2p_en": corner.vdd}
    instance = cell_instance(TRI_OUT, "c2p", side_pins)
    windows = window_charges(instance, "c2p", corner.vdd, corner, netlist, side_pins, TRI_OUT,
                             driven_outputs(TRI_OUT, "c2p", side_pins, corner), tmp_path / "window")
    holds = {"low": 100e-9, "high": 100e-9}
    deck = tail_deck(instance, "c2p", corner.vdd, corner, netlist, side_pins, name="c2p", holds=holds)
    with pytest.raises(ChargeTailError, match="has not ended"):
        measured_tails(deck, "c2p", holds, windows, tmp_path / "short")


# runs that fail or print no number

def test_failed_run_raises(corner, netlist, tmp_path):
    deck = tail_deck("xdut pin 0 no_such_cell", "pin", corner.vdd, corner, netlist)
    with pytest.raises(ChargeTailError, match="failed"):
        tail_values(deck, "pin", tmp_path)


@pytest.mark.parametrize("name", ["pin_fall_integral", "pin_high_dc", "pin_rise_tail", "pin_low_left"])
def test_missing_value_raises(corner, netlist, tmp_path, name):
    deck = tail_deck(PLAIN, "pin", corner.vdd, corner, netlist)
    lines = [line for line in deck.splitlines() if f'"{name} =' not in line]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(ChargeTailError, match=name):
        tail_values("\n".join(lines) + "\n", "pin", tmp_path)


@pytest.mark.parametrize("name", ["pin_fall_tail", "pin_high_left"])
def test_garbled_value_raises(corner, netlist, tmp_path, name):
    deck = tail_deck(PLAIN, "pin", corner.vdd, corner, netlist)
    garbled = re.sub(rf'"{name} = \S+"', f'"{name} = 1.0e-1x9"', deck)
    assert garbled != deck
    with pytest.raises(ChargeTailError, match="does not parse"):
        tail_values(garbled, "pin", tmp_path)


# the deck

def test_deck_takes_the_capacitance_set(corner, netlist):
    deck = tail_deck(PLAIN, "pin", corner.vdd, corner, netlist)
    assert options.CAPACITANCE.option_line in deck.splitlines()
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("level", ["low", "high"])
def test_hold_inside_the_window_is_refused(corner, netlist, level):
    with pytest.raises(ValueError, match=f"at the {level} level ends inside"):
        tail_deck(PLAIN, "pin", corner.vdd, corner, netlist, holds={**HOLDS, level: WINDOW})


def test_source_plays_the_capacitance_edges_first():
    wave = source_wave(1.2)
    times = [time for time, _ in wave]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    levels = dict(wave)
    production = timing()
    for name in ("cycle_rise", "cycle_low", "rise_start", "fall_end"):
        assert levels[production[name]] == 0
    for name in ("cycle_high", "cycle_fall", "rise_end", "fall_start"):
        assert levels[production[name]] == 1.2
    assert times[-1] == pytest.approx(production["fall_end"] + HOLDS["low"] + production["rise_end"] + HOLDS["high"])


# judging the printed values

TAIL = 1e-15
CHARGE = 40e-15


def printed(rise_window=CHARGE, fall_window=CHARGE, rise_tail=TAIL, fall_tail=TAIL, high_left=0.0, low_left=0.0):
    """Values of a long run without leakage."""
    return {"rise_integral": rise_window, "fall_integral": -fall_window, "low_dc": 0.0, "high_dc": 0.0,
            "rise_tail": rise_tail, "fall_tail": fall_tail, "high_left": high_left, "low_left": low_left}


WINDOWS = {"rise": CHARGE, "fall": CHARGE}


def left_current(share_of_limit, level):
    return share_of_limit * RESIDUAL_LIMIT * TAIL / HOLDS[level]


def test_shares_of_a_judged_run():
    found = edge_tails(printed(rise_tail=0.2e-15, fall_tail=0.4e-15), HOLDS, WINDOWS, "run")
    assert found["rise"].share == pytest.approx(0.005)
    assert found["fall"].share == pytest.approx(0.01)


@pytest.mark.parametrize("level, edge", [("high", "rise"), ("low", "fall")])
@pytest.mark.parametrize("sign", [1, -1])
def test_residual_just_past_the_limit_fails(level, edge, sign):
    with pytest.raises(ChargeTailError, match=f"{edge} tail of .* has not ended"):
        edge_tails(printed(**{f"{level}_left": sign * left_current(1.01, level)}), HOLDS, WINDOWS, "run")


@pytest.mark.parametrize("level, edge", [("high", "rise"), ("low", "fall")])
@pytest.mark.parametrize("sign", [1, -1])
def test_residual_just_inside_the_limit_passes(level, edge, sign):
    found = edge_tails(printed(**{f"{level}_left": sign * left_current(0.99, level)}), HOLDS, WINDOWS, "run")
    assert found[edge].residual == pytest.approx(0.99 * RESIDUAL_LIMIT)


@pytest.mark.parametrize("share_of_limit, fails", [(1.01, True), (0.99, False)])
def test_residual_of_a_vanishing_tail_is_judged_against_the_floor(share_of_limit, fails):
    left = share_of_limit * RESIDUAL_LIMIT * TAIL_FLOOR * CHARGE / HOLDS["high"]
    values = printed(rise_tail=1e-21, high_left=left)
    if fails:
        with pytest.raises(ChargeTailError, match="has not ended"):
            edge_tails(values, HOLDS, WINDOWS, "run")
    else:
        assert edge_tails(values, HOLDS, WINDOWS, "run")["rise"].residual == pytest.approx(0.99 * RESIDUAL_LIMIT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [1 + 1.01 * AGREEMENT_LIMIT, 1 - 1.01 * AGREEMENT_LIMIT])
def test_window_just_past_the_agreement_fails(edge, factor):
    with pytest.raises(ChargeTailError, match=f"{edge} window of the long run"):
        edge_tails(printed(**{f"{edge}_window": factor * CHARGE}), HOLDS, WINDOWS, "run")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [1 + 0.99 * AGREEMENT_LIMIT, 1 - 0.99 * AGREEMENT_LIMIT])
def test_window_just_inside_the_agreement_passes(edge, factor):
    found = edge_tails(printed(**{f"{edge}_window": factor * CHARGE}), HOLDS, WINDOWS, "run")
    assert found[edge].long_window == pytest.approx(factor * CHARGE)
    assert found[edge].window == CHARGE


@pytest.mark.parametrize("tail", ["rise_tail", "fall_tail"])
def test_zero_tail_fails(tail):
    with pytest.raises(ChargeTailError, match="exactly zero"):
        edge_tails(printed(**{tail: 0.0}), HOLDS, WINDOWS, "run")


def test_leakage_is_taken_off_the_windows():
    low, high = -2e-9, 5e-9
    values = printed()
    values.update(low_dc=low, high_dc=high,
                  rise_integral=CHARGE + (low + high) / 2 * RAMP + high * WINDOW,
                  fall_integral=(low + high) / 2 * RAMP + low * WINDOW - CHARGE)
    found = edge_tails(values, HOLDS, WINDOWS, "run")
    assert found["rise"].long_window == pytest.approx(CHARGE)
    assert found["fall"].long_window == pytest.approx(CHARGE)


# worst share

def tail_of(share):
    return EdgeTail(CHARGE, CHARGE, share * CHARGE, 0.0)


@pytest.mark.parametrize("first, second", [(0.008, 0.009), (0.009, 0.008)])
def test_worst_share_is_the_greater(first, second):
    share, case = worst_share([("a", tail_of(first)), ("b", tail_of(second))])
    assert share == pytest.approx(0.009)
    assert case == ("a" if first > second else "b")


@pytest.mark.parametrize("first, second", [(0.008, -0.009), (-0.009, 0.008)])
def test_worst_share_is_taken_by_size(first, second):
    share, _ = worst_share([("a", tail_of(first)), ("b", tail_of(second))])
    assert share == pytest.approx(-0.009)
