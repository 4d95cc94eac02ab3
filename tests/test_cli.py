import subprocess
import sys
from pathlib import Path

import pytest

from trips import cells as cell_table
from trips import cli, corners, kit
from trips.capacitance import PinCapacitance

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KNOWN_CELLS = ", ".join(cell_table.CELL_FAMILIES)
CORNER_CHOICE = "(give --corner one of nominal, burn-in, cold-start)"


def case(mean):
    return PinCapacitance(mean, mean, mean)


@pytest.mark.parametrize("first, second, chosen", [(100e-15, 120e-15, "c2p_high"), (120e-15, 100e-15, "c2p_low")])
def test_larger_pad_capacitance_is_written_in_either_order(first, second, chosen):
    label, value = cli.larger({"c2p_low": case(first), "c2p_high": case(second)})
    assert label == chosen
    assert value.mean == max(first, second)


def test_equal_pad_capacitances_keep_the_first():
    assert cli.larger({"c2p_low": case(100e-15), "c2p_high": case(100e-15)})[0] == "c2p_low"


def test_no_case_to_choose_from_fails():
    with pytest.raises(ValueError):
        cli.larger({})


def test_three_state_pad_is_measured_with_the_driver_off_at_both_levels(corner):
    cases = cli.side_levels("sg13g2_IOPadTriOut30mA", "pad", corner)
    assert cases == {"c2p_low": {"c2p_en": 0, "c2p": 0}, "c2p_high": {"c2p_en": 0, "c2p": corner.vdd}}


@pytest.mark.parametrize("cell, pin, levels", [
    ("sg13g2_IOPadTriOut30mA", "c2p", {"c2p_en": 0}),
    ("sg13g2_IOPadTriOut30mA", "c2p_en", {"c2p": 0}),
    ("sg13g2_IOPadOut16mA", "c2p", {}),
    ("sg13g2_IOPadIn", "pad", {}),
])
def test_other_pins_have_one_case(corner, cell, pin, levels):
    assert cli.side_levels(cell, pin, corner) == {"": levels}


