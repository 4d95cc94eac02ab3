import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from trips import decks, options
from trips.cells import ARC_PINS, CELL_FAMILIES, ThreeStateError, make_arc, subckt_ports_cached
from trips.characterise import LOAD_FREE, LOADED_FAMILIES, Counter, PointFailure, pilot, simulate_points
from trips.checks.kit_tables import INCLUDE, KitCompareError, same_circuit, table, text
from trips.checks.pin_capacitance import PinCapacitanceError, library_pins
from trips.corners import get_corner
from trips.kit import KitError, _unit
from trips.netlist import MERGED_NAME, MergeError, build_merged_netlist
from trips.ngspice import available_cores, set_slots
from trips.tables import DELAYS, crossing, interpolator
from trips.units import unit_scale

SEED = 20261219
RANDOM_POINTS = 2
# a draw stays this share of its interval away from the interval's ends and its midpoint, which
# refinement simulated
CLEARANCE = 0.1
# the two parts of an interval that paired draws fall in, one in each
OUTER_SHARES = ((CLEARANCE, 0.4), (0.6, 1 - CLEARANCE))
# a point near a node lies this far at most into each interval next to it, so the node weighs at least
# 0.6 x 0.6 there
NEAR_SHARE = 0.4
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12
TIMING_TYPES = {"disable": "three_state_disable", "enable": "three_state_enable", "receive": "combinational"}
# families whose arcs count only in the InOut cells, and the name each is reported by
INOUT_ARCS = {"enable": "three_state_enable", "receive": "receive"}
# taken from the cell table, so that a library with a wrong pad direction cannot drop a cell
INOUT_CELLS = tuple(cell for cell, families in CELL_FAMILIES.items() if {"receive", "enable"} <= set(families))
# families run at the step and hold that the characteriser's pilot sets per point; the others take
# the expected transition from the library under check and the family's starting hold
PILOTED = ("enable",)
# samples per cell side when looking for a point of a cell's zero contour
CONTOUR_SAMPLES = 200


class OffGridError(RuntimeError):
    pass


@dataclass
class ArcTables:
    cell: str
    three_state: str | None
    index_1: np.ndarray
    index_2: np.ndarray
    values: dict


def inout_cells(library):
    """The InOut cells the library holds, by name; a pad not written as inout fails."""
    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        if name not in INOUT_CELLS:
            continue
        pads = [pin for pin in cell.get_groups("pin") if text(pin.args[0]) == "pad"]
        if not pads:
            raise OffGridError(f"{name} has no pad pin in the library")
        for pad in pads:
            direction = "none" if pad["direction"] is None else text(pad["direction"])
            if direction != "inout":
                raise OffGridError(f"{name} has its pad written with direction {direction}, not inout")
        found[name] = cell
    return found


def family_arc(cell_name, pin, timing, family):
    """True for an arc of the family; receive and enable arcs count only in the InOut cells.

    The sign-off simulates the receive arc of sg13g2_IOPadIn and the enable arcs of the TriOut cells
    itself, but treats an inout pad with a function as an output only.
    """
    if text(timing["timing_type"]) != TIMING_TYPES[family]:
        return False
    if family not in INOUT_ARCS:
        return True
    related_pin, output = ARC_PINS[family]
    return cell_name in INOUT_CELLS and text(timing["related_pin"]) == related_pin and text(pin.args[0]) == output


def timing_tables(cell_name, pin, timing, timing_type, three_state, time_scale, load_scale):
    """The four tables of one timing group on one grid, in seconds and farads."""
    place = f"{cell_name}/{text(pin.args[0])}"
    values, grids = {}, set()
    for quantity in decks.QUANTITIES:
        index_1, index_2, array = table(timing, quantity, place)
        grids.add((tuple(index_1), tuple(index_2)))
        values[quantity] = array * time_scale
    if len(grids) != 1:
        raise OffGridError(f"{place} has {timing_type} tables on different grids")
    if len(index_1) < 2 or len(index_2) < 2:
        raise OffGridError(f"{place} has a table with fewer than two points on an axis")
    return ArcTables(cell_name, three_state, np.array(index_1) * time_scale, np.array(index_2) * load_scale, values)


