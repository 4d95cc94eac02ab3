import json
import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from trips import characterise, decks, kit, ngspice, options
from trips.cells import make_arc, subckt_ports_cached
from trips.characterise import Counter, characterise_arc, retry_point, simulate_points, table_record
from trips.corners import get_corner
from trips.ngspice import run_deck, run_pool

ACTIVE_HIGH = "c2p_en'"
ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"


@pytest.fixture(scope="module")
def receive():
    return make_arc("sg13g2_IOPadIn", "receive")


def receive_deck(arc, corner, netlist, points):
    return decks.transition_deck(arc, corner, netlist, subckt_ports_cached(arc.cell), points)


def expected(points, family="receive"):
    return {point.name: decks.point_expected(point.name, family) for point in points}


# retries

def failed(point, reason, step_retries=0):
    return retry_point(point, point, reason, step_retries, "receive")


def test_retry_runs_at_the_finer_set_then_at_the_reference():
    chosen = options.chosen("receive")
    point = decks.Point.with_options("p3", 2.4e-9, 0.24e-12, chosen, 0.5e-9, hold=3e-9)

    first, count = failed(point, "timestep too small")
    assert count == 1
    assert first.options == options.finer(chosen)
    assert first.max_step == pytest.approx(options.finer(chosen).max_step(0.5e-9))
    assert first.max_step < point.max_step
    assert first.edge_shift == pytest.approx(first.max_step / 3)
    assert (first.name, first.slew, first.load, first.hold, first.scale) == (
        point.name, point.slew, point.load, point.hold, point.scale)

    second, count = retry_point(first, point, "timestep too small", count, "receive")
    assert count == 2
    assert second.options == options.REFERENCE_RETRY
    assert second.max_step == pytest.approx(options.REFERENCE_RETRY.max_step(0.5e-9))
    assert second.edge_shift == pytest.approx(second.max_step / 3)


@pytest.mark.parametrize("reason", ["Error: measure  out_fall  when(WHEN) : out of interval",
                                    "p2c did not settle before the next edge (1.19 V and 0 V)"])
def test_a_point_that_did_not_settle_gets_a_longer_hold(reason):
    point = decks.Point("p3", 2.4e-9, 0.24e-12, 8e-12, hold=3e-9)
    longer, count = failed(point, reason)
    assert count == 0
    assert longer.hold == pytest.approx(2 * point.hold)
    assert (longer.max_step, longer.edge_shift) == (point.max_step, point.edge_shift)


def test_last_retry_completes_where_the_reference_step_stopped(receive, corner, netlist, tmp_path):
    # sg13g2_IOPadIn at 3.5 ns and 0.24 pF, whose 4.375 ns pad ramp stopped at a fixed 0.4 ps
    point = decks.Point.with_options("p0", 3.5e-9, 0.24e-12, options.chosen("receive"), 0.5e-9, hold=6e-9)
    first, count = failed(point, "timestep too small")
    last, _ = retry_point(first, point, "timestep too small", count, "receive")
    values = simulate_points(receive, corner, netlist, subckt_ports_cached(receive.cell), [last], tmp_path, None,
                             Counter(), 1, retries=0)
    assert values[(3.5e-9, 0.24e-12)]["cell_fall"] > 0


def test_retry_deck_carries_step_and_edge(receive, corner, tmp_path):
    chosen = decks.Point.with_options("p0", 0.12e-9, 0.024e-12, options.chosen("receive"), hold=1e-9)
    point, _ = failed(chosen, "timestep too small")
    finer = options.finer(options.chosen("receive"))
    step = finer.max_step(0.12e-9)
    deck = receive_deck(receive, corner, tmp_path / "sg13g2_io.sp", [point])

    assert re.search(r"^option (.*)$", deck, re.MULTILINE).group(1) == finer.options
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert float(tran.group(1)) == pytest.approx(step)
    assert float(tran.group(3)) == pytest.approx(step)

    wave = re.search(r"^alter @vin\[pwl\] = \[ (.*) \]$", deck, re.MULTILINE)
    rise_start = float(wave.group(1).split()[2])
    assert rise_start == pytest.approx(decks.EDGE_START + step / 3)


# step and hold rules

@pytest.mark.parametrize("family", ["drive", "receive", "enable", "disable"])
def test_step_is_the_floor_just_inside_its_limit_and_grows_just_past_it(family):
    chosen = options.chosen(family)
    limit = chosen.floor / chosen.share
    assert chosen.max_step(0.99 * limit, 10e-9) == chosen.floor
    assert chosen.max_step(1.01 * limit, 10e-9) == pytest.approx(1.01 * chosen.floor)
    assert chosen.max_step(10e-9, 0.99 * limit) == chosen.floor
    assert chosen.max_step(10e-9, 1.01 * limit) == pytest.approx(1.01 * chosen.floor)


def test_step_follows_the_smaller_time_scale_in_either_order():
    # a slow ramp into a fast output, and a fast ramp into a slow output
    chosen = options.chosen("receive")
    assert chosen.max_step(3.5e-9, 0.4e-9) == pytest.approx(chosen.share * 0.4e-9)
    assert chosen.max_step(0.4e-9, 3.5e-9) == pytest.approx(chosen.share * 0.4e-9)


def test_hold_covers_a_delay_that_does_not_depend_on_load():
    # a disable delay of 3.45 ns beside a 0.74 ns pad transition
    hold = decks.point_hold(0.02e-9, 3.45e-9, 0.74e-9)
    assert hold > 3.45e-9 + math.log(200) * 0.74e-9 / math.log(9)


