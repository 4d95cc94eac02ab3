import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from trips import cells as cell_table
from trips import cli, corners, kit
from trips.capacitance import CapacitanceError, OppositeCharges, PinCapacitance
from trips.characterise import ArcResult

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KNOWN_CELLS = ", ".join(cell_table.CELL_FAMILIES)
CORNER_CHOICE = "(give --corner one of nominal, burn-in, cold-start)"
KIT_PARTS = ("libs.ref/sg13g2_io/spice", "libs.ref/sg13g2_io/lib", "libs.ref/sg13g2_io/lef",
             "libs.tech/ngspice/models", "libs.tech/ngspice/osdi", "libs.tech/ngspice/.spiceinit")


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


@pytest.mark.parametrize("cell, pin, other", [
    ("sg13g2_IOPadTriOut30mA", "c2p", "c2p_en"),
    ("sg13g2_IOPadTriOut4mA", "c2p_en", "c2p"),
    ("sg13g2_IOPadInOut16mA", "c2p", "c2p_en"),
    ("sg13g2_IOPadInOut30mA", "c2p_en", "c2p"),
])
def test_core_inputs_are_measured_at_both_levels_of_the_other(corner, cell, pin, other):
    assert cli.side_levels(cell, pin, corner) == {f"{other}_low": {other: 0}, f"{other}_high": {other: corner.vdd}}


