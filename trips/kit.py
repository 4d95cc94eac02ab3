import math
import os
import re
from collections.abc import Mapping
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from trips.units import unit_scale

KIT = "ihp-sg13g2"
CELLS = (
    "sg13g2_IOPadIn",
    "sg13g2_IOPadOut16mA",
    "sg13g2_IOPadTriOut4mA",
    "sg13g2_IOPadTriOut30mA",
    "sg13g2_IOPadInOut16mA",
    "sg13g2_IOPadInOut30mA",
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit", "leakage_power_unit")
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
INPUT_VOLTAGE_KEYS = ("vih", "vil", "vimax", "vimin")
OUTPUT_VOLTAGE_KEYS = ("voh", "vol", "vomax", "vomin")
RESOURCE_TYPES = ("pad_slots", "pad_input_driver_sites", "pad_output_driver_sites", "pad_driver_sites")
LIBRARY_FAMILIES = {"tt": "typ", "ss": "slow", "ff": "fast"}
LIBRARY_NAME = re.compile(r"sg13g2_io_(typ|slow|fast)_(\d+(?:p\d+)?)V_(\d+(?:p\d+)?)V_(m?\d+(?:p\d+)?)C\.lib")


class KitError(Exception):
    pass


class Items(Mapping):
    """Read-only mapping whose missing keys raise KitError naming where they were looked for."""

    def __init__(self, items, kind, place):
        self._items = dict(items)
        self.kind = kind
        self.place = place

    def __getitem__(self, key):
        if key not in self._items:
            raise KitError(f"{self.place} has no {self.kind} {key}")
        return self._items[key]

    def __contains__(self, key):
        return key in self._items

    def get(self, key, default=None):
        return self._items.get(key, default)

    def __iter__(self):
        return iter(self._items)

    def __len__(self):
        return len(self._items)

    def __repr__(self):
        return f"Items({self._items!r})"


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_type: str | None
    timing_sense: str | None
    when: str | None
    grids: Mapping


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    three_state: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    input_voltage: str | None
    output_voltage: str | None
    is_pad: bool | None
    drive_current: float | None


@dataclass(frozen=True)
class Cell:
    name: str
    pins: Items
    arcs: tuple
    dont_touch: bool | None
    dont_use: bool | None
    cell_footprint: str | None
    resources: Items


@dataclass(frozen=True)
class KitLibrary:
    path: Path
    name: str
    units: Items
    thresholds: Items
    slew_derate_from_library: float
    voltage_map: Items
    input_voltages: Items
    output_voltages: Items
    operating_conditions: str
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    resources: Items
    cells: Items


class KitCorner(NamedTuple):
    path: Path
    exact: bool


# kit files

def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so kit {kit} cannot be found "
                       f"(set PDK_ROOT to the folder that holds {kit})")
    path = Path(root) / kit
    if kit != KIT:
        raise KitError(f"kit {kit} at {path} is not supported (TRIPS reads {KIT} only)")
    if not path.is_dir():
        raise KitError(f"kit {kit} is missing at {path} (set PDK_ROOT to the folder that holds {kit})")
    return path


def io_root(kit=KIT):
    root = kit_root(kit)
    path = root / "libs.ref" / "sg13g2_io"
    if not path.is_dir():
        raise KitError(f"kit {kit} at {root} has no I/O library libs.ref/sg13g2_io "
                       f"(install the kit with its sg13g2_io library or set PDK_ROOT to a kit that has it)")
    return path


def kit_file(*parts, kit=KIT):
    path = kit_root(kit).joinpath(*parts)
    if not path.is_file():
        raise KitError(f"kit {kit} has no file {path}")
    return path


def lef_path(kit=KIT):
    return kit_file("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef", kit=kit)


def netlist_path(kit=KIT):
    return kit_file("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi", kit=kit)


def _name_number(text):
    return float(text.replace("m", "-").replace("p", "."))