def test_expectation_is_linear_in_load_and_held_beyond_the_ends():
    expectation = characterise.Expectation((1e-12, 15e-12), (1e-9, 3e-9), (0.4e-9, 3e-9), (0.5e-9, 3.2e-9))
    assert expectation.at(8e-12) == pytest.approx((2e-9, 1.7e-9, 1.85e-9))
    assert expectation.at(20e-12) == pytest.approx((3e-9, 3e-9, 3.2e-9))
    point = expectation.point("drive", "p0", 2.5e-9, 8e-12)
    assert point.options == options.chosen("drive")
    assert point.scale == pytest.approx(1.7e-9)
    assert point.max_step == pytest.approx(options.chosen("drive").max_step(1.7e-9))
    assert point.hold == pytest.approx(decks.point_hold(2.5e-9, 2e-9, 1.85e-9))


def test_expectation_takes_the_slower_delay_and_both_transitions():
    values = [{"cell_rise": 2e-9, "cell_fall": 1e-9, "rise_transition": 0.3e-9, "fall_transition": 0.6e-9},
              {"cell_rise": 3e-9, "cell_fall": 4e-9, "rise_transition": 0.9e-9, "fall_transition": 0.7e-9}]
    expectation = characterise.Expectation.from_values((1e-12, 2e-12), values)
    assert expectation.delay == (2e-9, 4e-9)
    assert expectation.fast == (0.3e-9, 0.7e-9)
    assert expectation.slow == (0.6e-9, 0.9e-9)


# settle level

@pytest.mark.parametrize("share, settled", [(0.99e-3, True), (1.01e-3, False)])
def test_settle_level_just_inside_and_just_past(receive, corner, share, settled):
    swing = corner.vdd
    for values in ({"p0_settled_high": swing * (1 - share), "p0_settled_low": 0.0},
                   {"p0_settled_high": swing, "p0_settled_low": swing * share}):
        reason = characterise.settle_failure(receive, corner, "p0", values)
        assert (reason is None) == settled
        assert settled or characterise.hold_failure(reason)


# enable and disable windows

def enable_levels(corner, floated_low=0.0, settled_high=None, floated_high=None, settled_low=0.0,
                  drift_low=0.0, drift_high=0.0):
    swing = corner.iovdd
    return {"p0_floated_low": floated_low, "p0_settled_high": swing if settled_high is None else settled_high,
            "p0_floated_high": swing if floated_high is None else floated_high, "p0_settled_low": settled_low,
            "p0_drift_low": drift_low, "p0_drift_high": drift_high}


def enable_arc():
    return make_arc("sg13g2_IOPadTriOut30mA", "enable", ACTIVE_HIGH)


def test_pad_at_the_rails_before_the_edges_is_accepted(corner):
    assert characterise.settle_failure(enable_arc(), corner, "p0", enable_levels(corner)) is None


@pytest.mark.parametrize("share, at_rail", [(0.99e-3, True), (1.01e-3, False)])
def test_start_level_just_inside_and_just_past_on_both_sides_of_each_rail(corner, share, at_rail):
    # the disabled driver's gates once left pad 85 mV beyond iovdd, so beyond the rail counts too
    swing = corner.iovdd
    offset = share * swing
    for values in (enable_levels(corner, floated_low=offset), enable_levels(corner, floated_low=-offset),
                   enable_levels(corner, floated_high=swing - offset),
                   enable_levels(corner, floated_high=swing + offset)):
        reason = characterise.settle_failure(enable_arc(), corner, "p0", values)
        assert (reason is None) == at_rail, values
        assert at_rail or ("not at the rail" in reason and characterise.release_failure(reason)
                           and not characterise.hold_failure(reason))


def test_the_level_an_early_release_left_is_refused(corner):
    # sg13g2_IOPadInOut30mA at nominal with its pull released 1 ns after the disable sat at 3.3833 V
    reason = characterise.settle_failure(enable_arc(), corner, "p0", enable_levels(corner, floated_high=3.3833))
    assert characterise.release_failure(reason)


@pytest.mark.parametrize("share, still", [(0.99e-3, True), (1.01e-3, False)])
def test_drift_after_the_release_just_inside_and_just_past(corner, share, still):
    swing = corner.iovdd
    for values in (enable_levels(corner, drift_low=share * swing), enable_levels(corner, drift_low=-share * swing),
                   enable_levels(corner, drift_high=share * swing),
                   enable_levels(corner, drift_high=-share * swing)):
        reason = characterise.settle_failure(enable_arc(), corner, "p0", values)
        assert (reason is None) == still, values
        assert still or ("moved after the pull" in reason and characterise.release_failure(reason))


def test_unsettled_pad_is_a_hold_failure_before_a_release_failure(corner):
    # a pad that never reached the rail cannot start from it either; the hold must grow first
    arc = make_arc("sg13g2_IOPadTriOut4mA", "enable", ACTIVE_HIGH)
    values = enable_levels(corner, settled_high=3.29, floated_high=3.29)
    reason = characterise.settle_failure(arc, corner, "p0", values)
    assert characterise.hold_failure(reason) and not characterise.release_failure(reason)


def test_enable_levels_need_every_check(corner):
    values = enable_levels(corner)
    del values["p0_drift_high"]
    with pytest.raises(KeyError):
        characterise.settle_failure(enable_arc(), corner, "p0", values)


def disable_levels(high=1e-9, steady=0.0, low=-1e-9):
    return {"p0_released_high": high, "p0_steady_low": steady, "p0_released_low": low}