@pytest.mark.parametrize("cell, pin", [("sg13g2_IOPadOut16mA", "c2p"), ("sg13g2_IOPadIn", "pad")])
def test_pins_without_another_core_input_have_one_case(corner, cell, pin):
    assert cli.side_levels(cell, pin, corner) == {"": {}}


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


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit files TRIPS reads, copied, with PDK_ROOT on the copy."""
    copy = tmp_path / "pdk" / kit.KIT
    for part in KIT_PARTS:
        source = kit.kit_root() / part
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            shutil.copy(source, copy / part)
    monkeypatch.setenv("PDK_ROOT", str(copy.parent))
    return copy


MODELS = "libs.tech/ngspice/models"
NETLIST_MISSING = "kit ihp-sg13g2 has no file {kit}/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
LIBERTY_MISSING = "kit ihp-sg13g2 has no Liberty folder {kit}/libs.ref/sg13g2_io/lib"
KIT_FAULTS = {
    "empty_io": (("libs.ref/sg13g2_io/spice", "libs.ref/sg13g2_io/lib", "libs.ref/sg13g2_io/lef"),
                 {"characterise": NETLIST_MISSING, "capacitance": NETLIST_MISSING, "liberty": LIBERTY_MISSING}),
    "no_netlist": (("libs.ref/sg13g2_io/spice/sg13g2_io.spi",),
                   {"characterise": NETLIST_MISSING, "capacitance": NETLIST_MISSING}),
    "no_liberty": (("libs.ref/sg13g2_io/lib",), {"characterise": LIBERTY_MISSING, "liberty": LIBERTY_MISSING}),
    "no_typ_liberty": (("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib",
                        "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p5V_3p3V_25C.lib"),
                       dict.fromkeys(("characterise", "liberty"),
                                     "{kit}/libs.ref/sg13g2_io/lib holds no typ library for corner nominal")),
    "no_lef": (("libs.ref/sg13g2_io/lef/sg13g2_io.lef",),
               dict.fromkeys(("characterise", "liberty"),
                             "kit ihp-sg13g2 has no file {kit}/libs.ref/sg13g2_io/lef/sg13g2_io.lef")),
    "no_models": ((MODELS,), dict.fromkeys(("characterise", "capacitance"),
                                           "kit ihp-sg13g2 has no file {kit}/" + MODELS + "/diodes.lib")),
    "no_corner_library": ((f"{MODELS}/cornerMOShv.lib",), dict.fromkeys(
        ("characterise", "capacitance"), "kit ihp-sg13g2 has no file {kit}/" + MODELS + "/cornerMOShv.lib")),
    "no_included_library": ((f"{MODELS}/sg13g2_moshv_mod.lib",), dict.fromkeys(
        ("characterise", "capacitance"), "kit ihp-sg13g2: sg13g2_moshv_mod.lib is read by ngspice "
                                         "but found neither beside {kit}/" + MODELS + " nor on the sourcepath")),
    "no_spiceinit": (("libs.tech/ngspice/.spiceinit",), dict.fromkeys(
        ("characterise", "capacitance"), "kit ihp-sg13g2 has no file {kit}/libs.tech/ngspice/.spiceinit")),
    "no_osdi": (("libs.tech/ngspice/osdi/psp103.osdi",), dict.fromkeys(
        ("characterise", "capacitance"),
        "kit ihp-sg13g2: {kit}/libs.tech/ngspice/osdi/psp103.osdi is loaded by .spiceinit but missing")),
}


@pytest.mark.parametrize("fault, command", [
    (fault, command) for fault, (_, lines) in KIT_FAULTS.items()
    for command in commands() if command[0] in lines
], ids=lambda value: value if isinstance(value, str) else value[0])
def test_kit_without_a_file_it_reads_is_refused(capsys, tmp_path, no_work, kit_copy, fault, command):
    removed, lines = KIT_FAULTS[fault]
    for part in removed:
        path = kit_copy / part
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()
    line = refusal(capsys, tmp_path, command)
    assert line == "trips: " + lines[command[0]].format(kit=kit_copy)
    assert not (tmp_path / "build").exists()


def test_copied_kit_passes_the_checks(kit_copy, corner):
    for command in ("characterise", "capacitance", "liberty"):
        cli.check_kit(corner, command)


@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_kit_fault_found_during_the_work_is_one_line(capsys, tmp_path, monkeypatch, command, corner):
    place = f"{kit.kit_library_path(corner).path}: cell sg13g2_IOPadTriOut30mA"

    def fault(*arguments):
        raise kit.KitError(f"{place} has no pin pad")
    for name in ("characterise", "pin_capacitance", "write_library"):
        monkeypatch.setattr(cli, name, fault)
    # results that trips liberty can read, so that only the fault under test is refused
    results = tmp_path / "build" / "trips" / "nominal"
    results.mkdir(parents=True)
    for name in cli.RESULT_FILES:
        (results / name).write_text("{}")
    line = refusal(capsys, tmp_path, command)
    assert line == f"trips: {place} has no pin pad"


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


@pytest.mark.parametrize("cell, pin, choice", [
    ("sg13g2_IOPadIn", "nopin", "pad"),
    ("sg13g2_IOPadIn", "p2c", "pad"),
    ("sg13g2_IOPadTriOut30mA", "nopin", "one of c2p, c2p_en, pad"),
])
def test_unknown_capacitance_pin_is_refused(capsys, tmp_path, no_work, cell, pin, choice):
    line = refusal(capsys, tmp_path, ["capacitance", "--corner", "nominal", "--cell", cell, "--pin", pin])
    assert line == f"trips: {pin} is not a pin of {cell} that TRIPS measures (give --pin {choice})"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("case, fault", [
    ("corners_not_toml.toml",
     " is not valid TOML (Expected '=' after a key in a key/value pair (at line 4, column 7))"),
    ("corners_missing_key.toml", ": corner nominal has no iovdd"),
    ("corners_wrong_key.toml", ": corner nominal has no vdd and has unknown keys vcc"),
    ("corners_text_voltage.toml", ": corner nominal: vdd must be a number, not '1.2 V'"),
    ("corners_list_mos.toml", ": corner nominal: mos must be a string, not ['tt']"),
    ("corners_table_mos.toml", ": corner nominal: mos must be a string, not {'a': 1}"),
], ids=["not_toml", "missing_key", "wrong_key", "text_voltage", "list_mos", "table_mos"])
@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_garbled_corner_file_is_refused(capsys, tmp_path, monkeypatch, no_work, command, case, fault):
    monkeypatch.setattr(corners, "CORNERS_FILE", CASES / case)
    line = refusal(capsys, tmp_path, command)
    assert line == f"trips: {CASES / case}{fault} (correct the corner file)"


@pytest.mark.parametrize("command", commands(), ids=lambda command: command[0])
def test_corner_file_that_is_not_utf8_is_refused(capsys, tmp_path, monkeypatch, no_work, command):
    path = tmp_path / "corners.toml"
    text = b'[nominal]\nmos = "t\xfft"\nvdd = 1.20\niovdd = 3.3\ntemperature = 25\n'
    path.write_bytes(text)
    monkeypatch.setattr(corners, "CORNERS_FILE", path)
    line = refusal(capsys, tmp_path, command)
    assert line == (f"trips: {path} is not UTF-8 text (byte 0xff at offset {text.index(0xff)}) "
                    "(correct the corner file)")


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
    results = tmp_path / "build" / "trips" / "nominal"
    results.mkdir(parents=True)
    for name in cli.RESULT_FILES:
        (results / name).write_text("{}")
    for command in commands():
        assert cli.main(command + ["--build", str(tmp_path / "build")]) == 0
    assert calls == [(corner, ["sg13g2_IOPadTriOut30mA"]), (corner, "sg13g2_IOPadTriOut30mA"), (corner,)]
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("broken, words", [(None, "is missing"), ("{", "cannot be read"), (b"\xff", "cannot be read")])
def test_liberty_without_readable_results_is_refused(capsys, tmp_path, broken, words):
    results = tmp_path / "build" / "trips" / "nominal"
    results.mkdir(parents=True)
    for name in cli.RESULT_FILES:
        (results / name).write_text("{}")
    if broken is None:
        (results / "capacitance.json").unlink()
    elif isinstance(broken, bytes):
        (results / "capacitance.json").write_bytes(broken)
    else:
        (results / "capacitance.json").write_text(broken)
    assert cli.main(["liberty", "--corner", "nominal", "--build", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "Traceback" not in error
    assert error.startswith("trips: ") and "capacitance.json" in error and words in error
    assert "trips characterise --corner nominal" in error


# capacitance refusals in a corner

KEPT, REFUSED = "sg13g2_IOPadIn", "sg13g2_IOPadOut16mA"


@pytest.fixture
def corner_run(tmp_path, monkeypatch):
    """characterise of two cells with prepared arcs and capacitances; the second cell's run refuses."""
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* stand-in netlist\n")
    monkeypatch.setattr(cli, "build_netlists", lambda *arguments: (netlist, netlist))
    monkeypatch.setattr(cli, "characterise_arc",
                        lambda arc, *arguments: ArcResult(arc, None, miss="no number at p0: prepared",
                                                          folder=str(tmp_path / "runs" / arc.cell)))
    refusals = {}

    def measured(cell, pin, corner, netlist, folder, side_pins=None, cache_dir=None):
        if refusals.get(cell) is not None:
            raise refusals[cell](f"prepared refusal of {pin} (runs in {folder})")
        return case(120e-15)
    monkeypatch.setattr(cli, "measure_pin_capacitance", measured)

    def run(refusal):
        refusals[REFUSED] = refusal
        command = ["characterise", "--corner", "nominal", "--cells", KEPT, REFUSED, "--cores", "1",
                   "--build", str(tmp_path / "build")]
        return cli.main(command), tmp_path / "build"
    return run


