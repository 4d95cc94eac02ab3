import shutil
from pathlib import Path

import numpy as np
import pytest

from trips import decks
from trips.checks import net_load
from trips.checks.net_load import NetLoadError, Probe, compare, library_tables, net_points, parse_report, probes
from trips.checks.offgrid import Error, worst, written_pads
from trips.tables import interpolator

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_IOPadTriOut4mA"
INDEX_1 = np.array([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]) * 1e-9
INDEX_2 = np.array([1.0, 2.0, 3.0, 4.0, 7.0, 10.0]) * 1e-12


def case(name):
    return (CASES / f"net_load_{name}.lib").read_text()


class Pad:
    capacitance, rise_capacitance, fall_capacitance = 0.2e-12, 0.21e-12, 0.19e-12


# points

def interval(axis, value):
    return int(np.searchsorted(axis, value)) - 1


def share(axis, value):
    index = interval(axis, value)
    return (value - axis[index]) / (axis[index + 1] - axis[index])


def node_weight(axis, node, value):
    """The weight of a node in linear interpolation at value along one axis."""
    index = min(max(interval(axis, value), 0), len(axis) - 2)
    part = share(axis, value)
    if node == index:
        return 1 - part
    if node == index + 1:
        return part
    return 0.0


def test_every_node_weighs_at_least_036_and_the_first_load_interval_and_last_intervals_hold_points():
    points = net_points(INDEX_1, INDEX_2, np.random.default_rng(net_load.SEED))
    assert len(points) == len(INDEX_1) * len(INDEX_2)
    for i in range(len(INDEX_1)):
        for j in range(len(INDEX_2)):
            weight = max(node_weight(INDEX_1, i, slew) * node_weight(INDEX_2, j, load) for slew, load, _ in points)
            assert weight >= 0.36
    assert sorted({interval(INDEX_1, slew) for slew, load, _ in points if interval(INDEX_2, load) == 0}) == list(
        range(len(INDEX_1) - 1))
    assert any(interval(INDEX_1, slew) == 5 and interval(INDEX_2, load) == 4 for slew, load, _ in points)
    for slew, load, _ in points:
        for axis, value in ((INDEX_1, slew), (INDEX_2, load)):
            part = share(axis, value)
            assert 0.1 <= part <= 0.9 and abs(part - 0.5) >= 0.1


def test_each_point_runs_at_its_net_capacitance_less_the_written_pad_capacitance():
    tables, missing = library_tables(case("net_index"))
    assert [family for family, _ in tables] == ["drive", "enable"]
    found = probes(tables, {CELL: Pad})
    nets = net_points(INDEX_1, INDEX_2, np.random.default_rng(net_load.SEED))
    drive = [point for point in found if point.family == "drive"]
    assert np.array([(point.slew, point.load) for point in drive]) == pytest.approx(
        np.array([(slew, net - Pad.capacitance) for slew, net, _ in nets]), rel=1e-12, abs=0)
    assert len({point.name for point in found}) == len(found) == 2 * len(nets)


def test_a_pad_capacitance_that_leaves_no_load_outside_the_cell_fails():
    tables, _ = library_tables(case("net_index"))

    class Large:
        capacitance = 1.2e-12
    with pytest.raises(NetLoadError, match="leaves no load outside"):
        probes(tables, {CELL: Large})


def test_a_cell_without_a_pad_capacitance_fails():
    tables, _ = library_tables(case("net_index"))
    with pytest.raises(NetLoadError, match="no pad capacitance"):
        probes(tables, {})


# library

def test_tables_read_in_seconds_and_farads_and_missing_cells_are_named():
    tables, missing = library_tables(case("net_index"))
    family, arc = tables[0]
    assert family == "drive" and arc.cell == CELL
    assert arc.index_1 == pytest.approx(INDEX_1, rel=1e-12, abs=0)
    assert arc.index_2 == pytest.approx(INDEX_2, rel=1e-12, abs=0)
    assert arc.values["cell_rise"][0][0] == pytest.approx(1.32533e-9, rel=1e-9, abs=0)
    assert [cell for cell, _ in missing] == ["sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut16mA",
                                              "sg13g2_IOPadInOut30mA"]
    assert {reason for _, reason in missing} == {"is not in the library"}


