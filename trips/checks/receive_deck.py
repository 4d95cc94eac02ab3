import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from trips import options
from trips.checks.header import HeaderError, corner_header
from trips.checks.kit_tables import INCLUDE, KitCompareError, same_circuit, table, text
from trips.corners import get_corner
from trips.decks import stop_time
from trips.kit import KitError, _unit
from trips.netlist import MergeError, merged_cells_file
from trips.ngspice import run_deck
from trips.units import unit_scale

CELLS = ("sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")
PORTS = {"vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# a point is chosen only where both delays are at least this far from zero, so that no percentage
# is taken of a delay that passes through zero
DELAY_FLOOR = 20e-12

EDGE_START = 0.5e-9
SETTLE = 2.5e-9
FAMILY = "receive"
EXPECTED_CPU_S = 30.0
# p2c must lie this close to its rail, as a share of vdd, before each edge and at the end
SETTLED = 0.01
WAVEFORM = "receive.txt"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)([^\n]*(?:\n\+[^\n]*)*)", re.IGNORECASE | re.MULTILINE)


class ReceiveDeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    name: str
    rising: bool
    delay_table: str
    transition_table: str


EDGES = (
    Edge("rise", True, "cell_rise", "rise_transition"),
    Edge("fall", False, "cell_fall", "fall_transition"),
)


@dataclass(frozen=True)
class Point:
    cell: str
    row: int
    column: int
    transition: float
    load: float
    values: dict

    @property
    def spread(self):
        """Share by which exchanging the two edges moves the larger value, delays or transitions, whichever less.

        An exchange moves each value by the difference of the two, and the larger one by the smaller
        share of itself, so the point where the smaller of the delay and transition shares is greatest
        shows an exchange of either pair on both edges.
        """
        return min(exchange_share(self.values["cell_rise"], self.values["cell_fall"]),
                   exchange_share(self.values["rise_transition"], self.values["fall_transition"]))


def exchange_share(first, second):
    return abs(first - second) / max(abs(first), abs(second))


# library

def library_unit(library, key):
    try:
        return unit_scale(_unit(library, key, "the library"))
    except (KitError, ValueError) as error:
        raise ReceiveDeckError(f"the library's {key}: {error}") from None


def receive_arc(cell, name):
    """The cell's pad to p2c arc, or None where characterisation left it out."""
    arcs = [timing for pin in cell.get_groups("pin") if text(pin.args[0]) == "p2c"
            for timing in pin.get_groups("timing")
            if "related_pin" in timing and text(timing["related_pin"]) == "pad"]
    if not arcs:
        return None
    if len(arcs) != 1:
        raise ReceiveDeckError(f"{name} has {len(arcs)} arcs from pad to p2c, not one")
    arc = arcs[0]
    for key, wanted in (("timing_type", "combinational"), ("timing_sense", "positive_unate")):
        given = text(arc[key]) if key in arc else None
        if given != wanted:
            raise ReceiveDeckError(f"{name} pad to p2c has {key} {given}, not {wanted}")
    if "when" in arc:
        raise ReceiveDeckError(f"{name} pad to p2c has a when condition {text(arc['when'])!r}, and the deck "
                               f"measures the arc without one")
    return arc