def test_a_stopped_corner_leaves_no_earlier_library_behind(capsys, corner_run):
    status, build = corner_run(None)
    library = build / "liberty" / "trips_nominal.lib"
    assert status == 0 and REFUSED in library.read_text()

    status, build = corner_run(OppositeCharges)
    assert status != 0
    assert not library.exists()
    assert not any((build / "trips" / "nominal").iterdir())
    assert cli.main(["liberty", "--corner", "nominal", "--build", str(build)]) == 2


def test_refused_capacitance_leaves_the_cell_out(capsys, corner_run):
    status, build = corner_run(CapacitanceError)
    out, err = capsys.readouterr()
    assert status == 0
    results = build / "trips" / "nominal"
    arcs = json.loads((results / "arcs.json").read_text())
    assert {record["cell"] for record in arcs} == {KEPT}
    assert list(json.loads((results / "capacitance.json").read_text())) == [KEPT]
    library = (build / "liberty" / "trips_nominal.lib").read_text()
    assert f"cell ({KEPT})" in library and REFUSED not in library

    folder = build.resolve() / "runs" / "nominal" / REFUSED / "capacitance_c2p"
    line = f"{REFUSED}/capacitance/nominal  c2p: prepared refusal of c2p (runs in {folder})"
    assert line in (results / "misses.txt").read_text().splitlines()
    assert err.splitlines() == [f"trips: miss: {line}"]
    assert "Traceback" not in out + err


def test_opposite_charges_stop_the_corner(capsys, corner_run):
    status, build = corner_run(OppositeCharges)
    out, err = capsys.readouterr()
    assert status != 0
    assert len(err.splitlines()) == 1 and "Traceback" not in err
    assert err.startswith(f"trips: {REFUSED}/c2p: prepared refusal of c2p")
    assert "a driver is on and corner nominal is not written" in err
    assert not (build / "liberty").exists()
    assert not (build / "trips" / "nominal" / "capacitance.json").exists()


@pytest.mark.parametrize("refusal", [CapacitanceError, OppositeCharges])
def test_capacitance_command_refusal_is_one_line(capsys, tmp_path, monkeypatch, refusal):
    netlist = tmp_path / "netlist.sp"
    monkeypatch.setattr(cli, "build_netlists", lambda *arguments: (netlist, netlist))

    def measured(cell, pin, corner, netlist, folder, side_pins=None, cache_dir=None):
        if side_pins["c2p"]:
            raise refusal(f"prepared refusal (runs in {folder})")
        return case(120e-15)
    monkeypatch.setattr(cli, "measure_pin_capacitance", measured)
    command = ["capacitance", "--corner", "nominal", "--cell", "sg13g2_IOPadTriOut30mA", "--pin", "pad",
               "--build", str(tmp_path / "build")]
    assert cli.main(command) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.splitlines() == [f"sg13g2_IOPadTriOut30mA/pad with c2p high: prepared refusal (runs in "
                                f"{tmp_path.resolve() / 'build' / 'runs' / 'nominal' / 'sg13g2_IOPadTriOut30mA'}"
                                f"/capacitance_pad_c2p_high)"]


