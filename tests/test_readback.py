import re

import numpy as np
import pytest

from trips import characterise, decks, options, readback
from trips.cells import make_arc, subckt_ports_cached
from trips.characterise import Counter, characterise_arc
from trips.options import OptionSet
from trips.readback import Readback, ReadbackError, ReadbackPoint, parse_wave


CELL = "sg13g2_IOPadInOut16mA"
HEADER = "Index   time            v(pad)          "
DASHES = "-" * 80


def wave_log(rows, header=HEADER, page=2):
    lines = ["trips wave begin", "      * trips deck", "      Transient Analysis  Sun Dec 20 03:01:45  2026",
             DASHES, header, DASHES]
    for index, (time, level) in enumerate(rows):
        if index and index % page == 0:
            lines += ["\f", header, DASHES]
        lines.append(f"{index}\t{time:.12e}\t{level:.12e}\t")
    return "\n".join(lines + ["trips wave end", ""])


ROWS = [(0.0, 0.0), (1e-12, 0.1), (3e-12, 1.65), (7e-12, 3.2), (15e-12, 3.3)]


def test_wave_reads_across_page_breaks():
    wave = parse_wave("noise before\n" + wave_log(ROWS) + "quit\n")
    assert wave.tolist() == [list(row) for row in ROWS]


@pytest.mark.parametrize("log, message", [
    ("no wave here\n", "printed no pad waveform"),
    (wave_log(ROWS, header="Index   time            v(p2c)"), "no Index, time, v\\(pad\\) header"),
    (wave_log(ROWS).replace("1.650000000000e+00", "1.65x"), "does not parse"),
    (wave_log(ROWS).replace("\n3\t", "\n4\t"), "not numbered"),
    (wave_log(ROWS[:1]), "fewer than two points"),
    (wave_log([(0.0, 0.0), (1e-12, 0.1), (1e-12, 0.2)]), "does not rise strictly"),
    (wave_log([(0.0, 0.0), (1.0000000001e-9, 0.1), (1.00000000012e-9, 0.2)]), "does not rise strictly"),
    (wave_log([(0.0, 0.0), (1e-12, float("nan"))]), "not finite"),
])
def test_a_garbled_or_missing_wave_fails(log, message):
    with pytest.raises(ReadbackError, match=message):
        parse_wave(log)


def values(rise, fall, rise_transition=60e-12, fall_transition=120e-12):
    return {"cell_rise": rise, "rise_transition": rise_transition, "cell_fall": fall,
            "fall_transition": fall_transition}


POINT = ReadbackPoint(0.02e-9, 1e-12, 24e-15, 4e-9)
PAD = {"rise": 0.48e-9, "fall": 0.55e-9}


@pytest.mark.parametrize("difference, agrees", [(1.999e-12, True), (2.001e-12, False)])
def test_small_delay_is_held_to_two_picoseconds(difference, agrees):
    result = Readback(CELL, POINT, values(20e-12 + difference, 700e-12), values(20e-12, 700e-12))
    assert result.worst == "cell_rise"
    assert result.agrees is agrees


@pytest.mark.parametrize("share, agrees", [(0.0499, True), (0.0501, False)])
def test_large_delay_is_held_to_five_percent(share, agrees):
    result = Readback(CELL, POINT, values(35e-12, 700e-12 * (1 - share)), values(35e-12, 700e-12))
    assert result.worst == "cell_fall"
    assert result.agrees is agrees


def test_negative_delay_takes_its_magnitude():
    result = Readback(CELL, POINT, values(-60e-12, 700e-12), values(-63.5e-12, 700e-12))
    assert result.ratio("cell_rise") == pytest.approx(3.5e-12 / (0.05 * 63.5e-12))
    assert not result.agrees