def test_capacitance_pins_take_inputs_and_three_state_outputs(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    assert sorted(cli.capacitance_pins(library, "sg13g2_IOPadTriOut4mA")) == ["c2p", "c2p_en", "pad"]
    assert cli.capacitance_pins(library, "sg13g2_IOPadOut16mA") == ["c2p"]
    assert cli.capacitance_pins(library, "sg13g2_IOPadIn") == ["pad"]


def test_inout_pad_is_measured_with_the_driver_off_and_p2c_has_no_capacitance(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    assert sorted(cli.capacitance_pins(library, "sg13g2_IOPadInOut16mA")) == ["c2p", "c2p_en", "pad"]
    assert cli.side_levels("sg13g2_IOPadInOut30mA", "pad", corner) == cli.pad_levels(corner)


def test_readback_drives_the_smallest_grid_loads_at_the_fastest_slew(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    arc = cell_table.make_arc("sg13g2_IOPadInOut30mA", "receive")
    grid = kit.arc_grid(library, arc)
    point = cli.readback_point(library, arc, grid)
    slews, loads = kit.arc_grid(library, cell_table.make_arc("sg13g2_IOPadInOut30mA", "drive"))
    assert (point.slew, point.pad_load, point.p2c_load) == (min(slews), min(loads), min(grid[1]))
    assert point.pad_load == pytest.approx(1e-12) and point.p2c_load == pytest.approx(24e-15)


# refusals

def commands(corner="nominal", cell="sg13g2_IOPadTriOut30mA"):
    return [
        ["characterise", "--corner", corner, "--cells", cell],
        ["capacitance", "--corner", corner, "--cell", cell, "--pin", "pad"],
        ["liberty", "--corner", corner],
    ]


@pytest.fixture
def no_work(monkeypatch):
    def refused(*arguments, **keywords):
        raise AssertionError("a netlist, an ngspice run or a library came before the checks")
    for name in ("build_netlists", "run_pool", "write_library"):
        monkeypatch.setattr(cli, name, refused)


def refusal(capsys, tmp_path, command):
    status = cli.main(command + ["--build", str(tmp_path / "build")])
    out, err = capsys.readouterr()
    assert status == 2
    assert out == ""
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1 and err.endswith("\n")
    assert lines[0].startswith("trips: ")
    return lines[0]


@pytest.mark.parametrize("command", commands(corner="nokit"), ids=lambda command: command[0])
def test_unknown_corner_is_refused(capsys, tmp_path, no_work, command):
    line = refusal(capsys, tmp_path, command)
    assert line == f"trips: {corners.CORNERS_FILE} has no corner nokit {CORNER_CHOICE}"


@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_unset_pdk_root_is_refused(capsys, tmp_path, monkeypatch, no_work, command):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = refusal(capsys, tmp_path, command)
    assert line == ("trips: PDK_ROOT is not set, so kit ihp-sg13g2 cannot be found "
                    "(set PDK_ROOT to the folder that holds ihp-sg13g2)")


@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_pdk_root_without_the_kit_is_refused(capsys, tmp_path, monkeypatch, no_work, command):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    line = refusal(capsys, tmp_path, command)
    assert line == (f"trips: kit ihp-sg13g2 is missing at {tmp_path / 'ihp-sg13g2'} "
                    "(set PDK_ROOT to the folder that holds ihp-sg13g2)")


@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_kit_without_the_io_library_is_refused(capsys, tmp_path, monkeypatch, no_work, command):
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    line = refusal(capsys, tmp_path, command)
    assert line == (f"trips: kit ihp-sg13g2 at {tmp_path / 'pdk' / 'ihp-sg13g2'} has no I/O library libs.ref/sg13g2_io "
                    "(install the kit with its sg13g2_io library or set PDK_ROOT to a kit that has it)")


def test_unknown_cells_are_refused(capsys, tmp_path, no_work):
    line = refusal(capsys, tmp_path, ["characterise", "--corner", "nominal", "--cells", "nocell"])
    assert line == f"trips: nocell is not a cell that TRIPS characterises (give --cells one or more of {KNOWN_CELLS})"


def test_several_unknown_cells_are_named_together(capsys, tmp_path, no_work):
    command = ["characterise", "--corner", "nominal", "--cells", "sg13g2_IOPadIn", "othercell", "nocell"]
    line = refusal(capsys, tmp_path, command)
    assert line.startswith("trips: nocell, othercell are not cells that TRIPS characterises")


def test_unknown_capacitance_cell_is_refused(capsys, tmp_path, no_work):
    line = refusal(capsys, tmp_path, ["capacitance", "--corner", "nominal", "--cell", "nocell", "--pin", "pad"])
    assert line == f"trips: nocell is not a cell that TRIPS characterises (give --cell one of {KNOWN_CELLS})"


@pytest.mark.parametrize("case, fault", [
    ("corners_not_toml.toml",
     " is not valid TOML (Expected '=' after a key in a key/value pair (at line 4, column 7))"),
    ("corners_missing_key.toml", ": corner nominal has no iovdd"),
    ("corners_wrong_key.toml", ": corner nominal has no vdd and has unknown keys vcc"),
    ("corners_text_voltage.toml", ": corner nominal: vdd must be a number, not '1.2 V'"),
], ids=["not_toml", "missing_key", "wrong_key", "text_voltage"])
@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_garbled_corner_file_is_refused(capsys, tmp_path, monkeypatch, no_work, command, case, fault):
    monkeypatch.setattr(corners, "CORNERS_FILE", CASES / case)
    line = refusal(capsys, tmp_path, command)
    assert line == f"trips: {CASES / case}{fault} (correct the corner file)"


def test_unknown_corner_is_refused_by_the_command(tmp_path):
    run = subprocess.run([sys.executable, "-m", "trips.cli", "characterise", "--corner", "nokit",
                          "--build", str(tmp_path / "build")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "Traceback" not in run.stderr
    assert run.stderr.splitlines() == [
        f"trips: {ROOT.resolve() / 'corners.toml'} has no corner nokit {CORNER_CHOICE}"]
    assert not (tmp_path / "build").exists()


def test_checked_arguments_reach_each_command(capsys, tmp_path, monkeypatch, corner):
    calls = []
    monkeypatch.setattr(cli, "characterise", lambda *arguments: calls.append(arguments[:2]) or 0)
    monkeypatch.setattr(cli, "pin_capacitance", lambda *arguments: calls.append(arguments[:2]) or 0)
    monkeypatch.setattr(cli, "write_library", lambda *arguments: calls.append(arguments[:1]) or tmp_path / "out.lib")
    for command in commands():
        assert cli.main(command + ["--build", str(tmp_path / "build")]) == 0
    assert calls == [(corner, ["sg13g2_IOPadTriOut30mA"]), (corner, "sg13g2_IOPadTriOut30mA"), (corner,)]
    assert capsys.readouterr().err == ""