def kit_library_path(corner, kit=KIT):
    family = LIBRARY_FAMILIES.get(corner.mos)
    if family is None:
        raise KitError(f"corner {corner.name}: MOS corner {corner.mos} has no kit library (known: tt, ss, ff)")

    folder = io_root(kit) / "lib"
    if not folder.is_dir():
        raise KitError(f"kit {kit} has no Liberty folder {folder}")
    candidates = []
    for path in sorted(folder.glob("sg13g2_io_*.lib")):
        match = LIBRARY_NAME.fullmatch(path.name)
        if match is None or match.group(1) != family:
            continue
        vdd, iovdd, temperature = (_name_number(text) for text in match.groups()[1:])
        distance = tuple(
            round(abs(ours - theirs), 6)
            for ours, theirs in ((corner.vdd, vdd), (corner.iovdd, iovdd), (corner.temperature, temperature)))
        candidates.append((distance, path))
    if not candidates:
        raise KitError(f"{folder} holds no {family} library for corner {corner.name}")

    # closest vdd first, then iovdd, then temperature
    distance, path = min(candidates)
    return KitCorner(path, distance == (0.0, 0.0, 0.0))


# liberty values

def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _single(group, key, place):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{place} has no {key}")
    if len(values) > 1:
        raise KitError(f"{place} has {len(values)} {key} attributes")
    return values[0]


def _optional_text(group, key, place):
    if key not in group:
        return None
    return _text(_single(group, key, place))