def receive_tables(library_text):
    """Tables of the pad to p2c arc of each InOut cell that has one, and the InOut cells without it.

    The tables are {cell: (index_1 in s, index_2 in F, {table: values in s})}.
    """
    try:
        library = parse_liberty(library_text)
    except LibertyParserError as error:
        raise ReceiveDeckError(f"the library does not parse: {error}") from None
    seconds = library_unit(library, "time_unit")
    farads = library_unit(library, "capacitive_load_unit")
    cells = {}
    for cell in library.get_groups("cell"):
        cells.setdefault(text(cell.args[0]), []).append(cell)

    found, missing = {}, []
    for name in CELLS:
        if len(cells.get(name, [])) > 1:
            raise ReceiveDeckError(f"the library has {len(cells[name])} cells {name}, not one")
        arc = receive_arc(cells[name][0], name) if name in cells else None
        if arc is None:
            missing.append(name)
            continue
        place = f"{name}/pad/p2c"
        grid, values = None, {}
        for key in TABLES:
            index_1, index_2, array = table(arc, key, place)
            if grid is None:
                grid = (index_1, index_2)
            elif (index_1, index_2) != grid:
                raise ReceiveDeckError(f"{place} {key} has other indices than {TABLES[0]}")
            values[key] = array * seconds
        found[name] = (np.array(grid[0]) * seconds, np.array(grid[1]) * farads, values)
    if not found:
        raise ReceiveDeckError(f"neither {' nor '.join(CELLS)} has an arc from pad to p2c in the library")
    return found, missing


def grid_points(found):
    """Every point of the receive tables whose two delays clear the floor, cell by cell, row by row."""
    points = []
    for cell, (index_1, index_2, values) in found.items():
        for i, transition in enumerate(index_1):
            for j, load in enumerate(index_2):
                point = Point(cell, i, j, float(transition), float(load),
                              {key: float(values[key][i, j]) for key in TABLES})
                if min(abs(point.values["cell_rise"]), abs(point.values["cell_fall"])) >= DELAY_FLOOR:
                    points.append(point)
    return points


def widest(points):
    """The point of greatest spread, the first of equal ones."""
    if not points:
        raise ReceiveDeckError(f"no receive point has both delays at least {DELAY_FLOOR * 1e12:g} ps from zero")
    return points[int(np.argmax([point.spread for point in points]))]


def widest_of_each_cell(found, points):
    """The widest point of each cell's own table, in the order of the tables."""
    chosen = []
    for cell in found:
        own = [point for point in points if point.cell == cell]
        if not own:
            raise ReceiveDeckError(f"no receive point of {cell} has both delays at least "
                                   f"{DELAY_FLOOR * 1e12:g} ps from zero")
        chosen.append(widest(own))
    return chosen


# deck

def header_supplies(header, corner):
    """vdd and vddio of the sign-off's header, which must be those of the corner."""
    try:
        numbers = corner_header(header, corner)
    except HeaderError as error:
        raise ReceiveDeckError(str(error)) from None
    return numbers["vdd"], numbers["vddio"]


def cell_ports(netlist, cell):
    """Port order of the cell's .subckt line in the files that the sign-off's netlist includes."""
    netlist = Path(netlist)
    for name in INCLUDE.findall(netlist.read_text()):
        included = Path(name) if Path(name).is_absolute() else netlist.parent / name
        for subckt, rest in SUBCKT.findall(included.read_text()):
            if subckt != cell:
                continue
            ports = tuple(word for word in rest.replace("\n+", " ").split() if "=" not in word)
            if set(ports) != PORTS or len(ports) != len(PORTS):
                raise ReceiveDeckError(f"{cell} has ports {' '.join(ports)}, not {' '.join(sorted(PORTS))}")
            return ports
    raise ReceiveDeckError(f"no file that {netlist} includes has a .subckt {cell}")


@dataclass(frozen=True)
class Timing:
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    stop: float
    max_step: float


def point_step(point, option_set):
    """The set's maximum step at the point's pad transition and the library's faster p2c transition."""
    return option_set.max_step(point.transition,
                               min(point.values["rise_transition"], point.values["fall_transition"]))


def edge_timing(transition, max_step, settle):
    ramp = transition / 0.8
    rise_end = EDGE_START + ramp
    fall_start = rise_end + settle
    fall_end = fall_start + ramp
    stop = stop_time(fall_end, settle, max_step)
    return Timing(EDGE_START, rise_end, fall_start, fall_end, stop, max_step)