def test_a_cell_without_its_enable_arc_is_named():
    text = case("net_index").replace("timing_type : three_state_enable;", "timing_type : three_state_other;")
    tables, missing = library_tables(text)
    assert [family for family, _ in tables] == ["drive"]
    assert (CELL, "has no three_state_enable arc from c2p_en to pad") in missing


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing_type : combinational;", "timing_type : other;")
     .replace("timing_type : three_state_enable;", "timing_type : other;"), "has no drive or enable arc"),
    (lambda text: text.replace('"1.32533, ', '"1.32533 1.2, ', 1), "does not read as a table"),
    (lambda text: text.replace('time_unit : "1ns";', ""), "does not read"),
    (lambda text: text.replace("timing_type : three_state_disable;", "timing_type : three_state_enable;"),
     "2 three_state_enable arcs"),
])
def test_a_library_that_does_not_serve_fails(change, message):
    with pytest.raises(NetLoadError, match=message):
        library_tables(change(case("net_index")))


def test_the_written_pad_capacitances_are_read():
    pads = written_pads(case("net_index"))
    assert pads[CELL].capacitance == pytest.approx(0.109952e-12, rel=1e-9, abs=0)
    assert pads[CELL].rise_capacitance != pads[CELL].fall_capacitance


# opensta

REPORT = """net_load begin d0
Library: trips_nominal
Cell: sg13g2_IOPadTriOut4mA
Arc sense: positive_unate
Arc type: combinational
c2p ^ -> pad ^
P = 1.000000 V = 1.200000 T = 25.000000
------- input_net_transition = 0.050000
|       total_output_net_capacitance = 1.209971
|        1.000000     2.000000
v      --------------------
0.020000 | 1.325330     1.771140
0.100000 | 1.344450     1.790410
Table value = 1.428000
PVT scale factor = 1.000000
Delay = 1.428000

------- input_net_transition = 0.050000
|       total_output_net_capacitance = 1.209971
|        1.000000     2.000000
v      --------------------
0.020000 | 0.936870     1.851640
0.100000 | 0.936860     1.851650
Table value = 1.129000
PVT scale factor = 1.000000
Slew = 1.129000
Driver waveform slew = 1.129000

.............................................

c2p v -> pad v
P = 1.000000 V = 1.200000 T = 25.000000
------- input_net_transition = 0.050000
|       total_output_net_capacitance = 1.209933
|        1.000000     2.000000
v      --------------------
0.020000 | 1.185440     1.620670
0.100000 | 1.205570     1.640810
Table value = 1.280000
PVT scale factor = 1.000000
Delay = 1.280000

------- input_net_transition = 0.050000
|       total_output_net_capacitance = 1.209933
|        1.000000     2.000000
v      --------------------
0.020000 | 0.846575     1.690800
0.100000 | 0.846600     1.690810
Table value = 1.024000
PVT scale factor = 1.000000
Slew = 1.024000
Driver waveform slew = 1.024000

.............................................

net_load end d0
"""
POINT = Probe("d0", CELL, "drive", 0.05e-9, 1.1e-12, "near node")


def test_report_gives_each_edge_its_delay_transition_slew_and_load():
    found = parse_report(REPORT, [POINT])
    rise, fall = found[("d0", "rise")], found[("d0", "fall")]
    assert (rise.delay, rise.transition, rise.slew, rise.load) == pytest.approx(
        (1.428e-9, 1.129e-9, 0.05e-9, 1.209971e-12), rel=1e-9, abs=0)
    assert (fall.delay, fall.transition, fall.load) == pytest.approx((1.28e-9, 1.024e-9, 1.209933e-12),
                                                                     rel=1e-9, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Delay = 1.280000\n", ""), "incompletely"),
    (lambda text: text.replace("Slew = 1.129000\n", "Slew = 1.129000\nSlew = 1.2\n"), "incompletely"),
    (lambda text: text.replace("PVT scale factor = 1.000000\nDelay = 1.428000",
                               "PVT scale factor = 1.100000\nDelay = 1.428000"), "cannot read"),
    (lambda text: text.replace("Arc type: combinational\n", "Arc type: combinational\nsomething else\n"),
     "cannot read the OpenSTA line 'something else'"),
    (lambda text: text.replace("net_load end d0\n", ""), "never ends"),
    (lambda text: text + "net_load begin d1\nnet_load end d1\n", "not asked for"),
    (lambda text: "Warning: trips_nominal line 3, unknown attribute\n" + text, "OpenSTA: Warning"),
    (lambda text: text.replace("c2p v -> pad v", "c2p ^ -> pad ^"), "twice"),
    (lambda text: text.replace("c2p v -> pad v", "c2p v -> pad ^"), "0 arcs from c2p to pad v"),
    (lambda text: text.replace("total_output_net_capacitance = 1.209933\n|        1.000000     2.000000\n"
                               "v      --------------------\n0.020000 | 0.846575",
                               "total_output_net_capacitance = 1.3\n|        1.000000     2.000000\n"
                               "v      --------------------\n0.020000 | 0.846575"), "at two loads"),
    (lambda text: "stray line\n" + text, "cannot read the OpenSTA line 'stray line'"),
])
def test_a_garbled_or_incomplete_report_fails(change, message):
    with pytest.raises(NetLoadError, match=message):
        parse_report(change(REPORT), [POINT])


