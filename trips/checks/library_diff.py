import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from trips import cells as cell_table
from trips import kit, options
from trips.characterise import LOAD_FREE, Counter, PointFailure, pilot
from trips.checks.kit_tables import KitCompareError, family, table, text, timings
from trips.corners import CornerError, get_corner
from trips.netlist import MergeError, build_netlists
from trips.ngspice import available_cores, run_pool, set_slots
from trips.step_study import run_set
from trips.units import unit_scale

BUILD = Path("build")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
CLASSES = ("drive", "receive", "enable", "disable")
# step noise of a rebuild: a difference counts when it is larger than both
NOISE_SECONDS = 0.5e-12
NOISE_SHARE = 0.001
# grid values are written with six significant digits, so a kit point matches an index within this share
MATCH = 1e-6
LISTED = 10


class LibraryDiffError(RuntimeError):
    pass


@dataclass(frozen=True)
class Library:
    place: str
    timings: dict
    pins: dict
    time_scale: float
    load_scale: float


@dataclass(frozen=True)
class Difference:
    place: str
    point: tuple | None
    old: float
    new: float
    # library key and table name of a timing value, None for a pin capacitance
    key: tuple | None = None
    quantity: str | None = None

    @property
    def change(self):
        return self.new - self.old

    @property
    def percent(self):
        if self.new == self.old:
            return 0.0
        # a change from an old value of exactly zero has no finite share
        if self.old == 0:
            return math.copysign(math.inf, self.change)
        return 100 * self.change / abs(self.old)

    @property
    def bound(self):
        return max(NOISE_SECONDS, NOISE_SHARE * abs(self.old))

    @property
    def ratio(self):
        return abs(self.change) / self.bound


# libraries

