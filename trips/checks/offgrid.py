import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from trips import decks
from trips.cells import make_arc, subckt_ports_cached
from trips.characterise import LOAD_FREE, Counter, PointFailure, simulate_points
from trips.checks.kit_tables import INCLUDE, KitCompareError, same_circuit, table, text
from trips.corners import get_corner
from trips.kit import KitError, _unit
from trips.ngspice import available_cores, set_slots
from trips.tables import interpolator
from trips.units import unit_scale

SEED = 20261219
RANDOM_POINTS = 2
# a draw stays this share of its interval away from the interval's ends and its midpoint, which
# refinement simulated
CLEARANCE = 0.1
# the two parts of an interval that a flat table's points are drawn from
OUTER_SHARES = ((CLEARANCE, 0.4), (0.6, 1 - CLEARANCE))
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12
TIMING_TYPES = {"disable": "three_state_disable"}


class OffGridError(RuntimeError):
    pass


@dataclass
class ArcTables:
    cell: str
    three_state: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: dict


def library_arcs(library_text, family):
    """Tables of every arc of the family in a library, in seconds and farads."""
    library = parse_liberty(library_text)
    try:
        time_scale = unit_scale(_unit(library, "time_unit", "the library"))
        load_scale = unit_scale(_unit(library, "capacitive_load_unit", "the library"))
    except (KitError, ValueError) as error:
        raise OffGridError(f"the library's units do not read: {error}") from None
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if text(timing["timing_type"]) != TIMING_TYPES[family]:
                    continue
                place = f"{text(cell.args[0])}/{text(pin.args[0])}"
                values, grids = {}, set()
                for quantity in decks.QUANTITIES:
                    index_1, index_2, array = table(timing, quantity, place)
                    grids.add((tuple(index_1), tuple(index_2)))
                    values[quantity] = array * time_scale
                if len(grids) != 1:
                    raise OffGridError(f"{place} has {TIMING_TYPES[family]} tables on different grids")
                if len(index_1) < 2 or len(index_2) < 2:
                    raise OffGridError(f"{place} has a table with fewer than two points on an axis")
                found.append(ArcTables(text(cell.args[0]), text(pin["three_state"]),
                                       np.array(index_1) * time_scale, np.array(index_2) * load_scale, values))
    if not found:
        raise OffGridError(f"the library has no {TIMING_TYPES[family]} arc")
    return found


def inside(axis, interval, share):
    low, high = axis[interval], axis[interval + 1]
    return float(low + share * (high - low))


def draw_share(generator):
    """A share of an interval clear of its ends and its midpoint."""
    share = generator.uniform(CLEARANCE, 1 - 3 * CLEARANCE)
    return share if share < 0.5 - CLEARANCE else share + 2 * CLEARANCE


def draw_points(index_1, index_2, generator, every_row=False):
    """Points off every grid line, one of them in the last interval of both axes.

    A table flat along index_2 gets two points in every index_1 interval, one in each outer part of
    it and each at a load drawn at random, so that every row weighs at least 0.6 at one of them.
    """
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    if not every_row:
        intervals = [(last_1, last_2)]
        intervals += [(int(generator.integers(0, last_1 + 1)), int(generator.integers(0, last_2 + 1)))
                      for _ in range(RANDOM_POINTS)]
        return [(inside(index_1, i, draw_share(generator)), inside(index_2, j, draw_share(generator)))
                for i, j in intervals]
    points = []
    for i in range(last_1 + 1):
        for low, high in OUTER_SHARES:
            j = last_2 if i == last_1 else int(generator.integers(0, last_2 + 1))
            points.append((inside(index_1, i, generator.uniform(low, high)),
                           inside(index_2, j, draw_share(generator))))
    return points


@dataclass
class Error:
    cell: str
    quantity: str
    point: tuple
    table: float
    direct: float

    @property
    def seconds(self):
        return abs(self.table - self.direct)

    @property
    def bound(self):
        return max(BOUND_SHARE * abs(self.direct), BOUND_SECONDS)

    @property
    def ratio(self):
        return self.seconds / self.bound


def errors(arc_tables, point, direct):
    found = []
    for quantity in decks.QUANTITIES:
        lookup = interpolator(arc_tables.index_1, arc_tables.index_2, arc_tables.values[quantity])
        found.append(Error(arc_tables.cell, quantity, point, float(lookup(point)), float(direct[quantity])))
    return found


def worst(found):
    """The error greatest against its bound, the first of equal ones."""
    if not found:
        raise OffGridError("no error to judge")
    return found[int(np.argmax([error.ratio for error in found]))]


def direct_runs(arc_tables, family, corner, netlist, folder, cores):
    """Runs every drawn point with the project's deck at the family's floor step."""
    arc = make_arc(arc_tables.cell, family, arc_tables.three_state)
    generator = np.random.default_rng(SEED)
    coordinates = draw_points(arc_tables.index_1, arc_tables.index_2, generator, family in LOAD_FREE)
    points = [decks.Point(f"p{index}", slew, load, decks.STEP_FLOOR[family],
                          hold=decks.start_hold(family, slew, load))
              for index, (slew, load) in enumerate(coordinates)]
    try:
        measured = simulate_points(arc, corner, netlist, subckt_ports_cached(arc.cell), points,
                                   Path(folder) / arc.cell / family, None, Counter(), cores)
    except PointFailure as failure:
        raise OffGridError(f"{arc.name}: no number at {failure.point}: {failure.reason} "
                           f"(runs in {failure.folder})") from None
    return [(point, measured[point]) for point in coordinates]


def simulated_netlist(signoff_netlist):
    included = INCLUDE.findall(Path(signoff_netlist).read_text())
    if len(included) != 1:
        raise OffGridError(f"{signoff_netlist} includes {len(included)} files, not the one netlist")
    return Path(included[0]).resolve()


def check(library_text, family, corner, netlist, folder, cores):
    found = []
    for arc_tables in library_arcs(library_text, family):
        for point, direct in direct_runs(arc_tables, family, corner, netlist, folder, cores):
            found += errors(arc_tables, point, direct)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-offgrid")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--family", choices=sorted(TIMING_TYPES), default="disable")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/checks/offgrid"))
    parser.add_argument("--cores", type=int, default=available_cores())
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    try:
        library_text = Path(arguments.lib).read_text()
        netlist_text = Path(arguments.netlist).read_text()
        same_circuit(library_text, netlist_text)
        set_slots(arguments.cores)
        found = check(library_text, arguments.family, corner, simulated_netlist(arguments.netlist),
                      arguments.out, arguments.cores)
    except (OSError, KitCompareError, OffGridError) as error:
        print(f"offgrid check failed: {error}", file=sys.stderr)
        return 1
    for error in found:
        print(f"{error.cell} {error.quantity} at {error.point[0] * 1e9:.4g} ns, {error.point[1] * 1e12:.4g} pF: "
              f"table {error.table * 1e12:.1f} ps, direct run {error.direct * 1e12:.1f} ps, "
              f"{error.seconds * 1e12:.2f} ps of {error.bound * 1e12:.2f} ps allowed")
    largest = worst(found)
    print(f"{arguments.family}_worst_ratio = {largest.ratio:.4f}")
    print(f"{arguments.family}_worst_ps = {largest.seconds * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
