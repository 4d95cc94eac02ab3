import os
import re
from pathlib import Path

import pytest

from trips import ngspice
from trips.decks import point_expected
from trips.ngspice import cache_key, parse_log, run_deck

CASES = Path(__file__).parent / "cases"

P0 = {
    "p0_cell_rise": 7.38658e-11,
    "p0_rise_transition": 5.65914e-11,
    "p0_cell_fall": 4.30609e-10,
    "p0_fall_transition": 1.23159e-10,
    "p0_settled_high": 1.2,
    "p0_settled_low": 4.7972e-08,
}

RC_DECK = """* rc step
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 1p
.control
echo "trips point p0"
tran {step} {stop} 0 {step}
meas tran delay when v(out)=0.5 rise=1
echo "p0_delay = $&delay"
quit
.endc
.end
"""

# once v(out) passes 0.5 V node n must satisfy v(n) = 1 - u(v(n) - 0.5), which has no solution
ABORT_DECK = """* transient without a solution
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
b1 n 0 v = v(out) > 0.5 ? 1 - u(v(n) - 0.5) : 0
r2 n 0 1k
.control
echo "trips point p0"
tran 1p 5n
meas tran early when v(out)=0.2 rise=1
echo "p0_early = $&early"
quit
.endc
.end
"""


def expected(*points):
    return {point: point_expected(point, "drive") for point in points}


def case(name):
    return (CASES / name).read_text()


def failure_of_p1(log, points=("p0", "p1")):
    values, failures, failure = parse_log(log, expected(*points))
    assert failure is None
    assert values["p0"] == P0
    assert "p1" not in values
    return failures["p1"]


# parser

def test_clean_log_parses():
    values, failures, failure = parse_log(case("log_two_points.txt"), expected("p0", "p1"))
    assert (failures, failure) == ({}, None)
    assert values["p0"] == P0
    assert values["p1"]["p1_cell_fall"] == 7.30825e-10


def test_missing_value_gives_no_number():
    log = case("log_two_points.txt")
    line = "p1_cell_fall = 7.30825E-10\n"
    assert line in log
    assert "p1_cell_fall" in failure_of_p1(log.replace(line, ""))


def test_repeated_value_gives_no_number():
    log = case("log_two_points.txt")
    line = "p1_cell_rise = 3.97386E-10\n"
    assert line in log
    assert "twice" in failure_of_p1(log.replace(line, line + line))


@pytest.mark.parametrize("text", ["nan", "1.2.3", "$&cell_rise"])
def test_unparsable_value_gives_no_number(text):
    log = case("log_two_points.txt")
    line = "p1_cell_rise = 3.97386E-10\n"
    assert line in log
    assert text in failure_of_p1(log.replace(line, f"p1_cell_rise = {text}\n"))


def test_timestep_too_small_gives_no_number():
    log = case("log_timestep_too_small.txt")
    assert "p1_cell_rise = 3.97386E-10" in log
    assert "Timestep too small" in failure_of_p1(log, ("p0", "p1", "p2"))
    values, _, _ = parse_log(log, expected("p0", "p1", "p2"))
    assert values["p2"]["p2_cell_fall"] == 7.30825e-10


def test_error_line_gives_no_number():
    log = case("log_error_line.txt")
    assert "p1_cell_rise = 3.97386E-10" in log
    assert failure_of_p1(log).startswith("Error: measure")


def test_point_never_reached_gives_no_number():
    assert "never reached" in failure_of_p1(case("log_point_never_reached.txt"))


# runner

def test_rc_deck_measures_delay(tmp_path):
    result = run_deck(RC_DECK.format(step="1p", stop="5n"), tmp_path / "run", 0.5, {"p0": ["p0_delay"]})
    assert result.ok, result.failure or result.point_failures
    assert result.values["p0"]["p0_delay"] == pytest.approx(0.698e-9, rel=0.01)


