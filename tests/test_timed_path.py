from pathlib import Path

import pytest

from trips import options
from trips.checks import timed_path
from trips.checks.timed_path import (
    PATHS, TimedPathError, figures, held_levels, parse_sta, percent_error, read_verilog, spice_delays,
    sta_arrivals)
from trips.corners import Corner
from trips.options import OptionSet


CASES = Path(__file__).parent / "cases"
PADS = CASES / "timed_path_pads.lib"
PATH = {path.name: path for path in PATHS}

# a report in OpenSTA's layout; its numbers are made up for these tests
REPORT = """timed_path begin {name}
Startpoint: {flop} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {port} (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
   0.006000    0.100000    0.000000    0.000000 ^ clk (in)
               0.075000    0.000000    0.000000 ^ {flop}/CLK (sg13g2_dfrbp_1)
   0.030000    0.100000    0.300000    0.300000 {q} {flop}/Q (sg13g2_dfrbp_1)
               0.130000    0.000000    0.300000 {q} {driver}/{pin} (sg13g2_IOPadTriOut30mA)
   5.300000    1.000000    {delay:.6f}    {arrival:.6f} {pad} {driver}/pad (sg13g2_IOPadTriOut30mA)
               1.000000    0.000000    {arrival:.6f} {pad} {port} (out)
                                       {arrival:.6f}   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)


timed_path end {name}
"""
ARRIVALS = {"data_rise": 2.3, "data_fall": 2.1, "enable_rise": 2.5, "enable_fall": 2.2}
MARK = {"rise": "^", "fall": "v"}


def report(name, arrival=None, pad_edge=None, flop_edge=None):
    path = PATH[name]
    arrival = ARRIVALS[name] if arrival is None else arrival
    return REPORT.format(name=name, flop=path.flop, port=path.port, driver=path.driver, pin=path.pin,
                         q=MARK[flop_edge or path.flop_edge], pad=MARK[pad_edge or path.edge],
                         delay=arrival - 0.3, arrival=arrival)


def full_report(**changes):
    return "".join(changes.get(path.name, report(path.name)) for path in PATHS)


# spice values: clock at 20.0625 ns and so on, pad start and end at the rails; made up for these tests
def spice_values(**changes):
    values = {}
    for path in PATHS:
        clock = path.start + timed_path.RAMP / 2
        rising = path.edge == "rise"
        values.update({
            f"{path.name}_clock": clock,
            f"{path.name}_pad": clock + 2.4e-9,
            f"{path.name}_start": 0.0 if rising else 3.3,
            f"{path.name}_end": 3.3 if rising else 0.0,
        })
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def sta_report(corner, tmp_path_factory):
    cells = timed_path.stdcell_file(corner, "lib")
    return timed_path.run_sta(PADS, cells, tmp_path_factory.mktemp("sta"))


# opensta, once

def test_opensta_chains_the_library_tables(sta_report):
    reports = parse_sta(sta_report)
    arrivals = sta_arrivals(sta_report)
    assert set(arrivals) == set(PATH)
    # the made-up tables are flat, so each pad adds exactly its table value
    pad_delays = {"data_rise": 2.0, "data_fall": 1.5, "enable_rise": 2.5, "enable_fall": 2.25}
    for name, delay in pad_delays.items():
        points = {point.pin: point for point in reports[name].points}
        path = PATH[name]
        added = points[f"{path.driver}/pad"].time - points[f"{path.driver}/{path.pin}"].time
        assert added == pytest.approx(delay, abs=1e-6)
        assert arrivals[name] == pytest.approx(reports[name].arrival * 1e-9)


def test_the_enable_fall_is_not_taken_through_the_slower_disable_arc(sta_report):
    # the made-up disable tables are 3 ns against 2.25 ns for the enable
    points = parse_sta(sta_report)["enable_fall"].points
    assert [point.edge for point in points] == ["rise", "rise", "rise", "rise", "fall", "fall"]


# opensta output