def number(value, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibraryDiffError(f"{place} is {value!r}, not a finite number")
    return float(value)


def library_pins(library, load_scale, place):
    """{(cell, pin): {attribute: farads}} of every pin, empty for a pin without capacitance."""
    pins = {}
    for cell in library.get_groups("cell"):
        for group in cell.get_groups("pin"):
            for name in (text(argument) for argument in group.args):
                key = (text(cell.args[0]), name)
                if key in pins:
                    raise LibraryDiffError(f"{place} defines {' pin '.join(key)} twice")
                found = {}
                for attribute in CAPACITANCES:
                    values = group.get_attributes(attribute)
                    if len(values) > 1:
                        raise LibraryDiffError(f"{place} {' pin '.join(key)} has {len(values)} {attribute}")
                    if values:
                        found[attribute] = number(values[0], f"{place} {' pin '.join(key)} {attribute}") * load_scale
                pins[key] = found
    return pins


def read_library(path, role):
    path = Path(path)
    place = f"{role} library {path}"
    if not path.is_file():
        raise LibraryDiffError(f"{place} is missing")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise LibraryDiffError(f"{place} does not parse: {str(error).splitlines()[0]}") from None
    if library.group_name != "library":
        raise LibraryDiffError(f"{place} holds a {library.group_name} group, not a library")
    try:
        time_scale = unit_scale(kit._unit(library, "time_unit", place))
        load_scale = unit_scale(kit._unit(library, "capacitive_load_unit", place))
    except (kit.KitError, ValueError) as error:
        raise LibraryDiffError(f"{place} has units that do not read: {error}") from None
    return Library(place, timings(library, place), library_pins(library, load_scale, place), time_scale, load_scale)


def same_keys(old, new, kind):
    for key in old:
        if key not in new:
            raise LibraryDiffError(f"{kind} {describe_key(key)} is in the old library and not in the new one")
    for key in new:
        if key not in old:
            raise LibraryDiffError(f"{kind} {describe_key(key)} is in the new library and not in the old one")


def describe_key(key):
    if len(key) == 4:
        cell, related_pin, pin, timing_type = key
        return f"{cell} {related_pin}->{pin} {timing_type}"
    return " ".join(key)


def describe_point(point):
    return f"({point[0] * 1e9:g} ns, {point[1] * 1e12:g} pF)"


# kit points

def kit_grid(kit_library, key):
    cell, related_pin, pin, _ = key
    try:
        return kit.pin_grid(kit_library, cell, related_pin, pin)
    except (kit.KitError, ValueError) as error:
        raise LibraryDiffError(f"no kit grid for {describe_key(key)}: {error}") from None


def positions(axis, points, other, place, across):
    """Index in axis of every kit point; a missing one fails, named with the first kit point on its line."""
    found = []
    for point in points:
        matches = np.flatnonzero(np.isclose(axis, point, rtol=MATCH, atol=0))
        if not matches.size:
            missing = (point, other[0]) if across == 0 else (other[0], point)
            raise LibraryDiffError(f"{place} has no kit point {describe_point(missing)}")
        found.append(int(matches[0]))
    return found


def at_kit_points(library, timing, name, place, grid):
    """Values of one table at the kit points, in seconds, row by row."""
    index_1, index_2, values = table(timing, name, f"{library.place} {place}")
    where = f"{library.place} {place} {name}"
    slews, loads = grid
    rows = positions(np.array(index_1) * library.time_scale, slews, loads, where, 0)
    columns = positions(np.array(index_2) * library.load_scale, loads, slews, where, 1)
    picked = values[np.ix_(rows, columns)] * library.time_scale
    if not np.all(np.isfinite(picked)):
        i, j = np.argwhere(~np.isfinite(picked))[0]
        raise LibraryDiffError(f"{where} is {picked[i, j]} at {describe_point((slews[i], loads[j]))}")
    return picked


def present_tables(timing):
    return [name for name in kit.TABLES if timing.get_groups(name)]


# comparison

def compare(old, new, kit_library):
    """{table place: (arc class, [Difference])} over the kit points, and [Difference] of the pin capacitances."""
    same_keys(old.timings, new.timings, "arc")
    same_keys(old.pins, new.pins, "pin")

    tables = {}
    for key, timing in old.timings.items():
        place = describe_key(key)
        arc_class = family(key[3], key[1], key[2])
        names = present_tables(timing)
        for name in kit.TABLES:
            if (name in names) != bool(new.timings[key].get_groups(name)):
                side = "old" if name in names else "new"
                raise LibraryDiffError(f"table {place} {name} is in the {side} library only")
        if not names:
            raise LibraryDiffError(f"arc {place} has none of the tables {', '.join(kit.TABLES)}")

        grid = kit_grid(kit_library, key)
        for name in names:
            old_values = at_kit_points(old, timing, name, place, grid)
            new_values = at_kit_points(new, new.timings[key], name, place, grid)
            found = [Difference(f"{place} {name}", (slew, load), float(old_values[i, j]), float(new_values[i, j]),
                                key, name)
                     for i, slew in enumerate(grid[0]) for j, load in enumerate(grid[1])]
            tables[f"{place} {name}"] = (arc_class, found)

    capacitances = []
    for key, found in old.pins.items():
        place = describe_key(key)
        for attribute in CAPACITANCES:
            if (attribute in found) != (attribute in new.pins[key]):
                side = "old" if attribute in found else "new"
                raise LibraryDiffError(f"{place} {attribute} is in the {side} library only")
            if attribute in found:
                capacitances.append(Difference(f"{place} {attribute}", None, found[attribute],
                                               new.pins[key][attribute]))
    return tables, capacitances


def worst_change(found):
    # max keeps the first of equal ones
    return max(found, key=lambda difference: abs(difference.change))


def worst_percent(found):
    return max(found, key=lambda difference: abs(difference.percent))


def over_bound(found):
    """Differences past the step-noise bound, greatest share of the bound first."""
    past = [difference for difference in found if abs(difference.change) > difference.bound]
    return sorted(past, key=lambda difference: -difference.ratio)


# report

def timing_line(difference, percent=False):
    value = f"{difference.percent:.3f} %" if percent else f"{difference.change * 1e12:.3f} ps"
    return f"{value} at {describe_point(difference.point)}"


def report(tables, capacitances, kit_path):
    lines = [f"kit points from {kit_path}"]
    every = []
    by_class = {}
    for place, (arc_class, found) in tables.items():
        lines.append(f"{place}: {timing_line(worst_change(found))}, {timing_line(worst_percent(found), True)}")
        every += found
        by_class.setdefault(arc_class, []).extend(found)

    for arc_class in CLASSES:
        if arc_class not in by_class:
            continue
        largest, share = worst_change(by_class[arc_class]), worst_percent(by_class[arc_class])
        lines.append(f"{arc_class}: {largest.change * 1e12:.3f} ps at {largest.place} {describe_point(largest.point)}, "
                     f"{share.percent:.3f} % at {share.place} {describe_point(share.point)}")

    largest, share = worst_change(every), worst_percent(every)
    lines.append(f"worst_ps = {largest.change * 1e12:.3f} at {largest.place} {describe_point(largest.point)}")
    lines.append(f"worst_pct = {share.percent:.3f} at {share.place} {describe_point(share.point)}")
    if capacitances:
        largest, share = worst_change(capacitances), worst_percent(capacitances)
        lines.append(f"worst_cap_ff = {largest.change * 1e15:.4f} at {largest.place}")
        lines.append(f"worst_cap_pct = {share.percent:.3f} at {share.place}")
    else:
        lines.append("no pin capacitance in either library")

    past = over_bound(every)
    lines.append(f"over_bound = {len(past)} of {len(every)} kit points "
                 f"(bound: the larger of {NOISE_SECONDS * 1e12:g} ps and {100 * NOISE_SHARE:g} % of the old value)")
    for difference in past[:LISTED]:
        lines.append(f"  {difference.place} {describe_point(difference.point)}: "
                     f"{difference.change * 1e12:.3f} ps, {difference.percent:.3f} %, "
                     f"{difference.ratio:.2f} of the bound")
    return lines


# reference runs

@dataclass(frozen=True)
class Judged:
    difference: Difference
    reference: float

    @property
    def old_distance(self):
        return abs(self.difference.old - self.reference)

    @property
    def new_distance(self):
        return abs(self.difference.new - self.reference)

    @property
    def verdict(self):
        return closer(self.difference.old, self.difference.new, self.reference)


def closer(old, new, reference):
    old_distance, new_distance = abs(old - reference), abs(new - reference)
    if new_distance < old_distance:
        return "new is closer"
    if old_distance < new_distance:
        return "old is closer"
    return "equal"


def library_arc(key, kit_library):
    cell, related_pin, pin, timing_type = key
    arc_family = family(timing_type, related_pin, pin)
    try:
        arcs = cell_table.built_arcs(kit_library)
    except (KeyError, cell_table.ThreeStateError) as error:
        raise LibraryDiffError(f"the kit arcs do not build: {error}") from None
    for arc in arcs:
        if (arc.cell, arc.family, arc.related_pin, arc.pin) == (cell, arc_family, related_pin, pin):
            return arc
    raise LibraryDiffError(f"{describe_key(key)} is not an arc that TRIPS characterises")


def run_coordinate(arc, grid, point):
    # a load-free arc is characterised at the first load only, and that value stands at every load
    if arc.family in LOAD_FREE:
        return (point[0], grid[1][0])
    return point


def reference_run(arc, corner, netlist, grid, coordinates, folder, cache, counter, cores):
    try:
        ports = cell_table.subckt_ports(netlist, arc.cell)
    except KeyError as error:
        raise LibraryDiffError(str(error.args[0])) from None
    try:
        expectation = pilot(arc, corner, netlist, ports, grid, folder / "pilot", cache, counter, cores,
                            options.BEFORE[arc.family])
    except PointFailure as failure:
        reason = str(failure.reason).splitlines() or ["no reason given"]
        raise LibraryDiffError(f"the pilot of {arc.name} ({arc.family}) failed at "
                               f"{describe_point(failure.point)}: {reason[0]}") from None
    return run_set(arc, corner, netlist, ports, coordinates, expectation, options.REFERENCE,
                   folder / "reference", cache)


def judge(past, corner, kit_library, kit_name, build, cores):
    """[Judged] of every difference in past, in its order, from one reference run per arc."""
    if not past:
        return []
    set_slots(cores)
    build = Path(build).resolve()
    _, netlist = build_netlists(kit.netlist_path(kit_name), build)

    # one run per arc
    plans = {}
    for difference in past:
        if difference.key not in plans:
            arc = library_arc(difference.key, kit_library)
            plans[difference.key] = (arc, kit.arc_grid(kit_library, arc), [])
        arc, grid, coordinates = plans[difference.key]
        coordinate = run_coordinate(arc, grid, difference.point)
        if coordinate not in coordinates:
            coordinates.append(coordinate)
    counter = Counter()
    jobs = [(reference_run, (arc, corner, netlist, grid, coordinates,
                             build / "library_diff" / corner.name / arc.cell / arc.family, build / "cache",
                             counter, cores))
            for arc, grid, coordinates in plans.values()]
    runs = dict(zip(plans, run_pool(jobs, workers=len(jobs))))

    # reference value of each difference
    judged = []
    for difference in past:
        arc, grid, _ = plans[difference.key]
        run = runs[difference.key]
        coordinate = run_coordinate(arc, grid, difference.point)
        where = f"{difference.place} {describe_point(difference.point)}"
        if coordinate in run.failures or coordinate not in run.values:
            reason = str(run.failures.get(coordinate, "")).splitlines() or ["no values"]
            raise LibraryDiffError(f"the reference run failed at {where}: {reason[0]}")
        reference = number(run.values[coordinate][difference.quantity], f"the reference at {where}")
        judged.append(Judged(difference, reference))
    return judged


def reference_line(item):
    difference = item.difference
    return (f"  {difference.place} {describe_point(difference.point)}: "
            f"old {difference.old * 1e12:.3f} ps, new {difference.new * 1e12:.3f} ps, "
            f"reference {item.reference * 1e12:.3f} ps, |old - reference| {item.old_distance * 1e12:.3f} ps, "
            f"|new - reference| {item.new_distance * 1e12:.3f} ps, {item.verdict}")


def reference_summary(judged):
    if not judged:
        return "reference: 0 points, none over the bound"
    counts = {verdict: sum(item.verdict == verdict for item in judged)
              for verdict in ("new is closer", "old is closer", "equal")}
    # max keeps the first of equal ones
    worst = max(judged, key=lambda item: item.new_distance)
    return (f"reference: {len(judged)} points, new closer at {counts['new is closer']}, "
            f"old closer at {counts['old is closer']}, equal at {counts['equal']}, "
            f"worst |new - reference| {worst.new_distance * 1e12:.3f} ps at "
            f"{worst.difference.place} {describe_point(worst.difference.point)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-library-diff")
    parser.add_argument("--old", required=True, help="the library being replaced")
    parser.add_argument("--new", required=True, help="the rebuilt library")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--reference", action="store_true",
                        help="run the reference set at every point over the bound")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--cores", type=int, default=available_cores())
    arguments = parser.parse_args(argv)
    if arguments.cores < 1:
        parser.error("--cores must be at least 1")
    try:
        corner = get_corner(arguments.corner)
        kit_path = kit.kit_library_path(corner, arguments.kit).path
        kit_library = kit.read_kit_library(kit_path)
        old = read_library(arguments.old, "old")
        new = read_library(arguments.new, "new")
        tables, capacitances = compare(old, new, kit_library)
    except (LibraryDiffError, KitCompareError, kit.KitError, CornerError, OSError) as error:
        print(f"library diff failed: {error}", file=sys.stderr)
        return 1
    if not tables:
        print("library diff failed: the libraries hold no timing arc", file=sys.stderr)
        return 1
    for line in report(tables, capacitances, kit_path):
        print(line)
    if not arguments.reference:
        return 0

    past = over_bound([difference for _, found in tables.values() for difference in found])
    print(f"reference set: {options.REFERENCE.describe()}", flush=True)
    try:
        judged = judge(past, corner, kit_library, arguments.kit, arguments.build, arguments.cores)
    except (LibraryDiffError, KitCompareError, kit.KitError, MergeError, OSError) as error:
        print(f"library diff failed: {error}", file=sys.stderr)
        return 1
    for item in judged:
        print(reference_line(item))
    print(reference_summary(judged))
    return 0


if __name__ == "__main__":
    sys.exit(main())