def receive_deck(point, ports, vdd, iovdd, header, netlist, timing, option_set):
    max_step = timing.max_step
    levels = {"vss": 0.0, "vdd": vdd, "iovss": 0.0, "iovdd": iovdd, "c2p": 0.0, "c2p_en": 0.0}
    corners = [(0.0, 0.0), (timing.rise_start, 0.0), (timing.rise_end, iovdd), (timing.fall_start, iovdd),
               (timing.fall_end, 0.0)]
    lines = [
        f"* {point.cell} pad to p2c, second deck at {point.transition * 1e9:.4g} ns and {point.load * 1e12:.4g} pF",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        option_set.option_line,
        "",
        f"x1 {' '.join(ports)} {point.cell}",
        *(f"v_{pin} {pin} 0 dc {level:.9g}" for pin, level in levels.items()),
        f"v_pad pad 0 pwl({' '.join(f'{time:.12g} {volts:.9g}' for time, volts in corners)})",
        f"c_p2c p2c 0 {point.load:.9g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(pad) v(p2c)",
        f"tran {max_step:.6g} {timing.stop:.12g} 0 {max_step:.6g}",
        "let samples = length(time)",
        "print samples",
        f"wrdata {WAVEFORM} v(pad) v(p2c)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measurement

def crossing(time, values, level, rising, start, stop):
    """First crossing of level in the given direction between start and stop, linearly interpolated."""
    above = values > level
    through = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    found = np.nonzero(through & (time[1:] > start) & (time[:-1] < stop))[0]
    if not found.size:
        return None
    k = found[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def measure(time, pad, p2c, timing, vdd, iovdd):
    """{edge name: (delay, transition)} in seconds; a delay is negative where p2c leads the pad."""
    time, pad, p2c = (np.asarray(column, dtype=float) for column in (time, pad, p2c))
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ReceiveDeckError("the waveform has no increasing time axis")
    if time[0] > timing.rise_start or time[-1] < timing.fall_end:
        raise ReceiveDeckError("the waveform does not span both pad ramps")

    windows = {"rise": (time[0], timing.fall_start), "fall": (timing.fall_start, time[-1])}
    found = {}
    for edge in EDGES:
        start, stop = windows[edge.name]
        instants = {}
        for label, values, level in (("pad 50 %", pad, 0.5 * iovdd), ("p2c 50 %", p2c, 0.5 * vdd),
                                     ("p2c 10 %", p2c, 0.1 * vdd), ("p2c 90 %", p2c, 0.9 * vdd)):
            instants[label] = crossing(time, values, level, edge.rising, start, stop)
            if instants[label] is None:
                raise ReceiveDeckError(f"the {edge.name} edge has no {label} crossing")
        delay = instants["p2c 50 %"] - instants["pad 50 %"]
        transition = instants["p2c 90 %"] - instants["p2c 10 %"]
        found[edge.name] = (delay, transition if edge.rising else -transition)

    # p2c low before the rising ramp, high before the falling one and low again at the end
    for instant, rail, label in ((timing.rise_start, 0.0, "before the rising ramp"),
                                 (timing.fall_start, vdd, "before the falling ramp"),
                                 (time[-1], 0.0, "at the end")):
        level = float(np.interp(instant, time, p2c))
        if abs(level - rail) > SETTLED * vdd:
            raise ReceiveDeckError(f"p2c is at {level:.4g} V {label}, not within {100 * SETTLED:g} % of vdd of "
                                   f"{rail:g} V")
    return found


def read_waveform(path, samples):
    if not path.is_file():
        raise ReceiveDeckError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ReceiveDeckError(f"{path} does not read as numbers: {error}") from None
    if data.shape != (samples, 3):
        raise ReceiveDeckError(f"{path} holds {data.shape[0]} rows of {data.shape[1]}, not {samples} rows of 3")
    if not np.all(np.isfinite(data)):
        raise ReceiveDeckError(f"{path} holds a value that is not finite")
    return data.T


def simulate(point, ports, vdd, iovdd, header, netlist, folder, option_set=None, settle=SETTLE):
    folder = Path(folder)
    option_set = option_set or options.chosen(FAMILY)
    timing = edge_timing(point.transition, point_step(point, option_set), settle)
    deck = receive_deck(point, ports, vdd, iovdd, header, netlist, timing, option_set)
    (folder / WAVEFORM).unlink(missing_ok=True)
    result = run_deck(deck, folder, EXPECTED_CPU_S)
    if not result.ok:
        raise ReceiveDeckError(f"the run in {folder} failed: {result.failure}")
    samples = result.values.get("samples")
    if samples is None or samples != int(samples) or samples < 2:
        raise ReceiveDeckError(f"the run in {folder} printed {samples} samples")
    time, pad, p2c = read_waveform(folder / WAVEFORM, int(samples))
    return measure(time, pad, p2c, timing, vdd, iovdd)


# comparison

def errors(point, simulated):
    """Error of each library value in percent of the deck's, and the worst of them."""
    figures = {}
    for edge in EDGES:
        delay, transition = simulated[edge.name]
        if delay == 0:
            raise ReceiveDeckError(f"the {edge.name} delay simulated as exactly zero")
        if transition <= 0:
            raise ReceiveDeckError(f"the {edge.name} transition simulated as {transition:.4g} s")
        for quantity, table_name, value in (("delay", edge.delay_table, delay),
                                            ("transition", edge.transition_table, transition)):
            figures[f"{edge.name}_{quantity}_pct"] = 100 * abs(point.values[table_name] - value) / abs(value)
    figures["worst_pct"] = max(figures.values())
    return figures


def check(library_text, corner, netlist, header, folder, option_set=None, settle=SETTLE):
    """(point, simulated, figures) of each InOut cell that has the arc, and the cells without it."""
    found, missing = receive_tables(library_text)
    points = widest_of_each_cell(found, grid_points(found))
    vdd, iovdd = header_supplies(header, corner)
    compared = []
    for point in points:
        ports = cell_ports(netlist, point.cell)
        simulated = simulate(point, ports, vdd, iovdd, header, netlist, Path(folder) / point.cell, option_set,
                             settle)
        compared.append((point, simulated, errors(point, simulated)))
    return compared, missing


def report(compared, missing):
    lines = []
    for point, simulated, figures in compared:
        lines += [
            f"cell {point.cell}, point index_1[{point.row}] {point.transition * 1e9:.4g} ns pad transition, "
            f"index_2[{point.column}] {point.load * 1e12:.4g} pF on p2c",
            f"chosen as the point of the cell where exchanging either the delays or the transitions moves the "
            f"larger value of the pair by at least {100 * point.spread:.1f} %, the most of any of its points",
        ]
        for edge in EDGES:
            delay, transition = simulated[edge.name]
            lines.append(f"{point.cell} {edge.name} delay: library {point.values[edge.delay_table] * 1e12:.1f} ps, "
                         f"deck {delay * 1e12:.1f} ps")
            lines.append(f"{point.cell} {edge.name} transition: library "
                         f"{point.values[edge.transition_table] * 1e12:.1f} ps, deck {transition * 1e12:.1f} ps")
        lines += [f"{point.cell}_{name} = {value:.3f}" for name, value in figures.items()]
    lines += [f"not compared: {cell} has no receive arc in the library" for cell in missing]
    lines.append(f"worst_pct = {max(figures['worst_pct'] for _, _, figures in compared):.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-receive-deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="the sign-off's corner header ($SIGNOFF_HEADER)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/checks/receive_deck"))
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    try:
        if not arguments.header:
            raise ReceiveDeckError("no header: give --header or set SIGNOFF_HEADER")
        library_text = Path(arguments.lib).read_text()
        same_circuit(library_text, Path(arguments.netlist).read_text())
        cells = merged_cells_file(arguments.netlist, arguments.out)
        compared, missing = check(library_text, corner, cells, arguments.header, arguments.out)
    except (OSError, ReceiveDeckError, KitCompareError, MergeError) as error:
        print(f"receive deck check failed: {error}", file=sys.stderr)
        return 1
    for line in report(compared, missing):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