def test_a_whole_report_reads():
    arrivals = sta_arrivals(full_report())
    assert arrivals == {name: pytest.approx(value * 1e-9) for name, value in ARRIVALS.items()}


def test_a_warning_fails():
    text = "Warning 1210: pads.lib line 68, missing rise_transition.\n" + full_report()
    with pytest.raises(TimedPathError, match="Warning 1210"):
        sta_arrivals(text)


def test_an_error_fails():
    with pytest.raises(TimedPathError, match="Error: cannot open"):
        sta_arrivals(full_report() + "Error: cannot open pads.lib\n")


def test_a_garbled_point_line_fails():
    text = full_report().replace("2.200000 v low_pad (out)", "2.2x0000 v low_pad (out)")
    with pytest.raises(TimedPathError, match="cannot read the OpenSTA line"):
        sta_arrivals(text)


def test_a_line_outside_the_reports_fails():
    with pytest.raises(TimedPathError, match="cannot read the OpenSTA line"):
        sta_arrivals("CELLS 2\n" + full_report())


def test_a_missing_path_fails():
    with pytest.raises(TimedPathError, match="no path for enable_rise"):
        sta_arrivals(full_report(enable_rise=""))


def test_no_paths_found_fails():
    text = full_report(data_fall="timed_path begin data_fall\nNo paths found.\ntimed_path end data_fall\n")
    with pytest.raises(TimedPathError, match="No paths found"):
        sta_arrivals(text)


def test_a_missing_arrival_line_fails():
    lines = report("data_rise").splitlines(keepends=True)
    text = full_report(data_rise="".join(line for line in lines if "data arrival time" not in line))
    with pytest.raises(TimedPathError, match="no whole path for data_rise"):
        sta_arrivals(text)


def test_a_report_that_never_ends_fails():
    text = full_report().replace("timed_path end enable_fall\n", "")
    with pytest.raises(TimedPathError, match="never ends"):
        sta_arrivals(text)


def test_an_enable_path_through_the_falling_enable_fails():
    # the disable arc: c2p_en falls and the pad falls
    with pytest.raises(TimedPathError, match="enable_fall: OpenSTA times"):
        sta_arrivals(full_report(enable_fall=report("enable_fall", flop_edge="fall")))


def test_sta_timing_the_other_pad_edge_fails():
    with pytest.raises(TimedPathError, match="enable_rise: OpenSTA times"):
        sta_arrivals(full_report(enable_rise=report("enable_rise", pad_edge="fall")))


def test_another_clock_slew_fails():
    text = full_report().replace("0.006000    0.100000", "0.006000    0.133333", 1)
    with pytest.raises(TimedPathError, match="slew of 0.133333"):
        sta_arrivals(text)


# opensta run

def test_a_missing_library_fails(corner, tmp_path):
    with pytest.raises(TimedPathError, match="missing"):
        timed_path.run_sta(tmp_path / "trips_nominal.lib", timed_path.stdcell_file(corner, "lib"), tmp_path)