def _number(value, key, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{place}: {key} is {_text(value)}, not a number")
    return float(value)


def _number_attribute(group, key, place):
    return _number(_single(group, key, place), key, place)


def _unit(group, key, place):
    value = _single(group, key, place)
    if isinstance(value, list):
        # capacitive_load_unit is the complex attribute (1,pf)
        if len(value) != 2:
            raise KitError(f"{place}: {key} has {len(value)} values, not 2")
        scale, unit = value
        return f"{_number(scale, key, place):g}{_text(unit)}"
    return _text(value)


def _named_groups(library, group_name, keys, place):
    entries = {}
    for group in library.get_groups(group_name):
        name = _text(group.args[0])
        where = f"{place}: {group_name} {name}"
        if name in entries:
            raise KitError(f"{place} defines {group_name} {name} twice")
        entries[name] = {key: _number_attribute(group, key, where) for key in keys}
    if not entries:
        raise KitError(f"{place} has no {group_name} group")
    return Items(entries, group_name, place)


def _voltage_map(library, place):
    entries = {}
    for value in library.get_attributes("voltage_map"):
        if not isinstance(value, list) or len(value) != 2:
            raise KitError(f"{place}: voltage_map {value} is not a (name, volts) pair")
        name = _text(value[0])
        if name in entries:
            raise KitError(f"{place} maps voltage {name} twice")
        entries[name] = _number(value[1], f"voltage_map {name}", place)
    if not entries:
        raise KitError(f"{place} has no voltage_map")
    return Items(entries, "voltage_map", place)


def library_resources(library, place):
    entries = {}
    for value in library.get_attributes("define_cell_area"):
        if not isinstance(value, list) or len(value) != 2:
            listed = ", ".join(_text(part) for part in (value if isinstance(value, list) else [value]))
            raise KitError(f"{place}: define_cell_area ({listed}) is not a (name, resource type) pair")
        name, resource = (_text(part) for part in value)
        if resource not in RESOURCE_TYPES:
            raise KitError(f"{place}: define_cell_area {name} has resource type {resource} "
                           f"(known: {', '.join(RESOURCE_TYPES)})")
        if name in entries:
            raise KitError(f"{place} defines cell area {name} twice")
        entries[name] = resource
    return Items(entries, "define_cell_area", place)


# tables

def _index(table, key, templates, place):
    if key in table:
        source = table
    else:
        # a table without its own index takes the one of its template, as Liberty defines
        template = _text(table.args[0]) if table.args else None
        if template not in templates or key not in templates[template]:
            raise KitError(f"{place} has no {key}, neither in the table nor in a template")
        source = templates[template]
    try:
        rows = source.get_array(key)
    except (ValueError, TypeError, AttributeError) as error:
        raise KitError(f"{place}: {key} is not a list of numbers ({error})") from error
    if rows.ndim != 2 or rows.shape[0] != 1 or rows.shape[1] == 0:
        raise KitError(f"{place}: {key} is not a single list of numbers")
    return tuple(float(value) for value in rows[0])


def _arc(timing, pin_name, templates, place):
    related_pin = _text(_single(timing, "related_pin", f"{place}: timing of pin {pin_name}"))
    where = f"{place}: arc {related_pin} -> {pin_name}"
    grids = {}
    for table_name in TABLES:
        tables = timing.get_groups(table_name)
        if not tables:
            continue
        if len(tables) > 1:
            raise KitError(f"{where} has {len(tables)} {table_name} tables")
        table_place = f"{where} {table_name}"
        grids[table_name] = (
            _index(tables[0], "index_1", templates, table_place),
            _index(tables[0], "index_2", templates, table_place),
        )
    return Arc(
        related_pin=related_pin,
        pin=pin_name,
        timing_type=_optional_text(timing, "timing_type", where),
        timing_sense=_optional_text(timing, "timing_sense", where),
        when=_optional_text(timing, "when", where),
        grids=Items(grids, "table", where),
    )


# cells

def flag(group, key, place):
    text = _optional_text(group, key, place)
    if text is None:
        return None
    if text not in ("true", "false"):
        raise KitError(f"{place}: {key} is {text}, not true or false")
    return text == "true"


def optional_number(group, key, place):
    if key not in group:
        return None
    value = _number_attribute(group, key, place)
    if not math.isfinite(value):
        raise KitError(f"{place}: {key} is {value}, not a finite number")
    return value


def footprint(group, place):
    if "cell_footprint" not in group:
        return None
    value = _single(group, "cell_footprint", place)
    if not isinstance(value, (str, EscapedString)) or not _text(value):
        raise KitError(f"{place}: cell_footprint is {value}, not a name")
    return _text(value)


def cell_resources(group, names, place):
    """Cell attributes named by the library's define_cell_area, such as pad_drivers."""
    entries = {}
    for name in names:
        value = optional_number(group, name, place)
        if value is not None:
            entries[name] = value
    return Items(entries, "cell area", place)


def _cell(group, templates, resources, place):
    name = _text(group.args[0])
    cell_place = f"{place}: cell {name}"
    pins = {}
    arcs = []
    for pin_group in group.get_groups("pin"):
        for pin_name in (_text(argument) for argument in pin_group.args):
            pin_place = f"{cell_place} pin {pin_name}"
            if pin_name in pins:
                raise KitError(f"{cell_place} defines pin {pin_name} twice")
            pins[pin_name] = Pin(
                name=pin_name,
                direction=_text(_single(pin_group, "direction", pin_place)),
                function=_optional_text(pin_group, "function", pin_place),
                three_state=_optional_text(pin_group, "three_state", pin_place),
                related_power_pin=_optional_text(pin_group, "related_power_pin", pin_place),
                related_ground_pin=_optional_text(pin_group, "related_ground_pin", pin_place),
                input_voltage=_optional_text(pin_group, "input_voltage", pin_place),
                output_voltage=_optional_text(pin_group, "output_voltage", pin_place),
                is_pad=flag(pin_group, "is_pad", pin_place),
                drive_current=optional_number(pin_group, "drive_current", pin_place),
            )
            arcs.extend(_arc(timing, pin_name, templates, cell_place) for timing in pin_group.get_groups("timing"))
    return Cell(
        name=name,
        pins=Items(pins, "pin", cell_place),
        arcs=tuple(arcs),
        dont_touch=flag(group, "dont_touch", cell_place),
        dont_use=flag(group, "dont_use", cell_place),
        cell_footprint=footprint(group, cell_place),
        resources=cell_resources(group, resources, cell_place),
    )


# library

def read_kit_library(path):
    return _read_kit_library(str(Path(path).resolve()))


@lru_cache(maxsize=None)
def _read_kit_library(name):
    path = Path(name)
    if not path.is_file():
        raise KitError(f"kit library {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise KitError(f"{path} is not a text file ({error})") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path} cannot be parsed as Liberty ({type(error).__name__}: {error})") from error
    if library.group_name != "library" or len(library.args) != 1:
        raise KitError(f"{path} does not hold one library group")

    place = str(path)
    units = {key: _unit(library, key, place) for key in UNITS}
    thresholds = {key: _number_attribute(library, key, place) for key in THRESHOLDS}

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path} has {len(conditions)} operating_conditions groups, not 1")

    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[_text(template.args[0])] = template

    resources = library_resources(library, place)
    cells = {}
    for group in library.get_groups("cell"):
        cell = _cell(group, templates, resources, place)
        if cell.name in cells:
            raise KitError(f"{path} defines cell {cell.name} twice")
        cells[cell.name] = cell

    return KitLibrary(
        path=path,
        name=_text(library.args[0]),
        units=Items(units, "unit", place),
        thresholds=Items(thresholds, "threshold", place),
        slew_derate_from_library=_number_attribute(library, "slew_derate_from_library", place),
        voltage_map=_voltage_map(library, place),
        input_voltages=_named_groups(library, "input_voltage", INPUT_VOLTAGE_KEYS, place),
        output_voltages=_named_groups(library, "output_voltage", OUTPUT_VOLTAGE_KEYS, place),
        operating_conditions=_text(conditions[0].args[0]),
        nom_process=_number_attribute(library, "nom_process", place),
        nom_temperature=_number_attribute(library, "nom_temperature", place),
        nom_voltage=_number_attribute(library, "nom_voltage", place),
        resources=resources,
        cells=Items(cells, "cell", place),
    )