def library_arcs(library_text, family):
    """Tables of every arc of the family in a library, in seconds and farads."""
    library = parse_liberty(library_text)
    # pad directions first
    if family in INOUT_ARCS:
        inout_cells(library)
    try:
        time_scale = unit_scale(_unit(library, "time_unit", "the library"))
        load_scale = unit_scale(_unit(library, "capacitive_load_unit", "the library"))
    except (KitError, ValueError) as error:
        raise OffGridError(f"the library's units do not read: {error}") from None
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if not family_arc(text(cell.args[0]), pin, timing, family):
                    continue
                three_state = None if family == "receive" or pin["three_state"] is None else text(pin["three_state"])
                found.append(timing_tables(text(cell.args[0]), pin, timing, TIMING_TYPES[family], three_state,
                                           time_scale, load_scale))
    if not found and family in INOUT_ARCS:
        raise OffGridError(f"the library has no {INOUT_ARCS[family]} arc of {' or '.join(INOUT_CELLS)}")
    if not found:
        raise OffGridError(f"the library has no {TIMING_TYPES[family]} arc")
    return found


def uncompared(library_text, family):
    """(cell, reason) of every InOut cell that is not in the library or lacks the family's arc there.

    Characterisation leaves out an arc whose table still misses after refinement.
    """
    if family not in INOUT_ARCS:
        return []
    present = inout_cells(parse_liberty(library_text))
    missing = []
    for name in INOUT_CELLS:
        if name not in present:
            missing.append((name, "is not in the library"))
        elif not any(family_arc(name, pin, timing, family)
                     for pin in present[name].get_groups("pin") for timing in pin.get_groups("timing")):
            missing.append((name, f"has no {INOUT_ARCS[family]} arc in the library"))
    return missing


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


def near_node(axis, node, share):
    """share of the interval above the node away from it, or of the interval below it for the last node."""
    if node < len(axis) - 1:
        return inside(axis, node, share)
    return float(axis[node] - share * (axis[node] - axis[node - 1]))


def near_node_points(index_1, index_2, generator):
    """One point per grid node, in the cell above and right of it and a drawn 0.1 to 0.4 of each interval away.

    The cell below or left of the node is taken on the last line of an axis. The node weighs at least
    0.36 in the interpolation at its point, so a wrong value at any single node shows. Every point keeps
    clear of the grid lines and of the cell midpoints, and the last interval of both axes holds points.
    """
    points = []
    for i in range(len(index_1)):
        for j in range(len(index_2)):
            slew = near_node(index_1, i, generator.uniform(CLEARANCE, NEAR_SHARE))
            load = near_node(index_2, j, generator.uniform(CLEARANCE, NEAR_SHARE))
            points.append((slew, load))
    return points


def line_crossings(index_1, index_2, values):
    """Zero crossings of linear interpolation along every grid line, first along index_1."""
    found = []
    for j, y in enumerate(index_2):
        for i in range(len(index_1) - 1):
            if values[i][j] * values[i + 1][j] < 0:
                found.append((crossing(index_1[i], index_1[i + 1], values[i][j], values[i + 1][j]), y))
    for i, x in enumerate(index_1):
        for j in range(len(index_2) - 1):
            if values[i][j] * values[i][j + 1] < 0:
                found.append((x, crossing(index_2[j], index_2[j + 1], values[i][j], values[i][j + 1])))
    return [(float(x), float(y)) for x, y in found]


def contour_shares(f00, f10, f01, f11):
    """Shares (along index_1, along index_2) of the cell's bilinear zero contour, or None.

    Refinement simulated the contour where it meets a cell edge or one of the two middle lines, so
    the point taken is the one farthest from all six of them.
    """
    a, b, c, d = f00, f10 - f00, f01 - f00, f11 - f10 - f01 + f00
    shares = np.arange(1, CONTOUR_SAMPLES) / CONTOUR_SAMPLES
    with np.errstate(divide="ignore", invalid="ignore"):
        at_load = np.column_stack((-(a + c * shares) / (b + d * shares), shares))
        at_slew = np.column_stack((shares, -(a + b * shares) / (c + d * shares)))
    candidates = np.concatenate((at_load, at_slew))
    candidates = candidates[np.all((candidates > 0) & (candidates < 1), axis=1)]
    if not len(candidates):
        return None
    clearance = np.abs(candidates[:, :, None] - np.array([0.0, 0.5, 1.0])).min(axis=(1, 2))
    best = int(np.argmax(clearance))
    if clearance[best] <= 0:
        return None
    return tuple(float(share) for share in candidates[best])


