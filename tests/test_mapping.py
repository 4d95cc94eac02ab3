import sys
from pathlib import Path

import pytest

from trips.checks import mapping
from trips.checks.mapping import MappingError, check_cells, library_pins, port_pads, top_module

CASES = Path(__file__).parent / "cases"
PADS = CASES / "mapping_pads.lib"
DESIGN = CASES / "pad_ring.v"
ROOT = Path(__file__).resolve().parents[1]
WRITTEN = (ROOT / "build/liberty/trips_nominal.lib", ROOT / "liberty/trips_nominal.lib")
EXPECTED = {
    "drive": "sg13g2_IOPadIn",
    "value": "sg13g2_IOPadIn",
    "mismatch": "sg13g2_IOPadOut16mA",
    "bus": "sg13g2_IOPadTriOut30mA",
    "data": "sg13g2_IOPadInOut30mA",
}


def written_library():
    """The built or committed library once it holds the InOut cells, else the hand-written pads."""
    for path in WRITTEN:
        if path.is_file() and "cell (sg13g2_IOPadInOut30mA)" in path.read_text():
            return path
    return PADS


def run(tmp_path, capsys, library=PADS, design=DESIGN):
    code = mapping.main(["--lib", str(library), "--design", str(design), "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def edited(tmp_path, source, old, new, name):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


# yosys on the design

@pytest.mark.parametrize("library", [PADS, written_library()], ids=["hand-written", "written"])
def test_every_port_maps_onto_a_pad_of_its_kind(tmp_path, capsys, library):
    code, out, err = run(tmp_path, capsys, library)
    assert code == 0, err
    assert figures(out) == {"ports": "5", "unmapped_ports": "0"}
    for port, kind in EXPECTED.items():
        assert any(line.startswith(f"{port} (") and f": {kind} $iopadmap$" in line for line in out.splitlines())


def test_a_port_that_iopadmap_skips_fails(tmp_path, capsys):
    # yosys leaves a port marked as a pad pin of its own alone, so drive reaches the logic bare
    design = edited(tmp_path, DESIGN, '(* pad = "sg13g2_IOPadIn" *)         input  wire drive',
                    '(* pad = "sg13g2_IOPadIn", iopad_external_pin *) input wire drive', "skipped.v")
    code, out, err = run(tmp_path, capsys, design=design)
    assert code == 1
    assert figures(out) == {"ports": "5", "unmapped_ports": "1"}
    assert "drive (input): not on the pad pin of one sg13g2_IOPadIn" in out
    assert "not on their pads: drive" in err


def test_a_port_on_a_pad_of_another_kind_fails(tmp_path, capsys):
    design = edited(tmp_path, DESIGN, '(* pad = "sg13g2_IOPadTriOut30mA" *) output wire bus',
                    '(* pad = "sg13g2_IOPadOut16mA" *) output wire bus', "other_kind.v")
    code, out, err = run(tmp_path, capsys, design=design)
    assert code == 1
    assert figures(out)["unmapped_ports"] == "1"
    assert "not on their pads: bus" in err


def test_a_library_without_the_inout_cell_fails(tmp_path, capsys):
    text = PADS.read_text()
    start = text.index("  cell (sg13g2_IOPadInOut30mA)")
    library = tmp_path / "no_inout.lib"
    library.write_text(text[:start] + "}\n")
    code, out, err = run(tmp_path, capsys, library)
    assert code == 1
    assert " = " not in out
    assert "sg13g2_IOPadInOut30mA" in err and "is not part of the design" in err


def test_a_pad_pin_missing_from_the_library_fails(tmp_path, capsys):
    text = PADS.read_text()
    start = text.index("  cell (sg13g2_IOPadInOut30mA)")
    cell = text[start:].replace('    pin (p2c) {\n      direction : output;\n      function : "pad";\n    }\n', "")
    library = tmp_path / "no_p2c.lib"
    library.write_text(text[:start] + cell)
    code, out, err = run(tmp_path, capsys, library)
    assert code == 1
    assert " = " not in out
    assert "does not have a port named 'p2c'" in err


@pytest.mark.parametrize("cut", [0.5, 0.0])
def test_a_garbled_or_empty_library_fails(tmp_path, capsys, cut):
    text = PADS.read_text()
    library = tmp_path / "garbled.lib"
    library.write_text(text[:int(len(text) * cut)])
    code, out, err = run(tmp_path, capsys, library)
    assert code == 1
    assert " = " not in out
    assert "the library does not read" in err


def test_a_library_holding_a_cell_twice_fails(tmp_path, capsys):
    # yosys reads the second copy without a word
    library = edited(tmp_path, PADS, "cell (sg13g2_IOPadTriOut4mA)", "cell (sg13g2_IOPadTriOut30mA)", "twice.lib")
    code, out, err = run(tmp_path, capsys, library)
    assert code == 1
    assert "holds sg13g2_IOPadTriOut30mA twice" in err


def test_a_missing_library_or_design_fails(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, tmp_path / "none.lib")
    assert code == 1 and "mapping check failed" in err
    code, out, err = run(tmp_path, capsys, design=tmp_path / "none.v")
    assert code == 1 and "none.v is missing" in err


def test_yosys_missing_from_path_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out, err = run(tmp_path, capsys)
    assert code == 1
    assert " = " not in out
    assert "not on PATH" in err


def stand_in(tmp_path, monkeypatch, body):
    """A yosys on PATH that runs the real one and then does body."""
    real = mapping.shutil.which("yosys")
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "yosys"
    script.write_text(f"#!{sys.executable}\n"
                      "import subprocess, sys\n"
                      "arguments = sys.argv[1:]\n"
                      f"code = subprocess.run([{real!r}] + arguments).returncode\n"
                      "log = arguments[arguments.index('-l') + 1]\n"
                      f"{body}\n"
                      "sys.exit(code)\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_a_logged_warning_fails_though_yosys_exits_zero(tmp_path, capsys, monkeypatch):
    stand_in(tmp_path, monkeypatch, "open(log, 'a').write("
             "'Warning: Resizing cell port pad_ring.spare.p2c from 2 bits to 1 bits.\\n')")
    code, out, err = run(tmp_path, capsys)
    assert code == 1
    assert " = " not in out
    assert "logged 1 warnings or errors" in err and "Resizing cell port" in err


def test_a_non_zero_exit_with_a_clean_log_fails(tmp_path, capsys, monkeypatch):
    stand_in(tmp_path, monkeypatch, "code = 3")
    code, out, err = run(tmp_path, capsys)
    assert code == 1
    assert "exited with 3" in err


def test_a_garbled_netlist_fails(tmp_path, capsys, monkeypatch):
    stand_in(tmp_path, monkeypatch, "open(arguments[-1], 'w').write('{\"modules\": ')")
    code, out, err = run(tmp_path, capsys)
    assert code == 1
    assert "does not read" in err


def test_a_yosys_run_past_its_time_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(mapping, "YOSYS_SECONDS", 0.001)
    code, out, err = run(tmp_path, capsys)
    assert code == 1
    assert "did not finish" in err


# mapped netlist

LIBRARY = {
    "sg13g2_IOPadIn": {"p2c": "", "pad": ""},
    "sg13g2_IOPadOut16mA": {"c2p": "", "pad": ""},
    "sg13g2_IOPadInOut30mA": {"c2p": "", "c2p_en": "", "p2c": "", "pad": "c2p_en'"},
}


def module(ports, cells, kinds=None):
    kinds = kinds or {}
    return {
        "ports": {name: {"direction": direction, "bits": bits} for name, (direction, bits) in ports.items()},
        "cells": {name: {"type": kind, "connections": pins} for name, (kind, pins) in cells.items()},
        "netnames": {name: {"bits": bits, "attributes": {"pad": kinds.get(name, EXPECTED.get(name))}}
                     for name, (direction, bits) in ports.items()},
    }


def input_pad(pad, p2c):
    return ("sg13g2_IOPadIn", {"pad": [pad], "p2c": [p2c]})


def verdicts(found):
    return {port.name: port.mapped for port in found}


def test_a_mapped_port_names_its_pad():
    found = port_pads(module({"drive": ("input", [2])}, {"pad_drive": input_pad(2, 3)}), LIBRARY)
    assert found[0].pads == ("pad_drive",) and found[0].mapped


@pytest.mark.parametrize("order", [1, -1])
def test_an_unmapped_port_is_counted_in_either_order(order):
    ports = dict(list({"drive": ("input", [2]), "value": ("input", [4])}.items())[::order])
    cells = {"pad_drive": input_pad(2, 3), "logic": ("$_NOT_", {"A": [4], "Y": [5]})}
    assert verdicts(port_pads(module(ports, cells), LIBRARY)) == {"drive": True, "value": False}


@pytest.mark.parametrize("cells", [
    {"pad_drive": input_pad(2, 3), "logic": ("$_NOT_", {"A": [2], "Y": [5]})},
    {"pad_drive": input_pad(3, 2)},
    {"pad_drive": ("sg13g2_IOPadOut16mA", {"pad": [2], "c2p": [3]})},
    {"pad_drive": input_pad(2, 3), "pad_other": input_pad(2, 4)},
    {},
], ids=["shared with logic", "on p2c", "other kind", "two pads", "no pad"])
def test_a_port_not_on_the_pad_pin_of_its_kind_alone_is_unmapped(cells):
    assert verdicts(port_pads(module({"drive": ("input", [2])}, cells), LIBRARY)) == {"drive": False}


def test_a_constant_or_shared_port_bit_is_unmapped():
    ports = {"drive": ("input", ["0"]), "value": ("input", [2]), "mismatch": ("output", [2])}
    cells = {"pad_value": input_pad(2, 3)}
    found = port_pads(module(ports, cells), LIBRARY)
    assert verdicts(found) == {"drive": False, "value": False, "mismatch": False}


def test_a_wide_port_needs_a_pad_on_every_bit():
    ports = {"data": ("inout", [2, 3])}
    cells = {"pad_0": ("sg13g2_IOPadInOut30mA", {"pad": [2], "c2p": [4], "c2p_en": [5], "p2c": [6]})}
    assert port_pads(module(ports, cells), LIBRARY)[0].pads == ("pad_0", None)


@pytest.mark.parametrize("direction, kind, message", [
    ("input", None, "has no pad attribute"),
    ("input", "sg13g2_IOPadOut16mA", "is an input but asks for sg13g2_IOPadOut16mA"),
    ("inout", "sg13g2_IOPadIn", "is an inout but asks for sg13g2_IOPadIn"),
    ("output", "sg13g2_IOPadInOut30mA", "is an output but asks for sg13g2_IOPadInOut30mA"),
], ids=["missing", "input", "inout", "output"])
def test_a_port_without_a_fitting_kind_fails(direction, kind, message):
    design = module({"drive": (direction, [2])}, {"pad_drive": input_pad(2, 3)}, {"drive": kind})
    if kind is None:
        del design["netnames"]["drive"]["attributes"]["pad"]
    with pytest.raises(MappingError, match=message):
        port_pads(design, LIBRARY)


def test_a_kind_the_library_lacks_fails():
    design = module({"bus": ("output", [2])}, {})
    with pytest.raises(MappingError, match="sg13g2_IOPadTriOut30mA, which the library does not hold"):
        port_pads(design, LIBRARY)


def test_a_top_module_without_ports_fails():
    with pytest.raises(MappingError, match="no port"):
        port_pads(module({}, {}), LIBRARY)


def test_a_cell_on_a_pin_the_library_lacks_fails():
    design = module({}, {"pad_data": ("sg13g2_IOPadInOut30mA", {"pad": [2], "oe": [3]})})
    with pytest.raises(MappingError, match="connects oe, which the library's cell lacks"):
        check_cells(design, LIBRARY)


def test_a_cell_the_library_lacks_fails():
    design = module({}, {"pad_bus": ("sg13g2_IOPadTriOut30mA", {"pad": [2]})})
    with pytest.raises(MappingError, match="which the library does not hold"):
        check_cells(design, LIBRARY)
    check_cells(module({}, {"logic": ("$_NOT_", {"A": [2], "Y": [3]})}), LIBRARY)


def test_a_netlist_without_the_top_module_fails():
    with pytest.raises(MappingError, match="no module pad_ring"):
        top_module({"modules": {"other": {}}}, "pad_ring")
    with pytest.raises(MappingError, match="no module pad_ring"):
        top_module({"modules": {"pad_ring": {"ports": {}}}}, "pad_ring")


def test_the_hand_written_pads_read_as_six_cells():
    cells = library_pins(PADS.read_text())
    assert len(cells) == 6
    assert cells["sg13g2_IOPadInOut30mA"] == {"c2p": "", "c2p_en": "", "p2c": "", "pad": "c2p_en'"}


def test_a_pad_enabled_low_in_the_library_fails(tmp_path, capsys):
    text = PADS.read_text()
    start = text.index("  cell (sg13g2_IOPadInOut30mA)")
    library = tmp_path / "enabled_low.lib"
    library.write_text(text[:start] + text[start:].replace('three_state : "c2p_en\'";', 'three_state : "c2p_en";'))
    code, out, err = run(tmp_path, capsys, library)
    assert code == 1
    assert " = " not in out
    assert "sg13g2_IOPadInOut30mA) is driven with c2p_en active high" in err
    assert 'pad has three_state "c2p_en"' in err


def test_a_library_from_another_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "sg13g2_io.sp"
    netlist.write_text("* another netlist\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {netlist}\n")
    library = edited(tmp_path, PADS, "library (", f"/* Netlist sg13g2_io.sp, SHA-256 {'0' * 64}. */\nlibrary (",
                     "hashed.lib")
    code = mapping.main(["--lib", str(library), "--netlist", str(cells), "--out", str(tmp_path / "run")])
    assert code == 1
    assert "another netlist than the sign-off simulates" in capsys.readouterr().err