def test_a_point_without_a_report_fails():
    with pytest.raises(NetLoadError, match="reports nothing for d1"):
        parse_report(REPORT, [POINT, Probe("d1", CELL, "drive", 0.05e-9, 1.1e-12, "")])


def test_missing_opensta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(NetLoadError, match="not on PATH"):
        net_load.run_sta(CASES / "net_load_net_index.lib", [POINT], tmp_path)


def test_opensta_adds_the_pad_capacitance_of_each_edge_and_interpolates_as_the_tables_do(tmp_path):
    """OpenSTA's lookups, off the grid in both axes and in the last interval, against bilinear interpolation
    of the same tables at the external load plus the pad's rise or fall capacitance."""
    text = case("net_index")
    tables, _ = library_tables(text)
    pad = written_pads(text)[CELL]
    points = [Probe("d0", CELL, "drive", 0.05e-9, 1.3e-12, ""), Probe("d1", CELL, "drive", 2.0e-9, 8.5e-12, ""),
              Probe("e2", CELL, "enable", 0.25e-9, 5.1e-12, ""), Probe("e3", CELL, "enable", 1.9e-9, 9.2e-12, "")]
    found = parse_report(net_load.run_sta(CASES / "net_load_net_index.lib", points, tmp_path), points)
    arcs = dict(tables)
    for point in points:
        arc = arcs[point.family]
        for edge, (delay, transition) in net_load.TABLES.items():
            lookup = found[(point.name, edge)]
            net = point.load + (pad.rise_capacitance if edge == "rise" else pad.fall_capacitance)
            assert lookup.load == pytest.approx(net, abs=1e-18)
            for quantity, value in ((delay, lookup.delay), (transition, lookup.transition)):
                expected = float(interpolator(arc.index_1, arc.index_2, arc.values[quantity])((point.slew, net)))
                assert value == pytest.approx(expected, abs=2e-15)


# comparison

LOOKUPS = {("d0", "rise"): net_load.Lookup(1050.1e-12, 500e-12, 0.05e-9, 1.3e-12),
           ("d0", "fall"): net_load.Lookup(22.01e-12, 400e-12, 0.05e-9, 1.3e-12)}
DIRECT = {"cell_rise": 1000e-12, "rise_transition": 500e-12, "cell_fall": 20e-12, "fall_transition": 400e-12}


def ratios(lookups, direct=DIRECT):
    return {compared.error.quantity: compared.error.ratio for compared in compare(POINT, lookups, direct)}


def test_just_past_five_percent_and_just_past_two_picoseconds_exceed_the_bound():
    found = ratios(LOOKUPS)
    assert found["cell_rise"] == pytest.approx(50.1 / 50) and found["cell_rise"] > 1
    assert found["cell_fall"] == pytest.approx(2.01 / 2) and found["cell_fall"] > 1
    assert found["rise_transition"] == 0 and found["fall_transition"] == 0


def test_just_inside_both_bounds_passes():
    lookups = {("d0", "rise"): net_load.Lookup(1049.9e-12, 500e-12, 0.05e-9, 1.3e-12),
               ("d0", "fall"): net_load.Lookup(21.99e-12, 400e-12, 0.05e-9, 1.3e-12)}
    assert max(ratios(lookups).values()) < 1


def test_a_lookup_at_another_slew_fails():
    lookups = {**LOOKUPS, ("d0", "fall"): net_load.Lookup(20e-12, 400e-12, 0.06e-9, 1.3e-12)}
    with pytest.raises(NetLoadError, match="took a slew"):
        compare(POINT, lookups, DIRECT)


def test_worst_is_picked_in_both_orders():
    small = Error(CELL, "cell_rise", (0.05e-9, 1.1e-12), 1030e-12, 1000e-12)
    large = Error(CELL, "fall_transition", (0.05e-9, 1.1e-12), 1045e-12, 1000e-12)
    assert worst([small, large]) is large and worst([large, small]) is large


# the whole check