def cell_grid(kit_library, cell, related_pin, pin):
    found = kit_library.cells[cell]
    for name in (related_pin, pin):
        if name not in found.pins:
            raise KitError(f"{kit_library.path}: cell {cell} has no pin {name}")
    place = f"{kit_library.path}: cell {cell} arc {related_pin} -> {pin}"

    arcs = [arc for arc in found.arcs if arc.related_pin == related_pin and arc.pin == pin]
    if not arcs:
        raise KitError(f"{kit_library.path}: cell {cell} has no timing arc {related_pin} -> {pin}")
    grids = {}
    for arc in arcs:
        for table_name, grid in arc.grids.items():
            grids.setdefault(grid, []).append(f"{arc.timing_type} {table_name}")
    if not grids:
        raise KitError(f"{place} has none of the tables {', '.join(TABLES)}")
    if len(grids) > 1:
        listing = ", ".join(f"{' '.join(tables)} on {grid}" for grid, tables in grids.items())
        raise KitError(f"{place} tables disagree in grid: {listing}")
    return next(iter(grids))


def arc_grid(kit_library, arc):
    """The kit's grid of an arc in seconds and farads."""
    return pin_grid(kit_library, arc.cell, arc.related_pin, arc.pin)


def pin_grid(kit_library, cell, related_pin, pin):
    """The kit's grid of the timing from related_pin to pin in seconds and farads."""
    index_1, index_2 = cell_grid(kit_library, cell, related_pin, pin)
    time_scale = unit_scale(kit_library.units["time_unit"])
    load_scale = unit_scale(kit_library.units["capacitive_load_unit"])
    return [value * time_scale for value in index_1], [value * load_scale for value in index_2]


# layout

def read_lef_areas(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"LEF {path} is missing")

    areas = {}
    macro = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "MACRO":
            if macro is not None:
                raise KitError(f"{path}:{number}: MACRO opens inside MACRO {macro}")
            if len(words) != 2:
                raise KitError(f"{path}:{number}: MACRO line is not MACRO name")
            macro = words[1]
            if macro in areas:
                raise KitError(f"{path}:{number}: MACRO {macro} is defined twice")
        elif macro is not None and words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"{path}:{number}: SIZE of {macro} is not SIZE w BY h")
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError as error:
                raise KitError(f"{path}:{number}: SIZE of {macro} is not numeric ({error})") from error
            if not (math.isfinite(width) and math.isfinite(height)):
                raise KitError(f"{path}:{number}: SIZE of {macro} is not finite")
            areas[macro] = width * height
        elif macro is not None and words == ["END", macro]:
            if macro not in areas:
                raise KitError(f"{path}: MACRO {macro} has no SIZE")
            macro = None

    if macro is not None:
        raise KitError(f"{path}: MACRO {macro} is never closed")
    if not areas:
        raise KitError(f"{path} has no MACRO with a SIZE")
    return Items(areas, "MACRO", str(path))
