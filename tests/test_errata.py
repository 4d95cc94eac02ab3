import pytest

from trips import errata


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