@pytest.mark.parametrize("results, stopped", [
    ([case(100e-15), CapacitanceError("refused"), case(90e-15)], False),
    ([CapacitanceError("refused"), OppositeCharges("gave charges"), case(90e-15)], True),
])
def test_collected_capacitances(corner, results, stopped):
    cases = [("cell_a", "pad", "c2p_low", {}), ("cell_b", "pad", "c2p_low", {}), ("cell_b", "c2p", "", {})]
    if stopped:
        with pytest.raises(OppositeCharges, match="cell_b/pad with c2p low: gave charges"):
            cli.collect_capacitances(cases, results, corner)
        return
    pins, out, misses = cli.collect_capacitances(cases, results, corner)
    assert list(pins) == [("cell_a", "pad")]
    assert out == {"cell_b"}
    assert misses == ["cell_b/capacitance/nominal  pad with c2p low: refused"]


# drive and enable arcs wait for the pad capacitance that index_2 counts

LOADED_CELL = "sg13g2_IOPadTriOut4mA"


@pytest.fixture
def loaded_run(tmp_path, monkeypatch):
    """characterise of a three-state cell and sg13g2_IOPadOut16mA with prepared arcs and capacitances;
    records each arc's pin capacitance and each capacitance run."""
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* stand-in netlist\n")
    monkeypatch.setattr(cli, "build_netlists", lambda *arguments: (netlist, netlist))
    arcs, measured_runs, pads = {}, [], {"c2p_low": 110e-15, "c2p_high": 111e-15}

    def characterised(arc, *arguments, pin_capacitance=None):
        arcs[(arc.cell, arc.family)] = pin_capacitance
        return ArcResult(arc, None, miss="no number at p0: prepared", folder=str(tmp_path))
    monkeypatch.setattr(cli, "characterise_arc", characterised)

    def measured(cell, pin, corner, netlist, folder, side_pins=None, cache_dir=None):
        measured_runs.append((cell, pin, Path(folder).name))
        if pin != "pad":
            return case(30e-15)
        value = pads[Path(folder).name.split("pad_")[1]]
        if value is CapacitanceError:
            raise CapacitanceError(f"prepared refusal (runs in {folder})")
        return case(value)
    monkeypatch.setattr(cli, "measure_pin_capacitance", measured)

    def run():
        command = ["characterise", "--corner", "nominal", "--cells", LOADED_CELL, "sg13g2_IOPadOut16mA",
                   "--cores", "2", "--build", str(tmp_path / "build")]
        return cli.main(command)
    return run, arcs, measured_runs, pads


def test_drive_and_enable_arcs_take_the_written_pad_capacitance(loaded_run):
    run, arcs, measured_runs, _ = loaded_run
    assert run() == 0
    assert arcs[(LOADED_CELL, "drive")] == 111e-15 and arcs[(LOADED_CELL, "enable")] == 111e-15
    assert arcs[(LOADED_CELL, "disable")] is None and arcs[("sg13g2_IOPadOut16mA", "drive")] is None
    # two arcs and two cases ask for the pad, which runs once per case
    assert sorted(name for cell, pin, name in measured_runs if pin == "pad") == ["capacitance_pad_c2p_high",
                                                                                 "capacitance_pad_c2p_low"]


def test_a_refused_pad_capacitance_leaves_the_cell_out_without_its_loaded_arcs(loaded_run, capsys):
    run, arcs, measured_runs, pads = loaded_run
    pads["c2p_high"] = CapacitanceError
    assert run() == 0
    assert (LOADED_CELL, "drive") not in arcs and (LOADED_CELL, "enable") not in arcs
    assert (LOADED_CELL, "disable") in arcs
    assert f"trips: miss: {LOADED_CELL}/capacitance/nominal  pad with c2p high: prepared refusal" in \
        capsys.readouterr().err


@pytest.mark.parametrize("low, high, written", [(110e-15, 111e-15, 111e-15), (111e-15, 110e-15, 111e-15)])
def test_the_larger_pad_case_is_the_capacitance_index_2_counts_in_either_order(loaded_run, low, high, written):
    run, arcs, _, pads = loaded_run
    pads.update(c2p_low=low, c2p_high=high)
    assert run() == 0
    assert arcs[(LOADED_CELL, "drive")] == written