@pytest.mark.parametrize("first, second", [(1.5e-12, 0.5e-12), (0.5e-12, 1.5e-12)])
def test_worst_is_the_larger_difference_in_either_order(first, second):
    driven = values(35e-12 + first, 700e-12, 60e-12 + second)
    result = Readback(CELL, POINT, driven, values(35e-12, 700e-12))
    assert result.worst == ("cell_rise" if first > second else "rise_transition")
    record = result.record()
    assert record["worst_seconds"] == pytest.approx(max(first, second))
    assert record["driven"] == driven


def test_unsettled_pad_fails_the_driven_run(corner):
    printed = {"driven_settled_high": corner.vdd, "driven_settled_low": 0.0,
               "driven_pad_high": corner.iovdd * (1 - 1.01e-3), "driven_pad_low": 0.0}
    assert "pad did not settle" in readback.settle_failure("driven", printed, corner)
    printed["driven_pad_high"] = corner.iovdd * (1 - 0.99e-3)
    assert readback.settle_failure("driven", printed, corner) is None
    printed["driven_settled_low"] = 1.01e-3 * corner.vdd
    assert "p2c did not settle" in readback.settle_failure("driven", printed, corner)


def fake_table(monkeypatch):
    def fake(arc, corner, netlist, ports, points, folder, cache_dir, counter, cores, retries=2):
        return {(point.slew, point.load): values(point.slew * 0.1 + point.load * 1e3, 0.4e-9 + point.load * 1e3)
                for point in points}
    monkeypatch.setattr(characterise, "simulate_points", fake)


GRID = ([0.12e-9, 1.2e-9, 3.5e-9], [0.024e-12, 0.096e-12, 0.24e-12])


def test_receiver_that_differs_across_enable_states_leaves_the_arc_out(monkeypatch, corner, tmp_path):
    fake_table(monkeypatch)
    monkeypatch.setattr(readback, "compare", lambda *args: Readback(CELL, POINT, values(35e-12, 700e-12),
                                                                     values(32.9e-12, 700e-12), pad_transitions=PAD))
    result = characterise_arc(make_arc(CELL, "receive"), corner, tmp_path / "sg13g2_io.sp", ("vss",), GRID,
                              tmp_path, None, Counter(), 4, POINT)
    assert result.table is None
    assert "differs across the enable states" in result.miss and "cell_rise" in result.miss
    assert "2.100 ps" in result.miss


def test_receiver_that_agrees_keeps_its_table_and_record(monkeypatch, corner, tmp_path):
    fake_table(monkeypatch)
    monkeypatch.setattr(readback, "compare", lambda *args: Readback(CELL, POINT, values(35e-12, 700e-12),
                                                                     values(33.1e-12, 700e-12), pad_transitions=PAD))
    result = characterise_arc(make_arc(CELL, "receive"), corner, tmp_path / "sg13g2_io.sp", ("vss",), GRID,
                              tmp_path, None, Counter(), 4, POINT)
    assert result.miss is None and result.table is not None
    record = characterise.table_record(result, [])
    assert record["readback"]["worst"] == "cell_rise"
    assert set(record["readback"]["table_errors"]) == set(decks.QUANTITIES)
    assert "when" not in record


def test_failed_comparison_leaves_the_arc_out(monkeypatch, corner, tmp_path):
    fake_table(monkeypatch)

    def broken(*args):
        raise ReadbackError("the driven run printed no pad waveform")
    monkeypatch.setattr(readback, "compare", broken)
    result = characterise_arc(make_arc(CELL, "receive"), corner, tmp_path / "sg13g2_io.sp", ("vss",), GRID,
                              tmp_path, None, Counter(), 4, POINT)
    assert result.table is None
    assert "no comparison of the two enable states" in result.miss


def edge_times(wave, level):
    """Crossing times of a level on the rising and then the falling edge."""
    time, voltage = wave[:, 0], wave[:, 1]
    above = voltage >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])[0]
    fall = np.flatnonzero(above[:-1] & ~above[1:])[0]
    return [float(np.interp(level, voltage[index:index + 2][::sign], time[index:index + 2][::sign]))
            for index, sign in ((rise, 1), (fall, -1))]