def test_main_fails_on_a_missing_library(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    status = timed_path.main(["--corner", "nominal", "--lib", str(tmp_path / "none.lib"),
                              "--netlist", str(netlist), "--out", str(tmp_path)])
    assert status == 1
    assert "timed path check failed" in capsys.readouterr().err


def test_main_fails_on_a_library_of_another_netlist(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{PADS}"\n')
    status = timed_path.main(["--corner", "nominal", "--lib", str(PADS), "--netlist", str(netlist),
                              "--out", str(tmp_path)])
    assert status == 1
    assert "records no netlist hash" in capsys.readouterr().err


def test_a_corner_without_a_standard_cell_library_fails():
    corner = Corner(name="odd", mos="tt", vdd=1.1, iovdd=3.3, temperature=25)
    with pytest.raises(TimedPathError, match="no standard-cell file"):
        timed_path.stdcell_file(corner, "lib")


# percent and worst

def test_just_inside_and_just_past_ten_percent():
    assert percent_error(1.0999e-9, 1e-9) < 10
    assert percent_error(1.1001e-9, 1e-9) > 10
    assert percent_error(0.9001e-9, 1e-9) < 10
    assert percent_error(0.8999e-9, 1e-9) > 10


def test_the_verdict_line_just_inside_and_just_past_ten_percent():
    assert "within" in timed_path.verdict(9.999)
    assert "past" in timed_path.verdict(10.001)
    assert " = " not in timed_path.verdict(10.001)


def test_percent_of_a_worked_case():
    assert percent_error(2.2e-9, 2e-9) == pytest.approx(10.0)
    assert percent_error(1.8e-9, 2e-9) == pytest.approx(10.0)


def test_a_delay_of_zero_or_below_fails():
    with pytest.raises(TimedPathError):
        percent_error(1e-9, 0.0)
    with pytest.raises(TimedPathError):
        percent_error(1e-9, -1e-9)


@pytest.mark.parametrize("first, second", [(1.05e-9, 1.12e-9), (1.12e-9, 1.05e-9)])
def test_the_worst_is_picked_in_either_order(first, second):
    found = figures({"data_rise": first, "data_fall": second}, {"data_rise": 1e-9, "data_fall": 1e-9})
    assert found["worst_pct"] == pytest.approx(12.0)
    assert found["data_rise_pct"] == pytest.approx(100 * (first - 1e-9) / 1e-9)


# ngspice edges

def test_rails_and_crossings_give_the_delays(corner):
    assert spice_delays(spice_values(), corner) == {name: pytest.approx(2.4e-9) for name in PATH}


def test_a_pad_that_falls_where_sta_times_a_rise_fails(corner):
    values = spice_values(enable_rise_start=3.3, enable_rise_end=0.0)
    with pytest.raises(TimedPathError, match="STA times a rise at high_pad, but the pad makes a fall"):
        spice_delays(values, corner)


def test_a_pad_that_rises_where_sta_times_a_fall_fails(corner):
    values = spice_values(enable_fall_start=0.0, enable_fall_end=3.3)
    with pytest.raises(TimedPathError, match="STA times a fall at low_pad, but the pad makes a rise"):
        spice_delays(values, corner)


def test_a_pad_that_does_not_move_fails(corner):
    with pytest.raises(TimedPathError, match="no edge"):
        spice_delays(spice_values(data_fall_end=1.7), corner)


# 0.1 % of 3.3 V is 3.3 mV, on either side of each rail
@pytest.mark.parametrize("name, start", [
    ("enable_rise", 0.00331), ("enable_rise", -0.00331), ("enable_fall", 3.29669), ("enable_fall", 3.30331),
    ("data_rise", 0.00331), ("data_fall", 3.30331),
])
def test_a_pad_just_past_a_tenth_of_a_percent_of_its_rail_fails(corner, name, start):
    with pytest.raises(TimedPathError, match=f"{name}: .* not within 0.1 %"):
        spice_delays(spice_values(**{f"{name}_start": start}), corner)


@pytest.mark.parametrize("name, start", [
    ("enable_rise", 0.00329), ("enable_rise", -0.00329), ("enable_fall", 3.29671), ("enable_fall", 3.30329),
])
def test_a_pad_just_inside_a_tenth_of_a_percent_of_its_rail_passes(corner, name, start):
    assert name in spice_delays(spice_values(**{f"{name}_start": start}), corner)


def test_a_pad_left_where_the_floating_start_put_it_fails(corner):
    # the start levels of the deck without pulls at nominal
    values = spice_values(enable_rise_start=-0.02813088, enable_fall_start=3.341845)
    with pytest.raises(TimedPathError, match="enable_rise.*enable_fall"):
        spice_delays(values, corner)


def test_every_failing_path_is_named(corner):
    values = spice_values(data_rise_start=0.5, enable_fall_start=0.0, enable_fall_end=3.3)
    with pytest.raises(TimedPathError, match="data_rise.*enable_fall"):
        spice_delays(values, corner)


# design and deck

def test_the_design_reads():
    design = read_verilog(timed_path.VERILOG.read_text())
    assert design.name == "timed_path"
    assert {path.port for path in PATHS} <= set(design.outputs)
    assert len(design.instances) == 5


@pytest.mark.parametrize("old, new, message", [
    ("wire data_q;", "wire data_q;\n  assign data_q = 1'b0;", "cannot read the Verilog statement"),
    (".Q(data_q)", ".Q(dat_q)", "never declared"),
    ("endmodule", "", "endmodule"),
    (".CLK(clk), .D(data_d)", ".CLK(clk), .CLK(data_d)", "twice"),
    ("input low_c2p;", "", "port list"),
])
def test_a_garbled_design_fails(old, new, message):
    text = timed_path.VERILOG.read_text()
    assert old in text
    with pytest.raises(TimedPathError, match=message):
        read_verilog(text.replace(old, new))


def test_an_instance_that_misses_a_pin_fails():
    design = read_verilog(timed_path.VERILOG.read_text().replace(", .Q_N()", "", 1))
    ports = {"sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
             "sg13g2_IOPadTriOut30mA": ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]}
    with pytest.raises(TimedPathError, match="missing Q_N"):
        timed_path.spice_instances(design, ports)


def test_the_enable_drivers_hold_the_level_of_their_edge():
    design = read_verilog(timed_path.VERILOG.read_text())
    drivers = {instance.name: instance for instance in design.instances}
    levels = held_levels()
    for path in PATHS:
        if path.pin != "c2p_en":
            continue
        level = levels[drivers[path.driver].pins["c2p"]]
        assert level == (1 if path.edge == "rise" else 0)
    assert levels["reset_n"] == 1


def test_the_deck_and_opensta_get_the_same_load_and_clock(corner, netlist, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"')
    design = read_verilog(timed_path.VERILOG.read_text())
    deck = timed_path.spice_deck(design, corner, cells)
    preamble = timed_path.sta_preamble(PADS, timed_path.stdcell_file(corner, "lib"))
    lines = deck.splitlines()
    assert lines[0].startswith("* trips timed path")
    assert timed_path.option_set().option_line in lines
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert float(tran[1]) == float(tran[4]) == pytest.approx(timed_path.max_step())
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    for port in ("data_pad", "high_pad", "low_pad"):
        assert f"cload_{port} {port} 0 5e-12" in lines
    assert "set load 5" in preamble.splitlines()
    assert "set clock_transition 0.1" in preamble.splitlines()
    clock = next(line for line in lines if line.startswith("vclk "))
    # 10-90 % of a straight ramp of 0.125 ns is 0.1 ns
    assert "2e-08 0 2.0125e-08 1.2" in clock


def deck_pulls(deck):
    """Rail, expression and PWL points of every pull in a rendered deck, by pad."""
    lines = deck.splitlines()
    sources = {line.split()[0]: line.split() for line in lines if line.startswith(("vpull_", "bpull_"))}
    found = {}
    for name, words in sources.items():
        if not name.startswith("bpull_"):
            continue
        pad, rail = words[1], words[2]
        assert name == f"bpull_{pad}"
        control = sources[f"vpull_{pad}"]
        assert control[1:3] == [f"pull_{pad}", "0"]
        text = " ".join(control[3:])
        assert text.startswith("pwl(") and text.endswith(")")
        numbers = [float(word) for word in text[4:-1].split()]
        found[pad] = (rail, " ".join(words[3:]), list(zip(numbers[::2], numbers[1::2])))
    assert len(sources) == 2 * len(found)
    return found


def test_the_deck_pulls_each_enable_pad_to_the_rail_it_leaves(corner, netlist, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"')
    deck = timed_path.spice_deck(read_verilog(timed_path.VERILOG.read_text()), corner, cells)
    found = deck_pulls(deck)
    assert set(found) == {"high_pad", "low_pad"}
    assert found["high_pad"][0] == "iovss"
    assert found["low_pad"][0] == "iovdd"
    for pad, (rail, expression, points) in found.items():
        assert expression == f"i=v(pull_{pad})*(v({pad})-v({rail}))"
        # 5 pF and 0.3 pF of pad over 0.3 ns
        conductance = pytest.approx(5.3e-12 / 0.3e-9, rel=1e-6)
        times = [pytest.approx(time, abs=1e-15) for time in (0.0, 40e-9, 40.2e-9, 59.5e-9, 59.7e-9)]
        assert [time for time, _ in points] == times
        assert [value for _, value in points] == [0.0, 0.0, conductance, conductance, 0.0]


def test_the_pulls_span_the_disable_the_c2p_change_and_end_before_the_edge():
    levels = timed_path.INPUT_LEVELS
    disable = timed_path.DISABLE_EDGE * timed_path.PERIOD
    assert timed_path.level_at(levels["enable_d"], disable - timed_path.PERIOD) == 1
    assert timed_path.level_at(levels["enable_d"], disable) == 0
    for pull in timed_path.pulls():
        path = next(path for path in PATHS if path.port == pull.port)
        c2p = {"high_pad": "high_c2p", "low_pad": "low_c2p"}[pull.port]
        # the driver holds the pad at the pull's rail until the disable
        assert timed_path.level_at(levels[c2p], disable) == (0 if pull.rail == "iovss" else 1)
        change = levels[c2p][-1][0]
        assert pull.on == disable
        assert pull.on + timed_path.PULL_RAMP < change
        assert change + timed_path.RAMP < pull.off - timed_path.PULL_RAMP
        assert pull.off == pytest.approx(path.start - timed_path.PULL_GAP)


@pytest.mark.parametrize("step", [None, 10e-12, 3.3e-12, 0.4e-12])
def test_the_run_stops_after_every_measurement_and_off_the_half_step(step):
    stop = timed_path.stop_time(step)
    step = step or timed_path.max_step()
    assert all(path.end < stop for path in PATHS)
    last = max(time for levels in (timed_path.clock_levels(), *timed_path.INPUT_LEVELS.values())
               for time, _ in levels) + timed_path.RAMP
    assert (stop - last) / step % 1 == pytest.approx(0.25, abs=1e-6)


def test_the_deck_takes_the_least_reltol_of_the_chosen_sets_and_its_step_at_the_clock(monkeypatch):
    for family in timed_path.FAMILIES:
        monkeypatch.setitem(options.CHOSEN, family, OptionSet(family, 1e-4, 1.0, 0.4e-12))
    tight = OptionSet("tight", 1e-5, 0.05, 0.4e-12)
    monkeypatch.setitem(options.CHOSEN, "enable", tight)
    assert timed_path.option_set() == tight
    assert timed_path.max_step() == pytest.approx(0.05 * timed_path.CLOCK_TRANSITION)
    # a share that allows more than the limit is held at it
    monkeypatch.setitem(options.CHOSEN, "enable", OptionSet("loose", 1e-5, 1.0, 0.4e-12))
    assert timed_path.max_step() == timed_path.STEP_LIMIT
    # of equal reltol, the first family's set
    for family in timed_path.FAMILIES:
        monkeypatch.setitem(options.CHOSEN, family, OptionSet(family, 1e-4, 0.02 if family == "drive" else 0.05,
                                                               1e-12))
    assert timed_path.option_set().name == "drive"
    assert timed_path.max_step() == pytest.approx(0.02 * timed_path.CLOCK_TRANSITION)
    monkeypatch.setitem(options.CHOSEN, "disable", OptionSet("disable", 3e-5, 0.05, 1e-12))
    assert timed_path.option_set().name == "disable"
    assert timed_path.max_step() == pytest.approx(0.05 * timed_path.CLOCK_TRANSITION)


def test_a_header_at_another_temperature_fails(corner, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* hot\n.temp 125\n")
    with pytest.raises(TimedPathError, match="125.0 C"):
        timed_path.header_lines(corner, header)
