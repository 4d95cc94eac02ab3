import re
from pathlib import Path

import pytest

from trips.corners import Corner, get_corner
from trips.kit import (
    CELLS,
    KitError,
    cell_grid,
    kit_library_path,
    kit_root,
    lef_path,
    read_kit_library,
    read_lef_areas,
)

CASES = Path(__file__).parent / "cases"

DRIVE_SLEWS = (0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5)
DRIVE_LOADS = (1.0, 2.0, 3.0, 4.0, 7.0, 10.0)
OUT16_LOADS = (1.0, 3.0, 7.0, 9.0, 12.0, 15.0)
RECEIVE_SLEWS = (0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5)
RECEIVE_LOADS = (0.024, 0.048, 0.096, 0.144, 0.192, 0.24)

GRIDS = [
    ("sg13g2_IOPadOut16mA", "c2p", "pad", DRIVE_SLEWS, OUT16_LOADS),
    ("sg13g2_IOPadIn", "pad", "p2c", RECEIVE_SLEWS, RECEIVE_LOADS),
]
for name in ("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"):
    GRIDS.append((name, "c2p", "pad", DRIVE_SLEWS, DRIVE_LOADS))
    GRIDS.append((name, "c2p_en", "pad", DRIVE_SLEWS, DRIVE_LOADS))
for name in ("sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"):
    GRIDS.append((name, "pad", "p2c", RECEIVE_SLEWS, RECEIVE_LOADS))

# direction, function, three_state, related_power_pin, related_ground_pin
CORE_INPUT = ("input", None, None, "vdd", "vss")
RECEIVER = ("output", "pad", None, "vdd", "vss")
TRISTATE_PAD = ("c2p", "c2p_en'", "iovdd", "iovss")
PINS = {
    "sg13g2_IOPadIn": {
        "pad": ("input", None, None, "iovdd", "iovss"),
        "p2c": RECEIVER,
    },
    "sg13g2_IOPadOut16mA": {
        "c2p": CORE_INPUT,
        "pad": ("output", "c2p", None, "iovdd", "iovss"),
    },
    "sg13g2_IOPadTriOut4mA": {"c2p": CORE_INPUT, "c2p_en": CORE_INPUT, "pad": ("output", *TRISTATE_PAD)},
    "sg13g2_IOPadTriOut30mA": {"c2p": CORE_INPUT, "c2p_en": CORE_INPUT, "pad": ("output", *TRISTATE_PAD)},
    "sg13g2_IOPadInOut16mA": {"c2p": CORE_INPUT, "c2p_en": CORE_INPUT, "pad": ("inout", *TRISTATE_PAD), "p2c": RECEIVER},
    "sg13g2_IOPadInOut30mA": {"c2p": CORE_INPUT, "c2p_en": CORE_INPUT, "pad": ("inout", *TRISTATE_PAD), "p2c": RECEIVER},
}

FOOTPRINTS = {
    "sg13g2_IOPadIn": "input",
    "sg13g2_IOPadOut16mA": "inout",
    "sg13g2_IOPadTriOut4mA": "tri_out",
    "sg13g2_IOPadTriOut30mA": "tri_out",
    "sg13g2_IOPadInOut16mA": "inout",
    "sg13g2_IOPadInOut30mA": "inout",
}
DRIVE_CURRENTS = {
    "sg13g2_IOPadIn": None,
    "sg13g2_IOPadOut16mA": 16,
    "sg13g2_IOPadTriOut4mA": 4,
    "sg13g2_IOPadTriOut30mA": 30,
    "sg13g2_IOPadInOut16mA": 16,
    "sg13g2_IOPadInOut30mA": 30,
}


@pytest.fixture(scope="module")
def typical():
    return read_kit_library(kit_library_path(get_corner("nominal")).path)


def test_cells_are_the_six_pads():
    assert set(PINS) == set(CELLS)


@pytest.mark.parametrize("cell, related_pin, pin, slews, loads", GRIDS)
def test_grid(typical, cell, related_pin, pin, slews, loads):
    assert cell_grid(typical, cell, related_pin, pin) == (slews, loads)


def test_grid_from_template(typical):
    assert cell_grid(typical, "sg13g2_IOPadAnalog", "pad", "pad") == ((10.0, 200.0), (500.0, 30000.0))


