import json
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from trips import kit as kit_reader
from trips import options
from trips.decks import environment
from trips.units import to_library

TIME_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
READBACK_TOLERANCE = 1e-5


class LibertyError(RuntimeError):
    pass


def number(value):
    return f"{value:.6g}"


def exact(value):
    """Shortest text that reads back as the same float, for values copied from the kit."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def flag_text(value):
    return None if value is None else ("true" if value else "false")


def joined(values):
    return ", ".join(number(value) for value in values)


@dataclass
class Capacitance:
    rise: str
    fall: str
    mean: str


def library_name(corner):
    return f"trips_{corner.name}"


def cell_model(cell_name, kit_library, areas, arcs, capacitances, units):
    time_unit = units["time_unit"]
    load_unit = units["capacitive_load_unit"]
    kit_cell = kit_library.cells[cell_name]
    pins = []
    templates = {}
    for pin in kit_cell.pins.values():
        timings = []
        for record in arcs:
            if record["pin"] != pin.name:
                continue
            index_1 = [to_library(value, time_unit) for value in record["index_1"]]
            index_2 = [to_library(value, load_unit) for value in record["index_2"]]
            shape = f"trips_template_{len(index_1)}x{len(index_2)}"
            templates.setdefault(shape, {"name": shape, "index_1": joined(index_1), "index_2": joined(index_2)})
            tables = []
            for table in TIME_TABLES:
                rows = [joined(to_library(value, time_unit) for value in row) for row in record["values"][table]]
                tables.append({"name": table, "template": shape, "index_1": joined(index_1),
                               "index_2": joined(index_2), "rows": rows})
            timings.append({"related_pin": record["related_pin"], "timing_type": record["timing_type"],
                            "timing_sense": record["timing_sense"], "tables": tables})
        capacitance = None
        if pin.name in capacitances:
            measured = capacitances[pin.name]
            capacitance = Capacitance(*(number(to_library(measured[key], load_unit))
                                        for key in ("rise", "fall", "mean")))
        # an inout pad carries both groups, as in the kit
        voltage_groups = [(key, getattr(pin, key)) for key in ("input_voltage", "output_voltage")
                          if getattr(pin, key)]
        if not pin.related_power_pin or not pin.related_ground_pin:
            raise LibertyError(f"{cell_name}/{pin.name} has no related power or ground pin in the kit")
        drive_current = None if pin.drive_current is None else exact(pin.drive_current)
        pins.append({"name": pin.name, "direction": pin.direction, "is_pad": pin.is_pad,
                     "function": pin.function, "three_state": pin.three_state,
                     "related_power_pin": pin.related_power_pin, "related_ground_pin": pin.related_ground_pin,
                     "voltage_groups": voltage_groups, "drive_current": drive_current,
                     "capacitance": capacitance, "timings": timings})
    area = areas[cell_name]
    resources = [(name, exact(value)) for name, value in kit_cell.resources.items()]
    return {"name": cell_name, "area": number(area), "dont_touch": flag_text(kit_cell.dont_touch),
            "dont_use": flag_text(kit_cell.dont_use), "cell_footprint": kit_cell.cell_footprint,
            "resources": resources, "pins": pins}, templates


def render(corner, kit_library, kit_exact, areas, arcs_by_cell, capacitances, command, netlist, reruns):
    units = kit_library.units
    load_unit = units["capacitive_load_unit"].strip('"')
    cells, templates = [], {}
    for cell_name, arcs in arcs_by_cell.items():
        cell, cell_templates = cell_model(cell_name, kit_library, areas, arcs, capacitances.get(cell_name, {}),
                                          units)
        cells.append(cell)
        for name, template in cell_templates.items():
            templates.setdefault(name, template)
    digits = "".join(character for character in load_unit if character.isdigit() or character == ".")
    capacitance_unit = (digits, load_unit[len(digits):])
    thresholds = [(key, number(value)) for key, value in kit_library.thresholds.items()]
    described = [(kind, option_set.describe()) for kind, option_set in options.kinds().items()]
    return environment.get_template("library.lib.j2").render(
        name=library_name(corner), corner=corner, kit=kit_library, kit_exact=kit_exact, cells=cells,
        templates=list(templates.values()), thresholds=thresholds, capacitance_unit=capacitance_unit,
        options=described, reruns=reruns, command=command, netlist_name=Path(netlist["path"]).name, netlist_hash=netlist["sha256"],
        merged_name=Path(netlist["merged_path"]).name, merged_hash=netlist["merged_sha256"])


def close(written, expected):
    return abs(written - expected) <= READBACK_TOLERANCE * max(abs(expected), 1e-30)


def only(groups, place):
    if len(groups) != 1:
        raise LibertyError(f"{place} is written {len(groups)} times")
    return groups[0]


def read_back(text, arcs_by_cell, capacitances, units):
    """Parses the written library and compares every table and capacitance with the ones in memory."""
    library = parse_liberty(text)
    time_unit = units["time_unit"]
    load_unit = units["capacitive_load_unit"]
    compared = 0
    for cell_name, arcs in arcs_by_cell.items():
        cell = only(library.get_groups("cell", cell_name), f"cell {cell_name}")
        for record in arcs:
            pin = only(cell.get_groups("pin", record["pin"]), f"{cell_name}/{record['pin']}")
            matches = [timing for timing in pin.get_groups("timing")
                       if str(timing["related_pin"]).strip('"') == record["related_pin"]
                       and str(timing["timing_type"]) == record["timing_type"]]
            if len(matches) != 1:
                raise LibertyError(f"{cell_name} {record['related_pin']} to {record['pin']}: "
                                   f"{len(matches)} timing groups read back")
            for table in TIME_TABLES:
                group = only(matches[0].get_groups(table), f"{cell_name}/{record['pin']} {table}")
                values = group.get_array("values")
                expected = [[to_library(value, time_unit) for value in row] for row in record["values"][table]]
                if values.shape != (len(expected), len(expected[0])):
                    raise LibertyError(f"{cell_name}/{record['pin']} {table} has shape {values.shape}")
                for row, expected_row in zip(values, expected):
                    for written, value in zip(row, expected_row):
                        if not close(float(written), value):
                            raise LibertyError(f"{cell_name}/{record['pin']} {table} reads {written} "
                                               f"against {value}")
                        compared += 1
        for pin_name, measured in capacitances.get(cell_name, {}).items():
            pin = only(cell.get_groups("pin", pin_name), f"{cell_name}/{pin_name}")
            for key, attribute in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"),
                                   ("mean", "capacitance")):
                written = float(pin[attribute])
                if not close(written, to_library(measured[key], load_unit)):
                    raise LibertyError(f"{cell_name}/{pin_name} {attribute} reads {written}")
                compared += 1
    return compared


def kit_marks(cell):
    return {"dont_touch": cell.dont_touch, "dont_use": cell.dont_use, "cell_footprint": cell.cell_footprint,
            **cell.resources}


def written_marks(group, resources, place):
    return {"dont_touch": kit_reader.flag(group, "dont_touch", place),
            "dont_use": kit_reader.flag(group, "dont_use", place),
            "cell_footprint": kit_reader.footprint(group, place),
            **kit_reader.cell_resources(group, resources, place)}


def shown(value):
    if isinstance(value, bool):
        return flag_text(value)
    if isinstance(value, float):
        return exact(value)
    return value


def differences(written, expected, place):
    found = []
    for key in sorted(set(written) | set(expected)):
        if written.get(key) == expected.get(key):
            continue
        ours, theirs = shown(written.get(key)), shown(expected.get(key))
        if ours is None:
            found.append(f"{place} lacks {key}, which the kit gives as {theirs}")
        elif theirs is None:
            found.append(f"{place} has {key} {ours}, which the kit does not give")
        else:
            found.append(f"{place} has {key} {ours} against the kit's {theirs}")
    return found


def read_back_kit_attributes(text, kit_library, cell_names):
    """Parses the written library and compares the kit's cell and pin attributes with the ones written."""
    library = parse_liberty(text)
    found = []
    try:
        resources = kit_reader.library_resources(library, "written library")
        found += differences(dict(resources), dict(kit_library.resources), "written library define_cell_area")
        for cell_name in cell_names:
            kit_cell = kit_library.cells[cell_name]
            cell = only(library.get_groups("cell", cell_name), f"cell {cell_name}")
            place = f"written cell {cell_name}"
            found += differences(written_marks(cell, resources, place), kit_marks(kit_cell), place)
            for pin in kit_cell.pins.values():
                group = only(cell.get_groups("pin", pin.name), f"{cell_name}/{pin.name}")
                pin_place = f"written pin {cell_name}/{pin.name}"
                drive_current = kit_reader.optional_number(group, "drive_current", pin_place)
                found += differences({"drive_current": drive_current}, {"drive_current": pin.drive_current},
                                     pin_place)
    except kit_reader.KitError as error:
        raise LibertyError(str(error)) from error
    if found:
        raise LibertyError("; ".join(found))


def write_library(corner, build, command, out=None):
    """Writes build/liberty/trips_CORNER.lib from build/trips/CORNER and returns its path."""
    results = Path(build) / "trips" / corner.name
    arcs = json.loads((results / "arcs.json").read_text())
    capacitances = json.loads((results / "capacitance.json").read_text())
    located = kit_reader.kit_library_path(corner)
    kit_library = kit_reader.read_kit_library(located.path)
    areas = kit_reader.read_lef_areas(kit_reader.lef_path())
    arcs_by_cell = {}
    for record in arcs:
        if record["miss"] is None:
            arcs_by_cell.setdefault(record["cell"], []).append(record)
    for cell in capacitances:
        arcs_by_cell.setdefault(cell, [])
    netlist = json.loads((results / "netlist.json").read_text())
    reruns = sum(len(record["reruns"]) for record in arcs if record["miss"] is None)
    text = render(corner, kit_library, located.exact, areas, arcs_by_cell, capacitances, command, netlist, reruns)
    read_back(text, arcs_by_cell, capacitances, kit_library.units)
    read_back_kit_attributes(text, kit_library, arcs_by_cell)
    out = Path(out) if out else Path(build) / "liberty" / f"{library_name(corner)}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