def fake_direct(tmp_path, monkeypatch, change=lambda quantity, value: value, library_text=None):
    """Direct runs that give the values of the case's tables at the external load plus the pad's rise or fall
    capacitance; the library checked may be another text."""
    truth = dict(((family, arc.cell), arc) for family, arc in library_tables(case("net_index"))[0])

    def run(family, arc, points, corner, netlist, folder, cores, pad):
        arc = truth[(family, arc.cell)]
        found = []
        for point in points:
            values = {}
            for quantity in decks.QUANTITIES:
                net = point.load + (pad.rise_capacitance if "rise" in quantity else pad.fall_capacitance)
                lookup = interpolator(arc.index_1, arc.index_2, arc.values[quantity])
                values[quantity] = change(quantity, float(lookup((point.slew, net))))
            found.append(((point.slew, point.load), values))
        return found
    monkeypatch.setattr(net_load, "run_direct", run)
    monkeypatch.setattr(net_load, "same_circuit", lambda library_text, netlist_text: None)
    monkeypatch.setattr(net_load, "build_merged_netlist", lambda source, target: target)
    lib = tmp_path / "trips.lib"
    lib.write_text(library_text or case("net_index"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {tmp_path / 'sg13g2_io.sp'}\n")
    return ["--corner", "nominal", "--lib", str(lib), "--netlist", str(netlist), "--out", str(tmp_path / "out"),
            "--cores", "1"]


@pytest.mark.parametrize("factor, ratio", [(1.0499, "0.9980"), (1.0501, "1.0020")])
def test_the_whole_check_prints_the_worst_share_of_the_bound(tmp_path, monkeypatch, capsys, factor, ratio):
    arguments = fake_direct(tmp_path, monkeypatch,
                            lambda quantity, value: value / factor if quantity == "fall_transition" else value)
    assert net_load.main(arguments) == 0
    output = capsys.readouterr().out
    assert f"worst_ratio = {ratio}\n" in output
    assert output.count(" pF in OpenSTA (near node)") == 2 * 4 * len(INDEX_1) * len(INDEX_2)
    assert "not compared: sg13g2_IOPadTriOut30mA is not in the library\n" in output


def test_a_wrong_value_at_any_single_node_shows(tmp_path, monkeypatch, capsys):
    """The review's case: one node of a drive rise_transition raised by half, away from the first load line."""
    bumped = case("net_index").replace('"0.93687, 1.82054, 2.71118,', '"0.93687, 2.73081, 2.71118,', 1)
    assert bumped != case("net_index")
    arguments = fake_direct(tmp_path, monkeypatch, library_text=bumped)
    assert net_load.main(arguments) == 0
    output = capsys.readouterr().out
    ratio = float(output.split("worst_ratio = ")[1].split()[0])
    assert ratio > 3
    assert "worst: sg13g2_IOPadTriOut4mA rise_transition at 0.0" in output


def test_a_failed_direct_run_fails_the_check(tmp_path, monkeypatch, capsys):
    arguments = fake_direct(tmp_path, monkeypatch)

    def failing(*arguments):
        raise NetLoadError("sg13g2_IOPadTriOut4mA/c2p->pad: no number at (2e-11, 1e-12): prepared")
    monkeypatch.setattr(net_load, "run_direct", failing)
    assert net_load.main(arguments) == 1
    assert "net load check failed: sg13g2_IOPadTriOut4mA/c2p->pad: no number" in capsys.readouterr().err


def test_a_missing_library_fails(tmp_path, capsys):
    assert net_load.main(["--corner", "nominal", "--lib", str(tmp_path / "none.lib"), "--netlist",
                          str(tmp_path / "cells.spice")]) == 1
    assert "net load check failed" in capsys.readouterr().err


@pytest.fixture(scope="module")
def both_conventions(corner, netlist, tmp_path_factory):
    """The check on the drive and enable tables of sg13g2_IOPadTriOut4mA as written with index_2 as the load
    outside the cell, and as written with index_2 as the net's total."""
    chosen = net_load.net_points

    def first_load_interval(index_1, index_2, generator):
        return [point for point in chosen(index_1, index_2, generator) if point[1] < index_2[1]]

    found = {}
    with pytest.MonkeyPatch.context() as patch:
        # the points near the first index_2 line only, where the pad is the largest share of the load
        patch.setattr(net_load, "net_points", first_load_interval)
        for name in ("external_index", "net_index"):
            comparisons, _ = net_load.check(CASES / f"net_load_{name}.lib", corner, netlist,
                                            tmp_path_factory.mktemp(name), 4)
            assert len(comparisons) == 2 * 7 * 4
            found[name] = worst([compared.error for compared in comparisons])
    return found


def test_tables_indexed_by_the_external_load_miss_as_opensta_reads_them(both_conventions):
    miss = both_conventions["external_index"]
    assert miss.ratio > 1.5
    assert miss.quantity in ("rise_transition", "fall_transition")
    assert miss.table > miss.direct


def test_tables_indexed_by_the_net_total_meet_the_bound_as_opensta_reads_them(both_conventions):
    assert both_conventions["net_index"].ratio < 0.5