def test_replay_tells_the_driven_edge_from_a_ramp_of_the_same_slew(corner, netlist, tmp_path, monkeypatch):
    point = ReadbackPoint(0.02e-9, 1e-12, 24e-15, decks.start_hold("drive", 0.02e-9, 1e-12))
    ports = subckt_ports_cached(CELL)
    same = readback.compare(CELL, corner, netlist, ports, point, tmp_path / "same", tmp_path / "cache")
    assert same.agrees

    # a straight ramp through the driven edge's 10 % and 90 % points, as a ramp-driven table would see it
    recorded = parse_wave
    def ramp(log):
        wave = recorded(log)
        low, high = (edge_times(wave, share * corner.iovdd) for share in (0.1, 0.9))
        full = [(high[0] - low[0]) / 0.8, (low[1] - high[1]) / 0.8]
        start = [low[0] - 0.125 * full[0], high[1] - 0.125 * full[1]]
        corners = [(0.0, 0.0), (start[0], 0.0), (start[0] + full[0], corner.iovdd), (start[1], corner.iovdd),
                   (start[1] + full[1], 0.0), (float(wave[-1, 0]), 0.0)]
        return np.array(corners)
    monkeypatch.setattr(readback, "parse_wave", ramp)
    shaped = readback.compare(CELL, corner, netlist, ports, point, tmp_path / "ramp", tmp_path / "cache")
    assert not shaped.agrees
    assert same.ratio(same.worst) < 0.2


def fake_runs(failures, decks_seen=None):
    """run_deck stand-in: each folder named in failures fails with its reason, the rest give values."""
    seen = []

    def run(deck, folder, expected_cpu_s, expected_by_point, cache_dir):
        from trips.ngspice import RunResult
        name = next(iter(expected_by_point))
        seen.append(folder.name)
        if decks_seen is not None:
            decks_seen[folder.name] = deck
        result = RunResult(folder=folder, log=wave_log(ROWS))
        if folder.name in failures:
            result.point_failures = {name: failures[folder.name]}
            return result
        printed = {f"{name}_{quantity}": value for quantity, value in values(35e-12, 700e-12).items()}
        printed.update({f"{name}_settled_high": 1.2, f"{name}_settled_low": 0.0, "driven_pad_high": 3.3,
                        "driven_pad_low": 0.0, "driven_pad_rise_transition": 475e-12,
                        "driven_pad_fall_transition": 548e-12})
        result.values = {name: printed}
        return result
    return run, seen


@pytest.mark.parametrize("reason", ["Error: measure  out_fall  when(WHEN) : out of interval",
                                    "p2c did not settle before the next edge (1.19 V and 0 V)"])
def test_a_driven_run_short_of_its_window_is_rerun_with_twice_the_hold(monkeypatch, corner, tmp_path, reason):
    run, seen = fake_runs({"driven0": reason})
    monkeypatch.setattr(readback, "run_deck", run)
    result = readback.compare(CELL, corner, tmp_path / "sg13g2_io.sp", ("vss",), POINT, tmp_path, None)
    assert seen == ["driven0", "driven1", "replayed"]
    assert result.point.hold == pytest.approx(2 * POINT.hold)
    assert result.pad_transitions == {"rise": 475e-12, "fall": 548e-12}


def test_both_runs_take_the_receive_set_at_their_own_time_scale(monkeypatch, corner, tmp_path):
    wide = OptionSet("wide", 1e-4, 0.5, 1e-15)
    monkeypatch.setitem(options.CHOSEN, "receive", wide)
    texts = {}
    run, seen = fake_runs({}, texts)
    monkeypatch.setattr(readback, "run_deck", run)
    readback.compare(CELL, corner, tmp_path / "sg13g2_io.sp", ("vss",), POINT, tmp_path, None)
    assert seen == ["driven0", "replayed"]
    steps = {}
    for name, text in texts.items():
        lines = text.splitlines()
        assert wide.option_line in lines and "set num_threads=1" in lines
        steps[name] = [float(value) for value in re.search(r"(?m)^tran (\S+) \S+ 0 (\S+)$", text).groups()]
    # the c2p slew of 0.02 ns drives the first, and the faster p2c transition of 60 ps the replay
    assert steps["driven0"] == pytest.approx([0.5 * 0.02e-9] * 2)
    assert steps["replayed"] == pytest.approx([0.5 * 60e-12] * 2)