def cell_crossings(index_1, index_2, values):
    """A point of the zero contour inside every grid cell whose corners differ in sign."""
    found = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            corners = (values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1])
            if not min(corners) < 0 < max(corners):
                continue
            shares = contour_shares(*corners)
            if shares is not None:
                found.append((inside(index_1, i, shares[0]), inside(index_2, j, shares[1])))
    return found


def receive_points(arc_tables, generator):
    """A point near every node and the zero crossings of both delays, each with its origin."""
    points = {point: "near node" for point in near_node_points(arc_tables.index_1, arc_tables.index_2, generator)}
    for quantity in DELAYS:
        values = np.asarray(arc_tables.values[quantity], dtype=float)
        for point in line_crossings(arc_tables.index_1, arc_tables.index_2, values):
            points.setdefault(point, f"{quantity} zero on a grid line")
        for point in cell_crossings(arc_tables.index_1, arc_tables.index_2, values):
            points.setdefault(point, f"{quantity} zero inside a cell")
    return list(points.items())


@dataclass
class Error:
    cell: str
    quantity: str
    point: tuple
    table: float
    direct: float
    origin: str = ""

    @property
    def seconds(self):
        return abs(self.table - self.direct)

    @property
    def bound(self):
        return max(BOUND_SHARE * abs(self.direct), BOUND_SECONDS)

    @property
    def ratio(self):
        return self.seconds / self.bound


def errors(arc_tables, point, direct, origin="", pad=None):
    """Table against direct run at each quantity; with a pad, point holds the external load, and each
    table is looked up where OpenSTA looks it up, at that load plus the pad's rise or fall capacitance."""
    found = []
    for quantity in decks.QUANTITIES:
        lookup = interpolator(arc_tables.index_1, arc_tables.index_2, arc_tables.values[quantity])
        at = point if pad is None else (point[0], point[1] + pad_capacitance(pad, quantity))
        found.append(Error(arc_tables.cell, quantity, point, float(lookup(at)), float(direct[quantity]), origin))
    return found


def pad_capacitance(pad, quantity):
    """The capacitance OpenSTA adds to a net for an edge of the pad: rise_capacitance for a rise."""
    return pad.rise_capacitance if "rise" in quantity else pad.fall_capacitance


def worst(found):
    """The error greatest against its bound, the first of equal ones."""
    if not found:
        raise OffGridError("no error to judge")
    return found[int(np.argmax([error.ratio for error in found]))]


def chosen_points(arc_tables, family):
    """(point, origin) of every point of the arc to run, the same on every run."""
    generator = np.random.default_rng(SEED)
    if family == "receive":
        return receive_points(arc_tables, generator)
    if family == "enable":
        return [(point, "") for point in near_node_points(arc_tables.index_1, arc_tables.index_2, generator)]
    return [(point, "") for point in draw_points(arc_tables.index_1, arc_tables.index_2, generator,
                                                   family in LOAD_FREE)]


def expected_transition(arc_tables, point):
    """The smaller of the table's rise and fall transition at the point; one that is not positive fails."""
    found = min(float(interpolator(arc_tables.index_1, arc_tables.index_2, arc_tables.values[quantity])(point))
                for quantity in ("rise_transition", "fall_transition"))
    if not np.isfinite(found) or found <= 0:
        raise OffGridError(f"{arc_tables.cell}: the library's transition at {point[0] * 1e9:.4g} ns, "
                           f"{point[1] * 1e12:.4g} pF is {found:.4g} s, not a time scale")
    return found