def test_stall_guard_stops_endless_deck(tmp_path):
    deck = RC_DECK.format(step="1f", stop="1")
    result = run_deck(deck, tmp_path / "run", 0.01, {"p0": ["p0_delay"]}, cache_dir=tmp_path / "cache")
    assert result.failure.startswith("stall guard")
    assert result.point_failures == {"p0": result.failure}
    assert result.values == {}
    assert result.cpu_seconds > ngspice.STALL_FACTOR * 0.01
    assert not (tmp_path / "cache").exists()


def test_aborted_transient_is_failure_despite_exit_zero(tmp_path, monkeypatch):
    outcomes = []
    original = ngspice.run_ngspice

    def recording(deck_path, expected_cpu_s):
        outcomes.append(original(deck_path, expected_cpu_s))
        return outcomes[-1]

    monkeypatch.setattr(ngspice, "run_ngspice", recording)
    result = run_deck(ABORT_DECK, tmp_path / "run", 0.5, {"p0": ["p0_early"]})

    log, _, stopped = outcomes[0]
    assert stopped is None
    assert "simulation(s) aborted" in log
    assert re.search(r"^p0_early = \d\S*$", log, re.MULTILINE)
    assert result.values == {}
    assert "Timestep too small" in result.point_failures["p0"]


# cache key