@pytest.mark.parametrize("share, released", [(0.99e-2, True), (1.01e-2, False)])
def test_driver_current_just_inside_and_just_past_one_percent(corner, share, released):
    arc = make_arc("sg13g2_IOPadTriOut30mA", "disable", ACTIVE_HIGH)
    for values in (disable_levels(high=share), disable_levels(low=-share), disable_levels(low=share)):
        reason = characterise.settle_failure(arc, corner, "p0", values)
        assert (reason is None) == released
        assert released or characterise.hold_failure(reason)


@pytest.mark.parametrize("share, steady", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_driver_current_steady_before_the_edge(corner, share, steady):
    arc = make_arc("sg13g2_IOPadTriOut30mA", "disable", ACTIVE_HIGH)
    reason = characterise.settle_failure(arc, corner, "p0", disable_levels(steady=share))
    assert (reason is None) == steady
    assert steady or characterise.release_failure(reason)


def test_release_failure_doubles_the_release_only():
    point = decks.Point("p3", 0.17e-9, 1e-12, 8e-12, hold=3e-9)
    longer, count = retry_point(point, point, "pad was not at the rail when c2p_en rose (0 V and 3.35 V)", 0,
                                "enable")
    assert count == 0
    assert longer.release == pytest.approx(2 * decks.RELEASE)
    assert characterise.release_failure("pad moved after the pull was released (by 0.004 V before c2p_en rose)")
    assert (longer.hold, longer.max_step, longer.edge_shift) == (point.hold, point.max_step, point.edge_shift)
    again, _ = retry_point(longer, point, "driver current was not steady", 0, "disable")
    assert again.release == pytest.approx(4 * decks.RELEASE)


@pytest.mark.parametrize("family", ["enable", "disable"])
def test_measured_edges_follow_their_windows(family):
    point = decks.Point("p0", 0.64e-9, 3e-12, 10e-12, hold=4e-9, release=5e-9)
    timing = point.timing(family)
    ramp = 0.64e-9 / 0.8
    assert timing["first_end"] - timing["first_start"] == pytest.approx(ramp)
    assert timing["second_end"] - timing["second_start"] == pytest.approx(ramp)
    if family == "enable":
        assert timing["first_start"] - timing["first_off"] == pytest.approx(5e-9)
        assert timing["second_off"] - timing["first_end"] == pytest.approx(4e-9)
        assert timing["second_start"] - timing["second_off"] == pytest.approx(5e-9)
        assert timing["first_off"] < timing["first_data"] < timing["first_start"]
        assert timing["second_off"] < timing["second_data"] < timing["second_start"]
        for edge in ("first", "second"):
            assert timing[f"{edge}_pull_on"] - timing[f"{edge}_off"] == pytest.approx(decks.PULL_RAMP)
            assert timing[f"{edge}_pull_off"] - timing[f"{edge}_pull_release"] == pytest.approx(decks.PULL_RAMP)
            assert timing[f"{edge}_start"] - timing[f"{edge}_pull_off"] == pytest.approx(decks.PULL_GAP)
            assert timing[f"{edge}_pull_on"] < timing[f"{edge}_data"] < timing[f"{edge}_pull_release"]
    else:
        assert timing["data"] - timing["first_end"] == pytest.approx(4e-9)
        assert timing["second_start"] - timing["second_on"] == pytest.approx(5e-9)
        assert timing["second_on"] < timing["steady_check"] < timing["second_start"]
    assert timing["settle_check"] - timing["second_end"] == pytest.approx(0.99 * 4e-9)


def test_a_longer_release_holds_the_pull_longer():
    point = decks.Point("p0", 0.17e-9, 1e-12, 0.17e-9, hold=5e-9)
    longer, _ = retry_point(point, point, "pad was not at the rail when c2p_en rose", 0, "enable")
    before, after = point.timing("enable"), longer.timing("enable")
    for edge in ("first", "second"):
        assert after[f"{edge}_pull_on"] - after[f"{edge}_off"] == pytest.approx(decks.PULL_RAMP)
        assert after[f"{edge}_start"] - after[f"{edge}_pull_off"] == pytest.approx(decks.PULL_GAP)
        held = after[f"{edge}_pull_release"] - after[f"{edge}_pull_on"]
        assert held - (before[f"{edge}_pull_release"] - before[f"{edge}_pull_on"]) == pytest.approx(decks.RELEASE)


@pytest.mark.parametrize("load, siemens", [(1e-12, 4.3333e-3), (10e-12, 34.333e-3)])
def test_pull_conductance_follows_the_load(load, siemens):
    assert decks.pull_conductance(load) == pytest.approx(siemens, rel=1e-4)


def test_enable_deck_ramps_each_pull_between_the_disable_and_the_edge(corner, tmp_path):
    point = decks.Point.with_options("p0", 0.17e-9, 2e-12, options.chosen("enable"), hold=5e-9)
    deck = decks.transition_deck(enable_arc(), corner, tmp_path / "sg13g2_io.sp",
                                 subckt_ports_cached("sg13g2_IOPadTriOut30mA"), [point])
    assert "bpull_low pad iovss i=v(pull_low)*(v(pad)-v(iovss))" in deck
    assert "bpull_high pad iovdd i=v(pull_high)*(v(pad)-v(iovdd))" in deck
    timing = point.timing("enable")
    siemens = decks.pull_conductance(2e-12)
    for source, edge in (("vpull_low", "first"), ("vpull_high", "second")):
        wave = re.search(rf"^alter @{source}\[pwl\] = \[ (.*) \]$", deck, re.MULTILINE).group(1)
        corners = [float(number) for number in wave.split()]
        wanted = [0, 0, timing[f"{edge}_off"], 0, timing[f"{edge}_pull_on"], siemens,
                  timing[f"{edge}_pull_release"], siemens, timing[f"{edge}_pull_off"], 0]
        assert corners == pytest.approx(wanted, rel=1e-8)
    # the high level is sampled as its pull starts to ramp on, from zero
    sample = re.search(r"^meas tran settled_high find v\(pad\) at=(\S+)$", deck, re.MULTILINE).group(1)
    assert float(sample) == pytest.approx(timing["second_off"])
    for name, edge in (("early_low", "first"), ("early_high", "second")):
        sample = re.search(rf"^meas tran {name} find v\(pad\) at=(\S+)$", deck, re.MULTILINE).group(1)
        assert float(sample) == pytest.approx(timing[f"{edge}_pull_off"])


def test_disable_deck_senses_the_termination_current(corner, tmp_path):
    arc = make_arc("sg13g2_IOPadTriOut30mA", "disable", ACTIVE_HIGH)
    point = decks.Point.with_options("p0", 0.1e-9, 2e-12, options.chosen("disable"), hold=4e-9)
    deck = decks.transition_deck(arc, corner, tmp_path / "sg13g2_io.sp", subckt_ports_cached(arc.cell), [point])
    assert f"vterm pad 0 {decks.spice_number(corner.iovdd / 2)}" in deck
    assert "let drive = i(vterm)" in deck
    assert "let cell_fall = high_ten - in_fall" in deck and "let cell_rise = low_ten - in_rise" in deck


def test_disable_runs_each_slew_once_and_writes_it_at_every_load(monkeypatch, corner, tmp_path):
    arc = make_arc("sg13g2_IOPadTriOut30mA", "disable", ACTIVE_HIGH)
    runs = []

    def fake(arc, corner, netlist, ports, points, folder, cache_dir, counter, cores, retries=2):
        runs.append([(point.slew, point.load) for point in points])
        return {(point.slew, point.load): {"cell_rise": point.slew + 1e-9, "rise_transition": 0.5e-9,
                                           "cell_fall": point.slew + 2e-9, "fall_transition": 1e-9}
                for point in points}

    monkeypatch.setattr(characterise, "simulate_points", fake)
    grid = ([0.02e-9, 0.5e-9, 2.5e-9], [1e-12, 4e-12, 10e-12])
    result = characterise_arc(arc, corner, tmp_path / "sg13g2_io.sp", ("vss",), grid, tmp_path, None, Counter(), 4)
    assert result.miss is None
    assert runs[0] == [(0.02e-9, 1e-12)]
    assert runs[1] == [(0.02e-9, 1e-12), (0.5e-9, 1e-12), (2.5e-9, 1e-12)]
    assert all(load == 1e-12 for run in runs for _, load in run)
    for row in result.table.values("cell_fall"):
        assert len(set(row)) == 1


def test_settle_check_needs_both_levels(receive, corner):
    with pytest.raises(KeyError):
        characterise.settle_failure(receive, corner, "p0", {"p0_settled_high": corner.vdd})


# cores

def test_default_cores_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 3})
    assert ngspice.available_cores() == 2


