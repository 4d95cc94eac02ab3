import random
import re
from pathlib import Path

import pytest

from trips import characterise, decks
from trips.cells import make_arc, subckt_ports_cached
from trips.characterise import Counter, characterise_arc, retry_point, simulate_points
from trips.ngspice import run_deck, run_pool

REFERENCE_STEP = 1e-12
STEP_TOLERANCE = 0.5e-12
FASTEST = {
    "drive": ("sg13g2_IOPadOut16mA", 0.02e-9, 1e-12),
    "receive": ("sg13g2_IOPadIn", 0.12e-9, 0.024e-12),
}


@pytest.fixture(scope="module")
def receive():
    return make_arc("sg13g2_IOPadIn", "receive")


def receive_deck(arc, corner, netlist, points):
    return decks.transition_deck(arc, corner, netlist, subckt_ports_cached(arc.cell), points)


def expected(points):
    return {point.name: decks.point_expected(point.name) for point in points}


# retries

def test_retry_halves_step_and_moves_edge():
    point = decks.Point("p3", 0.12e-9, 0.024e-12, decks.MAX_STEP["receive"])

    first = retry_point(point, 1)
    assert first.max_step == pytest.approx(point.max_step / 2)
    assert first.edge_shift == pytest.approx(first.max_step / 3)
    assert (first.name, first.slew, first.load) == (point.name, point.slew, point.load)

    second = retry_point(point, 2)
    assert second.max_step == pytest.approx(point.max_step / 4)
    assert second.edge_shift == pytest.approx(second.max_step / 3)


def test_retry_deck_carries_step_and_edge(receive, corner, tmp_path):
    point = retry_point(decks.Point("p0", 0.12e-9, 0.024e-12, decks.MAX_STEP["receive"]), 1)
    deck = receive_deck(receive, corner, tmp_path / "sg13g2_io.sp", [point])

    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert float(tran.group(1)) == pytest.approx(decks.MAX_STEP["receive"] / 2)
    assert float(tran.group(3)) == pytest.approx(decks.MAX_STEP["receive"] / 2)

    wave = re.search(r"^alter @vin\[pwl\] = \[ (.*) \]$", deck, re.MULTILINE)
    rise_start = float(wave.group(1).split()[2])
    assert rise_start == pytest.approx(decks.EDGE_START + decks.MAX_STEP["receive"] / 6)


# stall guard through the arc

def test_stalled_arc_is_a_listed_miss(receive, corner, netlist, tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.POINT_SECONDS, "receive", 1e-4)
    slews, loads = (0.12e-9, 1.2e-9), (0.024e-12, 0.24e-12)
    counter = Counter()
    result = characterise_arc(receive, corner, netlist, subckt_ports_cached(receive.cell), (slews, loads),
                              tmp_path, tmp_path / "cache", counter)

    assert result.table is None
    assert result.miss.startswith(f"no number at {(slews[0], loads[0])}: stall guard")
    folder = tmp_path / "runs" / "nominal" / "sg13g2_IOPadIn" / "receive" / "step1" / "retry2"
    assert Path(result.folder) == folder
    assert (folder / "run.log").is_file()
    assert counter.ngspice_runs == 3
    assert f"tran {decks.MAX_STEP['receive'] / 4} " in (folder / "deck.sp").read_text()


# time step

@pytest.mark.parametrize("family", ["drive", "receive"])
def test_max_step_matches_fine_step(family, corner, netlist, tmp_path):
    cell, slew, load = FASTEST[family]
    arc = make_arc(cell, family)
    ports = subckt_ports_cached(cell)
    reference = decks.Point("p0", slew, load, REFERENCE_STEP)
    reference_deck = decks.transition_deck(arc, corner, netlist, ports, [reference])
    reference_seconds = characterise.POINT_SECONDS[family] * decks.MAX_STEP[family] / REFERENCE_STEP

    normal, fine = run_pool([
        (simulate_points, (arc, corner, netlist, ports, [(slew, load)], tmp_path / "normal", None, Counter())),
        (run_deck, (reference_deck, tmp_path / "reference", reference_seconds, expected([reference]))),
    ], workers=2)

    assert fine.ok, fine.failure or fine.point_failures
    deviations = {quantity: abs(normal[(slew, load)][quantity] - fine.values["p0"][f"p0_{quantity}"])
                  for quantity in decks.QUANTITIES}
    assert max(deviations.values()) <= STEP_TOLERANCE, deviations


# substrate tie

@pytest.fixture(scope="module")
def substrate_logs(receive, corner, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("substrate")
    text = netlist.read_text()
    assert " 0 rppd " in text and " sub! " not in text
    floating = folder / "floating.sp"
    floating.write_text(text.replace(" 0 rppd ", " sub! rppd "))
    point = decks.Point("p0", 0.12e-9, 0.024e-12, decks.MAX_STEP["receive"])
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
    fall_end = float(decks.spice_number(timing["fall_end"]))
    return ((stop - fall_end) / point.max_step) % 1


def test_stop_lies_a_quarter_step_past_the_last_corner():
    generator = random.Random(1)
    for _ in range(500):
        family = generator.choice(("drive", "receive"))
        point = decks.Point("p0", generator.uniform(0.02e-9, 3.5e-9), generator.uniform(0.02e-12, 15e-12),
                            decks.MAX_STEP[family] / generator.choice((1, 2, 4)), generator.uniform(0, 2e-12))
        assert 0.2 < stop_phase(point, family) < 0.3


def test_stop_that_ended_in_timestep_too_small(receive, corner, netlist, tmp_path):
    # with the stop half a step past a whole number of steps after the last corner, this point
    # ended with "timestep too small" at the stop time
    point = decks.Point("p0", 0.400427e-9, 0.024e-12, decks.MAX_STEP["receive"])
    result = run_deck(receive_deck(receive, corner, netlist, [point]), tmp_path, 10, expected([point]))
    assert result.ok, result.failure or result.point_failures
