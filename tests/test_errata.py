from pathlib import Path
from types import SimpleNamespace

import pytest

from trips import errata, options


def caps(function):
    return {f"cap_{index:02d}": function(volts) for index, volts in enumerate(errata.bias_points())}


def test_bias_points_span_the_pad_swing():
    points = errata.bias_points()
    assert points[0] == 0 and points[-1] == pytest.approx(errata.IOVDD)
    assert len(points) == round(errata.IOVDD / errata.BIAS_STEP) + 1


def test_mean_of_a_constant_and_of_a_line():
    assert errata.mean_capacitance(caps(lambda volts: 100e-15)) == pytest.approx(100e-15)
    # a line from 100 fF to 200 fF over the swing averages 150 fF
    assert errata.mean_capacitance(caps(lambda volts: 100e-15 * (1 + volts / errata.IOVDD))) == pytest.approx(150e-15)


def test_a_missing_bias_point_fails():
    values = caps(lambda volts: 100e-15)
    del values["cap_05"]
    with pytest.raises(KeyError):
        errata.mean_capacitance(values)


def test_relative_difference_in_both_orders():
    assert errata.relative(101.0, 100.0) == pytest.approx(0.01)
    assert errata.relative(100.0, 101.0) == pytest.approx(1 / 101)


def test_report_just_inside_and_just_past_the_bound(capsys):
    assert errata.report("figure", 0.000999, errata.DELAY_BOUND)
    assert not errata.report("figure", 0.001001, errata.DELAY_BOUND)
    assert not errata.report("figure", None, errata.DELAY_BOUND)
    assert "no value" in capsys.readouterr().out


def test_grids_come_from_the_kit():
    slews, loads = errata.grid(errata.DRIVE)
    assert slews[0] == pytest.approx(0.02e-9) and loads[-1] == pytest.approx(15e-12)
    slews, loads = errata.grid(errata.RECEIVE)
    assert slews[-1] == pytest.approx(3.5e-9) and loads[0] == pytest.approx(0.024e-12)


def test_transition_decks_take_the_chosen_set_of_their_family(netlist):
    for arc, slew in ((errata.DRIVE, 0.02e-9), (errata.RECEIVE, 0.12e-9)):
        chosen = options.chosen(arc.family)
        lines = errata.transition_deck(arc, netlist, slew, 1e-12, ("rise",)).splitlines()
        assert chosen.option_line in lines and "set num_threads=1" in lines
        step = chosen.max_step(slew)
        assert next(line for line in lines if line.startswith("tran ")).startswith(f"tran {step:.6g} ")


def test_capacitance_decks_take_the_ac_option_line(netlist):
    lines = errata.capacitance_deck("sg13g2_IOPadIn", netlist).splitlines()
    assert options.AC.option_line in lines and "set num_threads=1" in lines


def fake_runs(monkeypatch, pairs):
    """Stands in for the ngspice runs: pairs of (errata values, kit values), None for a failed run."""
    results = []
    for index, pair in enumerate(pairs):
        for which, values in zip(("errata", "kit"), pair):
            results.append(SimpleNamespace(ok=values is not None, values=values or {},
                                           folder=Path(which) / f"point{index}", failure="timestep too small"))
    monkeypatch.setattr(errata, "run_pool", lambda jobs, workers: results)
    return [(errata.RECEIVE, 0.1e-9, 1e-12, ("rise",), None)] * len(pairs)


def test_transition_difference_is_the_worst_in_both_orders(monkeypatch, tmp_path):
    small = ({"rise_delay_s": 100.1e-12, "rise_slew_s": 50e-12}, {"rise_delay_s": 100e-12, "rise_slew_s": 50e-12})
    large = ({"rise_delay_s": 100e-12, "rise_slew_s": 50.1e-12}, {"rise_delay_s": 100e-12, "rise_slew_s": 50e-12})
    for pairs in ((small, large), (large, small)):
        points = fake_runs(monkeypatch, pairs)
        worst, compared, skipped = errata.figure_transitions(tmp_path, {"errata": "a", "kit": "b"}, points)
        assert worst == pytest.approx(0.1 / 50)
        assert compared == 4 and skipped == []


def test_a_point_the_kit_cards_do_not_finish_is_listed(monkeypatch, tmp_path):
    done = ({"rise_delay_s": 100.1e-12}, {"rise_delay_s": 100e-12})
    points = fake_runs(monkeypatch, [done, ({"rise_delay_s": 1e-9}, None)])
    worst, compared, skipped = errata.figure_transitions(tmp_path, {"errata": "a", "kit": "b"}, points)
    assert worst == pytest.approx(1e-3)
    assert compared == 1 and skipped == ["point1: timestep too small"]


def test_no_transition_compared_gives_no_value(monkeypatch, tmp_path):
    points = fake_runs(monkeypatch, [({"rise_delay_s": 1e-9}, None)])
    worst, compared, skipped = errata.figure_transitions(tmp_path, {"errata": "a", "kit": "b"}, points)
    assert worst is None and compared == 0


def test_a_failed_errata_run_gives_no_value(monkeypatch, tmp_path):
    points = fake_runs(monkeypatch, [(None, {"rise_delay_s": 1e-9})])
    worst, compared, skipped = errata.figure_transitions(tmp_path, {"errata": "a", "kit": "b"}, points)
    assert worst is None
    assert "errata run failed" in skipped[0]


def test_a_transition_without_a_number_fails(monkeypatch, tmp_path):
    done = ({"rise_delay_s": 100e-12}, {"rise_delay_s": 100e-12})
    garbled = ({"rise_delay_s": float("nan")}, {"rise_delay_s": 100e-12})
    points = fake_runs(monkeypatch, [done, garbled])
    worst, _, _ = errata.figure_transitions(tmp_path, {"errata": "a", "kit": "b"}, points)
    assert not errata.report("transition_difference", worst, errata.DELAY_BOUND)