def test_grid_mismatch_fails():
    library = read_kit_library(CASES / "kit_grid_mismatch.lib")
    with pytest.raises(KitError, match="grid_mismatch_buffer arc a -> y tables disagree"):
        cell_grid(library, "grid_mismatch_buffer", "a", "y")


def test_absent_arc_fails(typical):
    with pytest.raises(KitError, match="sg13g2_IOPadIn has no timing arc p2c -> pad"):
        cell_grid(typical, "sg13g2_IOPadIn", "p2c", "pad")


@pytest.mark.parametrize("cell", CELLS)
def test_pins(typical, cell):
    pins = typical.cells[cell].pins
    assert set(pins) == set(PINS[cell])
    for name, expected in PINS[cell].items():
        pin = pins[name]
        assert (pin.direction, pin.function, pin.three_state, pin.related_power_pin, pin.related_ground_pin) == expected
        assert pin.is_pad is (True if name == "pad" else None)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_marks(typical, cell):
    found = typical.cells[cell]
    assert (found.dont_touch, found.dont_use, found.cell_footprint) == (True, True, FOOTPRINTS[cell])
    assert dict(found.resources) == {"pad_drivers": 1, "bond_pads": 1}
    for pin in found.pins.values():
        assert pin.drive_current == (DRIVE_CURRENTS[cell] if pin.name == "pad" else None), pin.name


def test_cell_areas(typical):
    assert dict(typical.resources) == {"pad_drivers": "pad_driver_sites", "bond_pads": "pad_slots"}


def test_supply_pad_marks(typical):
    supply = typical.cells["sg13g2_IOPadIOVdd"]
    assert (supply.dont_touch, supply.dont_use, supply.cell_footprint) == (True, None, None)
    assert dict(supply.resources) == {"bond_pads": 1}


@pytest.mark.parametrize("case, message", [
    ("kit_garbled_dont_use", ": cell garbled_dont_use_pad: dont_use is maybe, not true or false"),
    ("kit_garbled_footprint", ": cell garbled_footprint_pad: cell_footprint is 3, not a name"),
    ("kit_empty_footprint", ': cell empty_footprint_pad: cell_footprint is "", not a name'),
    ("kit_garbled_pad_drivers", ": cell garbled_pad_drivers_pad: pad_drivers is one, not a number"),
    ("kit_garbled_drive_current",
     ": cell garbled_drive_current_pad pin pad: drive_current is sixteen, not a number"),
    ("kit_garbled_cell_area", ": define_cell_area bond_pads has resource type pad_holes"),
    ("kit_infinite_drive_current",
     ": cell infinite_drive_current_pad pin pad: drive_current is inf, not a finite number"),
    ("kit_single_cell_area", ": define_cell_area (bond_pads) is not a (name, resource type) pair"),
    ("kit_twice_cell_area", " defines cell area pad_drivers twice"),
])
def test_garbled_cell_mark_fails(case, message):
    with pytest.raises(KitError, match=re.escape(f"{case}.lib{message}")):
        read_kit_library(CASES / f"{case}.lib")


def test_enable_arcs(typical):
    arcs = {(arc.related_pin, arc.timing_type): arc.timing_sense for arc in typical.cells["sg13g2_IOPadTriOut30mA"].arcs}
    assert arcs == {
        ("c2p", "combinational"): "positive_unate",
        ("c2p_en", "three_state_enable"): "positive_unate",
        ("c2p_en", "three_state_disable"): "negative_unate",
    }


def test_units_and_thresholds(typical):
    assert dict(typical.units) == {
        "time_unit": "1ns",
        "capacitive_load_unit": "1pf",
        "voltage_unit": "1V",
        "current_unit": "1uA",
        "leakage_power_unit": "1pW",
    }
    for edge in ("rise", "fall"):
        assert typical.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert typical.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert typical.thresholds[f"slew_lower_threshold_pct_{edge}"] == 10
        assert typical.thresholds[f"slew_upper_threshold_pct_{edge}"] == 90
    assert typical.slew_derate_from_library == 1