@pytest.fixture
def model_tree(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (tmp_path / "a.lib").write_text(".lib models/b.lib x\n")
    (models / "b.lib").write_text(".lib x\n.include c.lib\n.endl x\n")
    (models / "c.lib").write_text(".model dplain d (is=1e-15)\n")
    return tmp_path


def test_nested_model_edit_changes_key(model_tree):
    deck = "* nested\n.include a.lib\n.end\n"
    key = cache_key(deck, model_tree)
    assert cache_key(deck, model_tree) == key

    (model_tree / "models" / "c.lib").write_text(".model dplain d (is=2e-15)\n")
    assert cache_key(deck, model_tree) != key


def test_osdi_edit_changes_key(tmp_path, monkeypatch):
    osdi = tmp_path / "plain.osdi"
    osdi.write_bytes(b"\x7fELF one")
    init = tmp_path / "init" / ".spiceinit"
    init.parent.mkdir()
    init.write_text(f"osdi '{osdi}'\n")
    monkeypatch.setattr(ngspice, "spiceinit_path", lambda: init)

    deck = "* osdi\n.end\n"
    key = cache_key(deck, tmp_path)
    assert cache_key(deck, tmp_path) == key

    osdi.write_bytes(b"\x7fELF two")
    assert cache_key(deck, tmp_path) != key


def test_missing_include_raises(model_tree):
    (model_tree / "models" / "c.lib").unlink()
    with pytest.raises(FileNotFoundError, match="c.lib"):
        cache_key("* nested\n.include a.lib\n.end\n", model_tree)
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        cache_key("* missing\n.include absent.lib\n.end\n", model_tree)


def test_second_run_comes_from_cache(tmp_path, monkeypatch):
    deck = RC_DECK.format(step="1p", stop="5n")
    cache = tmp_path / "cache"
    first = run_deck(deck, tmp_path / "first", 0.5, {"p0": ["p0_delay"]}, cache_dir=cache)
    assert first.ok and not first.cached

    def refuse(*arguments):
        raise AssertionError("ngspice ran for a cached deck")

    monkeypatch.setattr(ngspice, "run_ngspice", refuse)
    second = run_deck(deck, tmp_path / "second", 0.5, {"p0": ["p0_delay"]}, cache_dir=cache)
    assert second.cached
    assert second.values == first.values


def test_a_run_with_a_failed_point_comes_from_cache_with_its_failure(tmp_path, monkeypatch):
    # a missing crossing is decided by the deck alone, so a rerun would fail the same way
    deck = RC_DECK.format(step="1p", stop="0.2n")
    cache = tmp_path / "cache"
    first = run_deck(deck, tmp_path / "first", 0.5, {"p0": ["p0_delay"]}, cache_dir=cache)
    assert not first.ok and not first.cached

    def refuse(*arguments):
        raise AssertionError("ngspice ran for a cached deck")

    monkeypatch.setattr(ngspice, "run_ngspice", refuse)
    second = run_deck(deck, tmp_path / "second", 0.5, {"p0": ["p0_delay"]}, cache_dir=cache)
    assert second.cached
    assert (second.failure, second.point_failures, second.values) == (first.failure, first.point_failures,
                                                                      first.values)


def test_a_cached_run_is_judged_against_the_names_expected_now(tmp_path, monkeypatch):
    # a run stored while another name was expected must not carry that failure to a later call
    deck = RC_DECK.format(step="1p", stop="5n")
    cache = tmp_path / "cache"
    first = run_deck(deck, tmp_path / "first", 0.5, {"p0": ["p0_final"]}, cache_dir=cache)
    assert first.point_failures and not first.cached

    def refuse(*arguments):
        raise AssertionError("ngspice ran for a cached deck")

    monkeypatch.setattr(ngspice, "run_ngspice", refuse)
    second = run_deck(deck, tmp_path / "second", 0.5, {"p0": ["p0_delay"]}, cache_dir=cache)
    assert second.cached and second.ok
    assert second.values["p0"]["p0_delay"] == pytest.approx(0.698e-9, rel=0.01)
    assert (tmp_path / "second" / "run.log").read_text() == first.log
    assert (tmp_path / "second" / "deck.sp").read_text() == deck


@pytest.fixture
def settled(monkeypatch):
    # the fixture files are seconds old at most, so the memo is told to trust them at once
    monkeypatch.setattr(ngspice, "_scans", {})
    monkeypatch.setattr(ngspice, "_places", {})
    monkeypatch.setattr(ngspice, "SETTLE_NS", -10**12)


@pytest.fixture
def reads(monkeypatch):
    names = []
    original = Path.read_bytes

    def counting(path):
        names.append(path.name)
        return original(path)

    monkeypatch.setattr(Path, "read_bytes", counting)
    return names


def test_memo_serves_a_second_key_without_reading(model_tree, settled, reads):
    key = cache_key("* nested\n.include a.lib\n.end\n", model_tree)
    assert {"a.lib", "b.lib", "c.lib"} <= set(reads)

    reads.clear()
    assert cache_key("* nested\n.include a.lib\n.end\n", model_tree) == key
    assert reads == []


@pytest.mark.parametrize("edit", ["resized", "replaced"])
def test_memoised_nested_model_edit_changes_key(model_tree, settled, edit):
    deck = "* nested\n.include a.lib\n.end\n"
    model = model_tree / "models" / "c.lib"
    key = cache_key(deck, model_tree)

    if edit == "resized":
        model.write_text(".model dplain d (is=2.5e-15)\n")
    else:
        # same size and mtime in a new inode, as a kit update that unpacks over the old tree leaves it
        fresh = model.with_suffix(".new")
        fresh.write_text(".model dplain d (is=2e-15)\n")
        os.utime(fresh, ns=(model.stat().st_atime_ns, model.stat().st_mtime_ns))
        os.replace(fresh, model)
    assert cache_key(deck, model_tree) != key


def test_memo_rereads_a_file_changed_within_one_tick(model_tree, monkeypatch, reads):
    # a stat without times stands for a rewrite that the timestamps cannot tell apart
    monkeypatch.setattr(ngspice, "_scans", {})
    monkeypatch.setattr(ngspice, "_places", {})
    monkeypatch.setattr(ngspice, "signature", lambda status: (status.st_dev, status.st_ino, status.st_size))
    deck = "* nested\n.include a.lib\n.end\n"
    key = cache_key(deck, model_tree)

    (model_tree / "models" / "c.lib").write_text(".model dplain d (is=2e-15)\n")
    reads.clear()
    assert cache_key(deck, model_tree) != key
    assert "c.lib" in reads


def test_model_placed_ahead_on_the_search_order_changes_key(model_tree, settled, monkeypatch):
    monkeypatch.setattr(ngspice, "source_path", lambda root: [model_tree / "models"])
    folder = model_tree / "deck"
    folder.mkdir()
    deck = "* shadowed\n.include c.lib\n.end\n"
    key = cache_key(deck, folder)
    assert cache_key(deck, folder) == key

    (folder / "c.lib").write_text(".model dplain d (is=3e-15)\n")
    assert cache_key(deck, folder) != key