def direct_runs(arc_tables, family, coordinates, corner, netlist, folder, cores, pin_capacitance=0.0,
                piloted=None):
    """Runs every point, (slew, external load), with the project's deck and side pins.

    Points of a piloted family get the step and hold the characteriser gives them after its own pilot
    run, which runs at the table's end loads less pin_capacitance as the characteriser's does. The
    others get the family's chosen option set with the maximum step of the characteriser's table
    points, from the smaller of the slew and the table's expected output transition there, and the
    family's starting hold.
    """
    piloted = family in PILOTED if piloted is None else piloted
    try:
        arc = make_arc(arc_tables.cell, family, arc_tables.three_state)
    except ThreeStateError as error:
        raise OffGridError(f"{arc_tables.cell} {TIMING_TYPES[family]}: {error}") from None
    if family in decks.ACTIVE_HIGH_SENSES and arc.timing_sense != decks.ACTIVE_HIGH_SENSES[family]:
        raise OffGridError(f"{arc.name}: the {family} deck drives an active-high enable, and this arc is "
                           f"{arc.timing_sense}")
    try:
        ports = subckt_ports_cached(arc.cell)
    except KeyError as error:
        raise OffGridError(error.args[0]) from None
    runs = Path(folder) / arc.cell / family
    try:
        if piloted:
            grid = (arc_tables.index_1, np.asarray(arc_tables.index_2) - pin_capacitance)
            expectation = pilot(arc, corner, netlist, ports, grid, runs / "pilot", None, Counter(), cores)
            points = [expectation.point(family, f"p{index}", slew, load)
                      for index, (slew, load) in enumerate(coordinates)]
        else:
            option_set = options.chosen(family)
            points = [decks.Point.with_options(
                f"p{index}", slew, load, option_set,
                min(slew, expected_transition(arc_tables, (slew, load + pin_capacitance))),
                hold=decks.start_hold(family, slew, load))
                for index, (slew, load) in enumerate(coordinates)]
        measured = simulate_points(arc, corner, netlist, ports, points, runs, None, Counter(), cores)
    except PointFailure as failure:
        raise OffGridError(f"{arc.name}: no number at {failure.point}: {failure.reason} "
                           f"(runs in {failure.folder})") from None
    return [(point, measured[point]) for point in coordinates]


def simulated_netlist(signoff_netlist):
    included = INCLUDE.findall(Path(signoff_netlist).read_text())
    if len(included) != 1:
        raise OffGridError(f"{signoff_netlist} includes {len(included)} files, not the one netlist")
    return Path(included[0]).resolve()


def written_pads(library_text):
    try:
        return {pin.cell: pin for pin in library_pins(library_text)}
    except PinCapacitanceError as error:
        raise OffGridError(f"pad capacitance: {error}") from None


def check(library_text, family, corner, netlist, folder, cores):
    """Errors at every chosen point, and the InOut cells left uncompared with the reason.

    index_2 of an enable table is the net's total capacitance, so each point is run with an external
    load of its index_2 less the capacitance written on the pad.
    """
    found = []
    arcs = library_arcs(library_text, family)
    pads = written_pads(library_text) if family in LOADED_FAMILIES else {}
    for arc_tables in arcs:
        chosen = chosen_points(arc_tables, family)
        pad = pads.get(arc_tables.cell)
        if family in LOADED_FAMILIES and pad is None:
            raise OffGridError(f"{arc_tables.cell} has {TIMING_TYPES[family]} tables but no pad capacitance")
        offset = pad.capacitance if pad is not None else 0.0
        coordinates = [(slew, load - offset) for (slew, load), _ in chosen]
        runs = direct_runs(arc_tables, family, coordinates, corner, netlist, folder, cores, offset)
        for (point, direct), (_, origin) in zip(runs, chosen):
            found += errors(arc_tables, point, direct, origin, pad)
    return found, uncompared(library_text, family)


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
        merged = build_merged_netlist(simulated_netlist(arguments.netlist), Path(arguments.out) / "netlist" / MERGED_NAME)
        found, missing = check(library_text, arguments.family, corner, merged, arguments.out, arguments.cores)
    except (OSError, KitCompareError, OffGridError, MergeError) as error:
        print(f"offgrid check failed: {error}", file=sys.stderr)
        return 1
    for error in found:
        print(f"{error.cell} {error.quantity} at {error.point[0] * 1e9:.4g} ns, {error.point[1] * 1e12:.4g} pF "
              f"outside the cell: "
              f"table {error.table * 1e12:.1f} ps, direct run {error.direct * 1e12:.1f} ps, "
              f"{error.seconds * 1e12:.2f} ps of {error.bound * 1e12:.2f} ps allowed"
              + (f" ({error.origin})" if error.origin else ""))
    for cell, reason in missing:
        print(f"not compared: {cell} {reason}")
    largest = worst(found)
    print(f"{arguments.family}_worst_ratio = {largest.ratio:.4f}")
    print(f"{arguments.family}_worst_ps = {largest.seconds * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