def test_a_driven_run_that_failed_otherwise_is_not_rerun(monkeypatch, corner, tmp_path):
    run, seen = fake_runs({"driven0": "doAnalyses: TRAN:  Timestep too small"})
    monkeypatch.setattr(readback, "run_deck", run)
    with pytest.raises(ReadbackError, match="driven0 failed: doAnalyses"):
        readback.compare(CELL, corner, tmp_path / "sg13g2_io.sp", ("vss",), POINT, tmp_path, None)
    assert seen == ["driven0"]


def test_a_window_still_short_after_the_last_try_fails(monkeypatch, corner, tmp_path):
    reason = "Error: measure  out_fall  when(WHEN) : out of interval"
    run, seen = fake_runs({f"driven{attempt}": reason for attempt in range(readback.HOLD_TRIES)})
    monkeypatch.setattr(readback, "run_deck", run)
    with pytest.raises(ReadbackError, match="out of interval"):
        readback.compare(CELL, corner, tmp_path / "sg13g2_io.sp", ("vss",), POINT, tmp_path, None)
    assert seen == [f"driven{attempt}" for attempt in range(readback.HOLD_TRIES)]


def test_a_failed_replay_is_final(monkeypatch, corner, tmp_path):
    run, seen = fake_runs({"replayed": "Error: measure  out_fall  when(WHEN) : out of interval"})
    monkeypatch.setattr(readback, "run_deck", run)
    with pytest.raises(ReadbackError, match="replayed run"):
        readback.compare(CELL, corner, tmp_path / "sg13g2_io.sp", ("vss",), POINT, tmp_path, None)
    assert seen == ["driven0", "replayed"]


def test_table_errors_take_each_edge_at_its_own_pad_transition():
    from trips.tables import Table
    index_1, index_2 = [0.2e-9, 0.6e-9], [24e-15, 48e-15]
    corners = {(x, y): {quantity: (k + 1) * 1e-9 * (1 + x / 1e-9) * (1 + y / 1e-13)
                        for k, quantity in enumerate(decks.QUANTITIES)}
               for x in index_1 for y in index_2}
    table = Table(index_1, index_2, corners, decks.QUANTITIES)
    result = Readback(CELL, POINT, values(35e-12, 700e-12), values(35e-12, 700e-12),
                      pad_transitions={"rise": 0.3e-9, "fall": 0.5e-9})
    result.look_up(table)
    for quantity in decks.QUANTITIES:
        slew = 0.3e-9 if "rise" in quantity else 0.5e-9
        assert result.table_errors[quantity] == pytest.approx(
            result.driven[quantity] - table.interpolate(quantity, slew, POINT.p2c_load))
    assert result.table_errors["cell_rise"] != result.table_errors["cell_fall"]


def test_thin_drops_corners_closer_than_the_spacing_and_keeps_both_ends():
    times = [0.0, 1e-15, 2e-15, 0.2e-12, 0.25e-12, 0.4e-12, 0.45e-12]
    wave = np.array([[time, index * 0.1] for index, time in enumerate(times)])
    kept = readback.thin(wave, 0.1e-12)
    assert kept[0].tolist() == wave[0].tolist() and kept[-1].tolist() == wave[-1].tolist()
    assert np.all(np.diff(kept[:, 0]) >= 0.1e-12)
    assert kept[:, 0].tolist() == [0.0, 0.2e-12, 0.45e-12]
    # a waveform of two close points keeps both
    assert readback.thin(wave[:2], 0.1e-12).tolist() == wave[:2].tolist()
