from pathlib import Path

import pytest

from trips import bench, characterise, decks, options
from trips.cells import make_arc
from trips.characterise import Expectation
from trips.ngspice import RunResult

LAUNCH = 0.2
TRANSIENT = 0.5


# arithmetic

def test_core_use():
    assert bench.core_use(30.0, 10.0, 4) == pytest.approx(0.75)
    assert bench.core_use(10.0, 30.0, 4) == pytest.approx(10.0 / 120.0)
    assert bench.core_use(10.0, 30.0, 1) == pytest.approx(1 / 3)


@pytest.mark.parametrize("wall, cores", [(0.0, 4), (-1.0, 4), (10.0, 0)])
def test_core_use_needs_wall_time_and_cores(wall, cores):
    with pytest.raises(ValueError):
        bench.core_use(10.0, wall, cores)


def test_transients_per_core_second():
    assert bench.per_core_second(84, 42.0) == pytest.approx(2.0)
    assert bench.per_core_second(42, 84.0) == pytest.approx(0.5)
    assert bench.per_core_second(1, 1e-6) == pytest.approx(1e6)


@pytest.mark.parametrize("cpu", [0.0, -1.0])
def test_transients_per_core_second_needs_cpu_time(cpu):
    with pytest.raises(ValueError):
        bench.per_core_second(42, cpu)


def test_launch_overhead():
    singles = [0.9, 1.4, 0.7, 2.2, 1.1, 0.8, 1.9, 1.0]
    assert bench.launch_overhead(singles, 8.6) == pytest.approx((10.0 - 8.6) / 7)
    assert bench.launch_overhead(singles[::-1], 8.6) == pytest.approx((10.0 - 8.6) / 7)
    assert bench.launch_overhead([0.9, 1.4], 2.0) == pytest.approx(0.3)
    assert bench.launch_overhead([0.9, 1.4], 2.5) == pytest.approx(-0.2)


def test_launch_overhead_needs_two_single_runs():
    with pytest.raises(ValueError):
        bench.launch_overhead([0.9], 0.7)


def test_load_share():
    assert bench.load_share(0.25, 1.0, floor=3) == pytest.approx(0.25 / 3.25)
    assert bench.load_share(1.0, 0.25, floor=3) == pytest.approx(1.0 / 1.75)
    assert bench.load_share(0.25, 1.0, floor=1) == pytest.approx(0.2)


# failed runs

def printed(deck_text, expected_by_point, settled_low=0.0):
    pin = deck_text.split()[6]
    swing = decks.swing(bench.get_corner(bench.CORNER), pin)
    values = {}
    for point, names in expected_by_point.items():
        values[point] = {name: 1e-10 for name in names}
        values[point][f"{point}_settled_high"] = swing
        values[point][f"{point}_settled_low"] = settled_low
    return values


def fake_runs(failing=None):
    def run_deck(deck_text, folder, expected_cpu_s, expected_by_point=None, cache_dir=None):
        assert cache_dir is None
        folder = Path(folder)
        if folder.name == failing:
            return RunResult(folder, "", failure="doAnalyses: TRAN:  Timestep too small")
        return RunResult(folder, "", values=printed(deck_text, expected_by_point),
                         cpu_seconds=LAUNCH + TRANSIENT * len(expected_by_point))
    return run_deck


def fake_pilot(arc, corner, netlist, ports, grid, folder, cache_dir, counter, cores):
    assert cache_dir is None
    return Expectation((grid[1][0], grid[1][-1]), (1e-9, 3e-9), (0.2e-9, 1.5e-9), (0.3e-9, 2e-9))


def test_bench_prints_figures_of_fake_runs(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterise, "run_deck", fake_runs())
    monkeypatch.setattr(characterise, "pilot", fake_pilot)

    assert bench.main(["--cores", "4", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "launch overhead per run: 0.200 CPU s" in out
    assert "4.20 in one looped deck" in out
    assert "5.60 in 8 single runs" in out
    assert "core use" in out
    assert "before the study" in out and "at the chosen set" in out


def test_the_set_before_the_study_runs_the_same_point_at_its_own_step():
    expectation = Expectation((1e-12, 15e-12), (1e-9, 3e-9), (0.4e-9, 3e-9), (0.5e-9, 3.2e-9))
    for family in ("drive", "receive"):
        chosen = expectation.point(family, "p0", 2.5e-9, 8e-12)
        before = bench.before_study(chosen, family)
        assert before.options == options.BEFORE[family]
        assert before.max_step == pytest.approx(options.BEFORE[family].max_step(1.7e-9))
        assert (before.name, before.slew, before.load, before.hold, before.scale) == (
            chosen.name, chosen.slew, chosen.load, chosen.hold, chosen.scale)


@pytest.mark.parametrize("failing", ["deck3", "whole", "loop", "single7"])
def test_bench_fails_on_a_failed_run(monkeypatch, tmp_path, capsys, failing):
    monkeypatch.setattr(characterise, "run_deck", fake_runs(failing))
    monkeypatch.setattr(characterise, "pilot", fake_pilot)

    assert bench.main(["--cores", "4", "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{failing} failed: doAnalyses: TRAN:  Timestep too small" in captured.err


def test_bench_fails_on_a_failed_pilot(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterise, "run_deck", fake_runs("deck0"))

    assert bench.main(["--cores", "4", "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench failed: pilot of" in captured.err
    assert "Timestep too small" in captured.err


def test_point_that_did_not_settle_fails_the_run(tmp_path):
    arc = make_arc("sg13g2_IOPadIn", "receive")
    corner = bench.get_corner(bench.CORNER)
    deck_text = "* trips sg13g2_IOPadIn receive pad to p2c at nominal"
    values = printed(deck_text, {"p0": decks.point_expected("p0", "receive")})
    values.update(printed(deck_text, {"p1": decks.point_expected("p1", "receive")}, settled_low=0.1 * corner.vdd))
    result = RunResult(tmp_path, "", values=values, cpu_seconds=1.0)

    with pytest.raises(bench.BenchFailure, match="point p1 .* did not settle"):
        bench.checked(arc, corner, result)


def test_point_failure_fails_the_run(tmp_path):
    arc = make_arc("sg13g2_IOPadIn", "receive")
    corner = bench.get_corner(bench.CORNER)
    result = RunResult(tmp_path, "", point_failures={"p4": "missing p4_cell_fall"}, cpu_seconds=1.0)

    with pytest.raises(bench.BenchFailure, match="point p4 .* missing p4_cell_fall"):
        bench.checked(arc, corner, result)


def test_bench_needs_a_core():
    with pytest.raises(SystemExit):
        bench.main(["--cores", "0"])