# split over decks

def names(groups):
    return [[point.name for point in group] for group in groups]


def planned(count):
    return [decks.Point(f"p{index}", 1e-10, 1e-12, 2e-12) for index in range(count)]


def test_a_step_with_fewer_points_than_the_floor_stays_one_deck():
    floor = characterise.DECK_FLOOR["receive"]
    assert names(characterise.deck_groups(planned(floor - 1), 8, floor)) == [
        [f"p{index}" for index in range(floor - 1)]]
    assert len(characterise.deck_groups(planned(2 * floor - 1), 8, floor)) == 1
    assert len(characterise.deck_groups(planned(2 * floor), 8, floor)) == 2


def test_split_deals_points_in_turn_and_keeps_the_floor():
    groups = characterise.deck_groups(planned(42), 8, 3)
    assert len(groups) == 8
    assert min(len(group) for group in groups) >= 3
    assert names(groups)[0][:3] == ["p0", "p8", "p16"]
    assert sorted(name for group in names(groups) for name in group) == sorted(f"p{index}" for index in range(42))
    # the split depends on the points and the core count only
    assert names(characterise.deck_groups(planned(42), 8, 3)) == names(groups)
    assert len(characterise.deck_groups(planned(42), 4, 3)) == 4
    assert len(characterise.deck_groups(planned(7), 8, 3)) == 2


def garbling_run(garbled, seen):
    """A stand-in for run_deck that prints every value, with one point's cell_fall garbled."""
    def fake(deck, folder, seconds, expected, cache_dir=None):
        seen.append(sorted(expected))
        lines = []
        for name, wanted in expected.items():
            lines.append(f"trips point {name}")
            for value_name in wanted:
                value = "1.2" if "settled_high" in value_name else "0" if "settled_low" in value_name else "1e-10"
                if name == garbled and value_name.endswith("cell_fall"):
                    value = "1.0e-1O"
                lines.append(f"{value_name} = {value}")
        values, failures, failure = ngspice.parse_log("\n".join(lines), expected)
        return ngspice.RunResult(Path(folder), "", values, failure, failures)
    return fake


def test_a_garbled_value_in_a_split_deck_fails_its_own_point_only(receive, corner, monkeypatch, tmp_path):
    seen = []
    monkeypatch.setitem(characterise.DECK_FLOOR, "receive", 3)
    monkeypatch.setattr(characterise, "run_deck", garbling_run("p4", seen))
    points = [decks.Point.with_options(f"p{index}", 1e-10 * (index + 1), 1e-13, options.chosen("receive"), hold=1e-9)
              for index in range(9)]
    with pytest.raises(characterise.PointFailure) as failure:
        simulate_points(receive, corner, "net.sp", (), points, tmp_path, None, Counter(), 3)
    assert "does not parse" in failure.value.reason
    assert failure.value.point == (points[4].slew, points[4].load)
    # three decks of three on the first try, then the one point on its own twice
    assert [len(names) for names in seen] == [3, 3, 3, 1, 1]
    assert seen[3:] == [["p4"], ["p4"]]