def test_header(typical):
    assert typical.name == "sg13g2_io_typ_1p2V_3p3V_25C"
    assert typical.operating_conditions == "sg13g2_io_typ_1p2V_3p3V_25C"
    assert (typical.nom_process, typical.nom_temperature, typical.nom_voltage) == (1, 25, 1.2)
    assert typical.voltage_map["vdd"] == 1.2
    assert typical.voltage_map["iovdd"] == 3.3
    assert typical.input_voltages["pad"] == {"vih": 3.3, "vil": 0, "vimax": 3.3, "vimin": 0}
    assert typical.output_voltages["core"] == {"voh": 1.2, "vol": 0, "vomax": 1.2, "vomin": 0}


def test_library_is_cached(typical):
    assert read_kit_library(typical.path) is typical


@pytest.mark.parametrize("corner, library", [
    ("nominal", "sg13g2_io_typ_1p2V_3p3V_25C.lib"),
    ("burn-in", "sg13g2_io_slow_1p08V_3p0V_125C.lib"),
    ("cold-start", "sg13g2_io_fast_1p32V_3p6V_m40C.lib"),
])
def test_named_corners_match_kit(corner, library):
    path, exact = kit_library_path(get_corner(corner))
    assert path.name == library
    assert exact


def test_nearest_kit_corner():
    path, exact = kit_library_path(Corner("warm", "tt", 1.25, 3.3, 70))
    assert path.name == "sg13g2_io_typ_1p2V_3p3V_25C.lib"
    assert not exact
    path, exact = kit_library_path(Corner("low-core", "ss", 1.3, 3.0, 125))
    assert path.name == "sg13g2_io_slow_1p35V_3p0V_125C.lib"
    assert not exact


def test_kit_without_a_liberty_folder_fails(tmp_path, monkeypatch):
    io = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_io"
    io.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as raised:
        kit_library_path(get_corner("nominal"))
    assert str(raised.value) == f"kit ihp-sg13g2 has no Liberty folder {io / 'lib'}"


def test_liberty_folder_without_the_family_fails(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"
    folder.mkdir(parents=True)
    (folder / "sg13g2_io_slow_1p08V_3p0V_125C.lib").touch()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as raised:
        kit_library_path(get_corner("nominal"))
    assert str(raised.value) == f"{folder} holds no typ library for corner nominal"


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "sg13g2_io_absent.lib"
    with pytest.raises(KitError, match=re.escape(f"{missing.resolve()} is missing")):
        read_kit_library(missing)


def test_garbled_header_fails():
    with pytest.raises(KitError, match="kit_garbled_header.lib cannot be parsed as Liberty"):
        read_kit_library(CASES / "kit_garbled_header.lib")


def test_header_without_time_unit_fails():
    with pytest.raises(KitError, match="kit_no_time_unit.lib has no time_unit"):
        read_kit_library(CASES / "kit_no_time_unit.lib")


def test_absent_cell_fails(typical):
    with pytest.raises(KitError, match="sg13g2_io_typ_1p2V_3p3V_25C.lib has no cell sg13g2_IOPadNone"):
        typical.cells["sg13g2_IOPadNone"]
    with pytest.raises(KitError, match="has no cell sg13g2_IOPadNone"):
        cell_grid(typical, "sg13g2_IOPadNone", "c2p", "pad")


def test_absent_pin_fails(typical):
    with pytest.raises(KitError, match="cell sg13g2_IOPadIn has no pin c2p_en"):
        typical.cells["sg13g2_IOPadIn"].pins["c2p_en"]


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="kit nokit at .*nokit is not supported"):
        kit_root("nokit")


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(f"kit ihp-sg13g2 is missing at {tmp_path / 'ihp-sg13g2'}")):
        kit_root()


def test_lef_areas():
    areas = read_lef_areas(lef_path())
    assert areas["sg13g2_IOPadIn"] == 80.0 * 180.0
    for cell in CELLS:
        assert areas[cell] == 14400.0
    with pytest.raises(KitError, match="has no MACRO sg13g2_IOPadNone"):
        areas["sg13g2_IOPadNone"]


def test_lef_without_size_fails():
    with pytest.raises(KitError, match="kit_lef_no_size.lef: MACRO unsized_pad has no SIZE"):
        read_lef_areas(CASES / "kit_lef_no_size.lef")