def test_a_point_from_a_retry_set_is_recorded_with_its_set(receive, corner, monkeypatch, tmp_path):
    runs = []

    def fake(deck, folder, seconds, expected, cache_dir=None):
        runs.append(folder)
        if len(runs) == 1:
            return ngspice.RunResult(Path(folder), "", {}, None, {"p0": "timestep too small"})
        return garbling_run(None, [])(deck, folder, seconds, expected, cache_dir)

    monkeypatch.setattr(characterise, "run_deck", fake)
    point = decks.Point.with_options("p0", 1e-10, 1e-13, options.chosen("receive"), hold=1e-9)
    counter = Counter()
    simulate_points(receive, corner, "net.sp", (), [point], tmp_path, None, counter, 1)
    assert counter.reruns == {receive.name: [{"slew": 1e-10, "load": 1e-13,
                                              "options": options.finer(options.chosen("receive")).describe(),
                                              "folder": str(tmp_path / "retry1" / "deck0")}]}


def test_a_missing_value_in_a_split_deck_fails_its_own_point_only(receive, corner, monkeypatch, tmp_path):
    calls = []

    def fake(deck, folder, seconds, expected, cache_dir=None):
        calls.append(sorted(expected))
        values = {name: {value_name: (1.2 if "settled_high" in value_name else 0.0 if "settled_low" in value_name
                                      else 1e-10) for value_name in wanted}
                  for name, wanted in expected.items()}
        failures = {}
        if "p7" in values and len(calls) <= 3:
            del values["p7"]
            failures["p7"] = "missing p7_cell_rise"
        return ngspice.RunResult(Path(folder), "", values, None, failures)

    monkeypatch.setitem(characterise.DECK_FLOOR, "receive", 3)
    monkeypatch.setattr(characterise, "run_deck", fake)
    points = [decks.Point.with_options(f"p{index}", 1e-10 * (index + 1), 1e-13, options.chosen("receive"), hold=1e-9)
              for index in range(9)]
    counter = Counter()
    results = simulate_points(receive, corner, "net.sp", (), points, tmp_path, None, counter, 3)
    assert len(results) == 9
    assert calls[3:] == [["p7"]]
    assert (counter.points, counter.first_try, counter.retried_points) == (9, 8, 1)


def test_split_and_unsplit_runs_agree(receive, corner, netlist, tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.DECK_FLOOR, "receive", 3)
    expectation = characterise.Expectation((0.024e-12, 0.24e-12), (0.2e-9, 0.4e-9), (0.05e-9, 0.3e-9),
                                           (0.06e-9, 0.32e-9))
    points = [expectation.point("receive", f"p{index}", slew, load)
              for index, (slew, load) in enumerate((slew, load) for slew in (0.12e-9, 0.6e-9, 3.5e-9)
                                                   for load in (0.024e-12, 0.24e-12))]
    ports = subckt_ports_cached(receive.cell)
    whole = simulate_points(receive, corner, netlist, ports, points, tmp_path / "whole", None, Counter(), 1)
    split = simulate_points(receive, corner, netlist, ports, points, tmp_path / "split", None, Counter(), 2)
    assert len(list((tmp_path / "split" / "first").iterdir())) == 2
    for key, values in whole.items():
        for quantity in decks.QUANTITIES:
            assert abs(values[quantity] - split[key][quantity]) <= 0.01e-12, (key, quantity)


# stall guard through the arc

def test_stalled_arc_is_a_listed_miss(receive, corner, netlist, tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.POINT_SECONDS, "receive", 1e-4)
    slews, loads = (0.12e-9, 1.2e-9), (0.024e-12, 0.24e-12)
    counter = Counter()
    result = characterise_arc(receive, corner, netlist, subckt_ports_cached(receive.cell), (slews, loads),
                              tmp_path, tmp_path / "cache", counter, 2)

    assert result.table is None
    assert result.miss.startswith(f"no number at {(slews[0], loads[0])}: stall guard")
    last = f"retry{characterise.PILOT_RETRIES}"
    folder = tmp_path / "runs" / "nominal" / "sg13g2_IOPadIn" / "receive" / "pilot" / last / "deck0"
    assert Path(result.folder) == folder
    assert (folder / "run.log").is_file()
    assert counter.ngspice_runs == characterise.PILOT_RETRIES + 1
    # the last retry runs at the reference set
    deck = (folder / "deck.sp").read_text()
    assert f"option {options.REFERENCE_RETRY.options}\n" in deck
    assert f"tran {decks.spice_number(options.REFERENCE_RETRY.max_step(slews[0]))} " in deck


# settling at the burn-in corner

def test_weak_driver_pilot_at_the_slow_corner_gets_its_expectation(netlist, tmp_path):
    # the pilot's starting hold of 9 ns at 10 pF is far short for this driver at burn-in
    corner = get_corner("burn-in")
    arc = make_arc("sg13g2_IOPadTriOut4mA", "drive")
    grid = kit.arc_grid(kit.read_kit_library(kit.kit_library_path(corner).path), arc)
    counter = Counter()
    expectation = characterise.pilot(arc, corner, netlist, subckt_ports_cached(arc.cell), grid, tmp_path, None,
                                     counter, 2)
    assert counter.retried_points >= 1
    assert expectation.slow[1] > expectation.slow[0] > 0


def test_slow_corner_drive_point_settles_on_the_first_try(netlist, tmp_path):
    # this point reached 2.983 V of 3.0 V before the falling edge with a hold fixed per family
    corner = get_corner("burn-in")
    arc = make_arc("sg13g2_IOPadOut16mA", "drive")
    ports = subckt_ports_cached(arc.cell)
    grid = kit.arc_grid(kit.read_kit_library(kit.kit_library_path(corner).path), arc)
    expectation = characterise.pilot(arc, corner, netlist, ports, grid, tmp_path / "pilot", None, Counter(), 2)
    point = expectation.point("drive", "p0", 0.1e-9, 12e-12)
    counter = Counter()
    values = simulate_points(arc, corner, netlist, ports, [point], tmp_path / "point", None, counter, 1)
    assert (counter.first_try, counter.retried_points) == (1, 0)
    assert set(values[(0.1e-9, 12e-12)]) == set(decks.QUANTITIES)


# substrate tie

@pytest.fixture(scope="module")
def substrate_logs(receive, corner, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("substrate")
    text = netlist.read_text()
    assert " 0 rppd " in text and " sub! " not in text
    floating = folder / "floating.sp"
    floating.write_text(text.replace(" 0 rppd ", " sub! rppd "))
    point = decks.Point.with_options("p0", 0.12e-9, 0.024e-12, options.chosen("receive"))
    seconds = characterise.POINT_SECONDS["receive"]
    tied_run, untied_run = run_pool([
        (run_deck, (receive_deck(receive, corner, netlist, [point]), folder / "tied", seconds, expected([point]))),
        (run_deck, (receive_deck(receive, corner, floating, [point]), folder / "untied", seconds,
                    expected([point]))),
    ], workers=2)
    return tied_run, untied_run


def test_tied_substrate_needs_no_gmin_stepping(substrate_logs):
    tied, _ = substrate_logs
    assert tied.ok, tied.failure or tied.point_failures
    notes = [line for line in tied.log.splitlines()
             if "singular matrix" in line.lower() or "gmin stepping" in line.lower()]
    assert notes == []


def test_untied_substrate_needs_gmin_stepping(substrate_logs):
    _, untied = substrate_logs
    log = untied.log.lower()
    assert "singular matrix" in log or "gmin stepping" in log


# stop time

def stop_phase(point, family):
    timing = point.timing(family)
    stop = float(decks.spice_number(timing["stop"]))
    fall_end = float(decks.spice_number(timing["last_corner"]))
    return ((stop - fall_end) / point.max_step) % 1


def test_stop_lies_a_quarter_step_past_the_last_corner():
    generator = random.Random(1)
    for _ in range(500):
        family = generator.choice(("drive", "receive", "enable", "disable"))
        option_set = options.retry_set(options.chosen(family), generator.choice((0, 1, 2)))
        slew = generator.uniform(0.02e-9, 3.5e-9)
        point = decks.Point.with_options("p0", slew, generator.uniform(0.02e-12, 15e-12), option_set,
                                         slew * generator.uniform(0.05, 1), edge_shift=generator.uniform(0, 2e-12))
        assert 0.2 < stop_phase(point, family) < 0.3


def test_stop_that_ended_in_timestep_too_small(receive, corner, netlist, tmp_path):
    # with the stop half a step past a whole number of steps after the last corner, this point
    # ended with "timestep too small" at the stop time, at the 2 ps floor of the set before the study
    before = options.BEFORE["receive"]
    point = decks.Point("p0", 0.400427e-9, 0.024e-12, before.floor, options=before)
    result = run_deck(receive_deck(receive, corner, netlist, [point]), tmp_path, 10, expected([point]))
    assert result.ok, result.failure or result.point_failures


def test_slow_corner_disable_point_gets_a_number_on_the_first_try(netlist, tmp_path):
    # the kit's 1Z delay of this point is 3.45 ns at every load against a 0.74 ns pad transition,
    # so a window from the pad's time constant alone ends before the driver has let go
    corner = get_corner("burn-in")
    arc = make_arc("sg13g2_IOPadTriOut30mA", "disable", ACTIVE_HIGH)
    ports = subckt_ports_cached(arc.cell)
    grid = kit.arc_grid(kit.read_kit_library(kit.kit_library_path(corner).path), arc)
    expectation = characterise.pilot(arc, corner, netlist, ports, grid, tmp_path / "pilot", None, Counter(), 1)
    point = expectation.point("disable", "p0", 0.02e-9, 1e-12)
    counter = Counter()
    values = simulate_points(arc, corner, netlist, ports, [point], tmp_path / "point", None, counter, 1)
    assert (counter.first_try, counter.retried_points) == (1, 0)
    assert values[(0.02e-9, 1e-12)]["cell_fall"] > 1e-9


def test_a_run_failure_voids_every_point_beside_a_failed_one(corner, tmp_path):
    arc = make_arc("sg13g2_IOPadIn", "receive")
    complete = {f"p0_{name}": 1e-10 for name in decks.QUANTITIES}
    complete.update({"p0_settled_high": corner.vdd, "p0_settled_low": 0.0})
    result = ngspice.RunResult(tmp_path, "", values={"p0": complete}, failure="Error: unknown model nmos_hv",
                               point_failures={"p1": "missing p1_cell_rise"})
    values, failures = characterise.point_values(arc, corner, ["p0", "p1"], result)
    assert values == {}
    assert failures == {"p0": "Error: unknown model nmos_hv", "p1": "missing p1_cell_rise"}


# enable start against a start from the operating point

ENABLE_CELL = "sg13g2_IOPadTriOut30mA"
ENABLE_SLEW, ENABLE_LOAD = 0.17e-9, 1e-12
# the reference edge follows the pull's ramp-off and gap
REFERENCE_START = 1e-9
EDGE_QUANTITIES = {"z1": ("cell_rise", "rise_transition"), "z0": ("cell_fall", "fall_transition")}
# the characteriser's own path, run inside a copy of the package with a planted bug
COPY_RUN = """
import json, sys
from trips import characterise, decks, options
from trips.cells import make_arc, subckt_ports_cached
from trips.corners import get_corner
arc = make_arc("{cell}", "enable", "{three_state}")
corner = get_corner(sys.argv[1])
point = decks.Point.with_options("p0", {slew!r}, {load!r}, options.chosen("enable"))
result = characterise.run_points(arc, corner, sys.argv[2], subckt_ports_cached(arc.cell), [point], sys.argv[3], None)
values, failures = characterise.point_values(arc, corner, ["p0"], result)
print(json.dumps({{"module": characterise.__file__, "printed": result.values.get("p0", {{}}),
                  "values": values.get("p0"), "failure": failures.get("p0")}}))
""".format(cell=ENABLE_CELL, three_state=ACTIVE_HIGH, slew=ENABLE_SLEW, load=ENABLE_LOAD)


def enable_point():
    return decks.Point.with_options("p0", ENABLE_SLEW, ENABLE_LOAD, options.chosen("enable"))


def reference_deck(corner, netlist):
    arc = enable_arc()
    environment = Environment(loader=FileSystemLoader(CASES), undefined=StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True)
    environment.filters["spice"] = decks.spice_number
    end = REFERENCE_START + ENABLE_SLEW / 0.8
    step = options.REFERENCE.max_step(ENABLE_SLEW)
    swing = corner.iovdd
    timing = {"start": REFERENCE_START, "end": end, "pull_release": REFERENCE_START - decks.PULL_GAP - decks.PULL_RAMP,
              "pull_off": REFERENCE_START - decks.PULL_GAP,
              "stop": decks.stop_time(end, enable_point().timing_hold("enable"), step)}
    edges = [{"name": "z1", "data": corner.vdd, "rail": 0.0, "sense": "rise", "first": 0.1 * swing,
              "last": 0.9 * swing, **timing},
             {"name": "z0", "data": 0.0, "rail": swing, "sense": "fall", "first": 0.9 * swing,
              "last": 0.1 * swing, **timing}]
    return environment.get_template("enable_reference.sp.j2").render(
        cell=arc.cell, related_pin=arc.related_pin, pin=arc.pin, data_pin="c2p", corner=corner,
        model_lines=decks.model_lines(corner), netlist=netlist, ports=subckt_ports_cached(arc.cell),
        load=ENABLE_LOAD, pull=decks.pull_conductance(ENABLE_LOAD), in_swing=corner.vdd, out_swing=swing,
        options=options.REFERENCE.options, max_step=step, edges=edges)


def run_reference(corner, netlist, folder):
    expected = {edge: [f"{edge}_delay", f"{edge}_transition", f"{edge}_start"] for edge in EDGE_QUANTITIES}
    result = run_deck(reference_deck(corner, netlist), folder, 60, expected)
    assert result.ok, result.failure or result.point_failures
    values = {}
    for edge, (delay, transition) in EDGE_QUANTITIES.items():
        values[delay] = result.values[edge][f"{edge}_delay"]
        values[transition] = result.values[edge][f"{edge}_transition"]
    return values


def run_enable_point(corner, netlist, folder):
    arc = enable_arc()
    result = characterise.run_points(arc, corner, netlist, subckt_ports_cached(arc.cell), [enable_point()], folder,
                                     None)
    values, failures = characterise.point_values(arc, corner, ["p0"], result)
    return result.values.get("p0", {}), values.get("p0"), failures.get("p0")


def run_patched_copy(patch, corner, netlist, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "trips", copy / "trips", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "corners.toml", copy)
    subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-c", COPY_RUN, corner.name, str(netlist), str(tmp_path / "run")],
                         cwd=copy, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    found = json.loads(run.stdout.splitlines()[-1])
    assert found["module"] == str(copy / "trips" / "characterise.py")
    return found


def misses(values, reference, quantities):
    return [quantity for quantity in quantities if not options.within(values[quantity], reference[quantity])]


@pytest.mark.parametrize("corner_name", ["nominal", "burn-in", "cold-start"])
def test_enable_edges_start_at_the_rail_and_match_a_start_from_the_operating_point(corner_name, netlist,
                                                                                   tmp_path):
    corner = get_corner(corner_name)
    (printed, values, failure), reference = run_pool([
        (run_enable_point, (corner, netlist, tmp_path / "trips")),
        (run_reference, (corner, netlist, tmp_path / "reference")),
    ], workers=2)
    assert failure is None, failure
    level = characterise.SETTLE_LEVEL * corner.iovdd
    assert abs(printed["p0_floated_low"]) <= level
    assert abs(printed["p0_floated_high"] - corner.iovdd) <= level
    assert misses(values, reference, decks.QUANTITIES) == [], (values, reference)


def test_a_pull_released_soon_after_the_disable_is_refused(corner, netlist, tmp_path):
    found = run_patched_copy("enable_pull_released_early.patch", corner, netlist, tmp_path)
    assert found["values"] is None
    assert "not at the rail" in found["failure"] and characterise.release_failure(found["failure"])
    assert found["printed"]["p0_floated_high"] - corner.iovdd > characterise.SETTLE_LEVEL * corner.iovdd


def test_a_pull_on_during_the_measured_rise_misses_the_reference(corner, netlist, tmp_path):
    (found, reference) = run_pool([
        (run_patched_copy, ("enable_pull_on_at_z1_end.patch", corner, netlist, tmp_path / "fault")),
        (run_reference, (corner, netlist, tmp_path / "reference")),
    ], workers=2)
    # the pull holds pad at iovdd through the disable, so the settle rule passes the point
    assert found["failure"] is None, found["failure"]
    assert misses(found["values"], reference, EDGE_QUANTITIES["z1"]) == ["cell_rise", "rise_transition"]


# index_2 as the net's total capacitance

PAD_CAPACITANCE = 0.11e-12
LOADED_GRID = ([0.02e-9, 0.5e-9, 2.5e-9], [1e-12, 4e-12, 10e-12])


def linear_values(slew, load):
    """Values linear in both axes, so refinement inserts no line."""
    return {"cell_rise": 1e-9 + slew + 100 * load, "rise_transition": 0.5e-9 + 200 * load,
            "cell_fall": 0.8e-9 + slew + 90 * load, "fall_transition": 0.4e-9 + 180 * load}


def recorded_loads(monkeypatch, cell, family, pin_capacitance):
    """Loads of every point the arc simulates, by step, and its result, with ngspice left out."""
    runs = []

    def fake(arc, corner, netlist, ports, points, folder, cache_dir, counter, cores, retries=2):
        runs.append([point.load for point in points])
        return {(point.slew, point.load): linear_values(point.slew, point.load) for point in points}

    monkeypatch.setattr(characterise, "simulate_points", fake)
    arc = make_arc(cell, family, ACTIVE_HIGH)
    result = characterise_arc(arc, get_corner("nominal"), Path("sg13g2_io.sp"), ("vss",), LOADED_GRID,
                              Path("build"), None, Counter(), 4, pin_capacitance=pin_capacitance)
    return runs, result


@pytest.mark.parametrize("family", ["drive", "enable"])
def test_each_index_2_is_simulated_at_itself_less_the_pin_capacitance(family, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs, result = recorded_loads(monkeypatch, "sg13g2_IOPadTriOut4mA", family, PAD_CAPACITANCE)
    assert result.miss is None and result.pin_capacitance == PAD_CAPACITANCE
    outside = [load - PAD_CAPACITANCE for load in LOADED_GRID[1]]
    # the pilot runs at both end loads, then the grid
    assert runs[0] == pytest.approx([outside[0], outside[-1]], rel=1e-12, abs=0)
    assert sorted(set(runs[1])) == pytest.approx(outside, rel=1e-12, abs=0)
    assert result.table.index_2 == LOADED_GRID[1]
    for i, slew in enumerate(LOADED_GRID[0]):
        for j, load in enumerate(outside):
            assert result.table.values("rise_transition")[i][j] == pytest.approx(
                linear_values(slew, load)["rise_transition"], rel=1e-12, abs=0)
    assert table_record(result, [])["pin_capacitance"] == PAD_CAPACITANCE


def test_without_a_pin_capacitance_index_2_is_the_load(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs, result = recorded_loads(monkeypatch, "sg13g2_IOPadOut16mA", "drive", 0.0)
    assert runs[0] == [1e-12, 10e-12]
    assert sorted(set(runs[1])) == LOADED_GRID[1]


@pytest.mark.parametrize("capacitance, refused", [(1e-12 - 1e-18, False), (1e-12, True), (1e-12 + 1e-18, True)])
def test_a_pin_capacitance_at_or_above_the_first_index_2_leaves_the_arc_out(capacitance, refused, tmp_path,
                                                                              monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs, result = recorded_loads(monkeypatch, "sg13g2_IOPadTriOut4mA", "drive", capacitance)
    if refused:
        assert runs == [] and result.table is None
        assert result.miss.startswith("index_2 of 1 pF is not above the pin's own")
    else:
        assert result.miss is None and runs[0][0] == pytest.approx(1e-18, abs=1e-24)


PATCHED_LOADS = """
import json, sys
sys.path.insert(0, ".")
from pathlib import Path
from trips import characterise
from trips.cells import make_arc
from trips.characterise import Counter
from trips.corners import get_corner
runs = []
def fake(arc, corner, netlist, ports, points, *rest, **options):
    runs.append([point.load for point in points])
    return {{(point.slew, point.load): {{"cell_rise": 1e-9, "rise_transition": 0.5e-9 + 200 * point.load,
             "cell_fall": 1e-9, "fall_transition": 0.4e-9 + 180 * point.load}} for point in points}}
characterise.simulate_points = fake
arc = make_arc("sg13g2_IOPadTriOut4mA", "drive", "{three_state}")
characterise.characterise_arc(arc, get_corner("nominal"), Path("sg13g2_io.sp"), ("vss",), {grid!r}, Path(sys.argv[1]),
                              None, Counter(), 4, pin_capacitance={capacitance!r})
print(json.dumps({{"module": characterise.__file__, "pilot": runs[0]}}))
""".format(three_state=ACTIVE_HIGH, grid=LOADED_GRID, capacitance=PAD_CAPACITANCE)


def test_index_2_taken_as_the_external_load_is_seen(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "trips", copy / "trips", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "corners.toml", copy)
    subprocess.run(["git", "apply", str(FAULTS / "index_2_as_external_load.patch")], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-c", PATCHED_LOADS, str(tmp_path / "build")], cwd=copy,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    found = json.loads(run.stdout.splitlines()[-1])
    assert found["module"] == str(copy / "trips" / "characterise.py")
    assert found["pilot"] == [1e-12, 10e-12]
