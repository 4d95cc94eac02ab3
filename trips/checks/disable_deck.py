import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from trips import options
from trips.cells import subckt_ports
from trips.checks.header import HeaderError, corner_header
from trips.checks.kit_tables import INCLUDE, KitCompareError, same_circuit, table, text
from trips.corners import get_corner
from trips.decks import model_lines, stop_time
from trips.netlist import MergeError, merged_cells_file
from trips.ngspice import run_deck, run_pool
from trips.units import unit_scale

# third c2p_en transition and least load; the termination pins the pad, so the load does not matter
POINT = (2, 0)
EDGE_START = 1e-9
SETTLE = 10e-9
FAMILY = "disable"
EXPECTED_CPU_S = 6.0

UPPER_LEVEL = 0.9
LOWER_LEVEL = 0.1
END_LEVEL = 0.01
PORTS = {"vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DisableDeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    name: str
    label: str
    c2p_high: bool
    # sign of the current from the pad into the termination while the pad is driven
    sign: int
    delay_table: str
    transition_table: str


EDGES = (
    Edge("zero_z", "0Z", False, -1, "cell_rise", "rise_transition"),
    Edge("one_z", "1Z", True, 1, "cell_fall", "fall_transition"),
)


@dataclass(frozen=True)
class Point:
    cell: str
    transition: float
    load: float
    values: dict

    @property
    def spread(self):
        rise, fall = self.values["cell_rise"], self.values["cell_fall"]
        return abs(rise - fall) / ((rise + fall) / 2)


# library

def unit(library, key):
    values = library.get_attributes(key)
    if len(values) != 1:
        raise DisableDeckError(f"the library has {len(values)} {key} attributes, not one")
    value = values[0]
    if isinstance(value, list):
        if len(value) != 2:
            raise DisableDeckError(f"the library's {key} is not a (scale, unit) pair")
        value = f"{value[0]}{text(value[1])}"
    try:
        return unit_scale(text(value))
    except ValueError as error:
        raise DisableDeckError(f"the library's {key}: {error}") from None


def disable_tables(library_text):
    """{cell: {table name: (index_1, index_2, values in seconds)}} of every disable arc to pad."""
    library = parse_liberty(library_text)
    seconds = unit(library, "time_unit")
    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        for pin in cell.get_groups("pin"):
            if text(pin.args[0]) != "pad":
                continue
            for timing in pin.get_groups("timing"):
                if "timing_type" not in timing or text(timing["timing_type"]) != "three_state_disable":
                    continue
                related = text(timing["related_pin"]) if "related_pin" in timing else None
                if related != "c2p_en":
                    raise DisableDeckError(f"{name} has a disable arc to pad from {related}, not from c2p_en")
                if name in found:
                    raise DisableDeckError(f"{name} has two disable arcs to pad")
                place = f"{name}/c2p_en/pad"
                found[name] = {}
                for key in TABLES:
                    index_1, index_2, values = table(timing, key, place)
                    found[name][key] = (index_1, index_2, values * seconds)
    if not found:
        raise DisableDeckError("the library has no three_state_disable arc on a pad pin")
    return found, seconds, unit(library, "capacitive_load_unit")


def grid_point(cell, tables, seconds, farads):
    index_1, index_2, _ = tables["cell_rise"]
    for key, (other_1, other_2, _) in tables.items():
        if other_1 != index_1 or other_2 != index_2:
            raise DisableDeckError(f"{cell} {key} has other indices than cell_rise")
    i, j = POINT
    if len(index_1) <= i or len(index_2) <= j:
        raise DisableDeckError(f"{cell} has {len(index_1)} by {len(index_2)} disable tables, too few for "
                               f"point ({i}, {j})")
    values = {key: float(found[i, j]) for key, (_, _, found) in tables.items()}
    for key, value in values.items():
        if value <= 0:
            raise DisableDeckError(f"{cell} {key} is {value} at point ({i}, {j})")
    return Point(cell, index_1[i] * seconds, index_2[j] * farads, values)


def widest(points):
    """The point whose two disable delays differ most, relative to their mean."""
    if not points:
        raise DisableDeckError("no disable arc to choose from")
    spreads = [point.spread for point in points]
    return points[int(np.argmax(spreads))]


# deck

def header_lines(header, corner):
    if header is None:
        return [*model_lines(corner), f".temp {corner.temperature:g}"]
    try:
        corner_header(header, corner)
    except HeaderError as error:
        raise DisableDeckError(str(error)) from None
    return [f'.include "{Path(header).resolve()}"']


def included_ports(netlist, cell):
    path = Path(netlist).resolve()
    for name in INCLUDE.findall(path.read_text()):
        included = Path(name) if Path(name).is_absolute() else path.parent / name
        try:
            ports = subckt_ports(included, cell)
        except KeyError:
            continue
        if set(ports) != PORTS or len(ports) != len(PORTS):
            raise DisableDeckError(f"{cell} has ports {' '.join(ports)}, not {' '.join(sorted(PORTS))}")
        return ports
    raise DisableDeckError(f"no file that {path} includes has a .subckt {cell}")


def ramp_length(transition):
    """The whole straight ramp whose 10 % to 90 % time is transition."""
    return transition / 0.8


def point_step(point, option_set):
    """The set's maximum step at the point's c2p_en transition and the library's faster pad transition."""
    return option_set.max_step(point.transition,
                               min(point.values["rise_transition"], point.values["fall_transition"]))


def disable_deck(point, ports, edge, corner, header, netlist, option_set=None, settle=SETTLE):
    option_set = option_set or options.chosen(FAMILY)
    max_step = point_step(point, option_set)
    ramp_end = EDGE_START + ramp_length(point.transition)
    stop = stop_time(ramp_end, settle, max_step)
    lines = [
        f"* {point.cell} three_state_disable {edge.label} at {corner.name}",
        *header,
        f'.include "{Path(netlist).resolve()}"',
        option_set.option_line,
        "",
        f"xdut {' '.join(ports)} {point.cell}",
        "vvss vss 0 0",
        f"vvdd vdd 0 {corner.vdd:g}",
        "viovss iovss 0 0",
        f"viovdd iovdd 0 {corner.iovdd:g}",
        f"vc2p c2p 0 {corner.vdd if edge.c2p_high else 0:g}",
        f"ven c2p_en 0 pwl(0 {corner.vdd:g} {EDGE_START:.6e} {corner.vdd:g} {ramp_end:.6e} 0)",
        "",
        "* pad termination at half the pad supply, with a 0 V ammeter in series",
        f"cload pad 0 {point.load:.6e}",
        "vammeter pad term 0",
        f"vterm term 0 {corner.iovdd / 2:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(c2p_en) i(vammeter)",
        f"tran {max_step:.6e} {stop:.9e} 0 {max_step:.6e}",
        f'echo "trips point {edge.name}"',
        "let samples = length(time)",
        "print samples",
        f"wrdata {edge.name}.txt v(c2p_en) i(vammeter)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measurement

def falling_crossing(time, values, level, after):
    """First instant after `after` at which values fall through level, linearly interpolated."""
    above = values > level
    steps = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > after))[0]
    if not steps.size:
        return None
    k = steps[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def measure(time, enable, current, edge, vdd):
    """Delay and transition of one disable edge, in seconds."""
    time, enable, current = (np.asarray(column, dtype=float) for column in (time, enable, current))
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise DisableDeckError(f"{edge.label}: the waveform has no increasing time axis")
    before = time <= EDGE_START
    if not before.any() or time[-1] <= EDGE_START:
        raise DisableDeckError(f"{edge.label}: the run does not span the edge")
    start = current[before][-1]
    if edge.sign * start <= 0:
        raise DisableDeckError(f"{edge.label}: the pad current before the edge is {start:.4g} A, "
                               f"of the wrong sign or zero")
    relative = current / start
    if abs(relative[-1]) >= END_LEVEL:
        raise DisableDeckError(f"{edge.label}: the pad current ends at {100 * relative[-1]:.3g} % of its "
                               f"value before the edge, not below {100 * END_LEVEL:g} %")

    half = falling_crossing(time, enable, vdd / 2, 0.0)
    upper = falling_crossing(time, relative, UPPER_LEVEL, EDGE_START)
    lower = falling_crossing(time, relative, LOWER_LEVEL, EDGE_START)
    for name, instant in (("c2p_en 50 %", half), ("current 90 %", upper), ("current 10 %", lower)):
        if instant is None:
            raise DisableDeckError(f"{edge.label}: the {name} crossing is missing")
    return lower - half, lower - upper


def read_waveform(path, samples):
    if not path.is_file():
        raise DisableDeckError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DisableDeckError(f"{path} does not read as numbers: {error}") from None
    if data.shape != (samples, 3):
        raise DisableDeckError(f"{path} holds {data.shape[0]} rows of {data.shape[1]}, "
                               f"not {samples} rows of 3")
    return data.T


def simulate(point, ports, edge, corner, header, netlist, folder, option_set=None, settle=SETTLE):
    deck = disable_deck(point, ports, edge, corner, header, netlist, option_set, settle)
    result = run_deck(deck, folder, EXPECTED_CPU_S, {edge.name: ["samples"]})
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{name}: {message}" for name, message in result.point_failures.items()]
        raise DisableDeckError(f"{edge.label} run in {folder} failed: {'; '.join(problems)}")
    samples = result.values[edge.name]["samples"]
    if samples != int(samples):
        raise DisableDeckError(f"{edge.label} run in {folder} gave {samples} samples")
    time, enable, current = read_waveform(Path(folder) / f"{edge.name}.txt", int(samples))
    return measure(time, enable, current, edge, corner.vdd)


def simulate_edges(point, ports, corner, header, netlist, folder, option_set=None, settle=SETTLE):
    """{edge name: (delay, transition)} of both disable edges, run side by side."""
    jobs = [(simulate, (point, ports, edge, corner, header, netlist, Path(folder) / edge.name, option_set, settle))
            for edge in EDGES]
    return dict(zip((edge.name for edge in EDGES), run_pool(jobs)))


# comparison

def errors(point, simulated):
    """Error of each library value in percent of the simulated one, and the worst of them."""
    figures = {}
    for edge in EDGES:
        delay, transition = simulated[edge.name]
        for quantity, table_name, value in (("delay", edge.delay_table, delay),
                                            ("transition", edge.transition_table, transition)):
            if value <= 0:
                raise DisableDeckError(f"{edge.label} {quantity} simulated as {value:.4g} s")
            figures[f"{edge.name}_{quantity}_pct"] = 100 * abs(point.values[table_name] - value) / value
    figures["worst_pct"] = max(figures.values())
    return figures


def check(library_text, corner, netlist, header, folder, option_set=None, settle=SETTLE):
    tables, seconds, farads = disable_tables(library_text)
    points = [grid_point(cell, found, seconds, farads) for cell, found in tables.items()]
    point = widest(points)
    ports = included_ports(netlist, point.cell)
    simulated = simulate_edges(point, ports, corner, header_lines(header, corner), netlist, folder,
                               option_set, settle)
    return point, simulated, errors(point, simulated)


def report(point, simulated, figures):
    i, j = POINT
    lines = [
        f"cell {point.cell}, disable edges differ by {100 * point.spread:.1f} % in the library",
        f"point index_1[{i}] {1e12 * point.transition:.4g} ps c2p_en transition, "
        f"index_2[{j}] {1e12 * point.load:.4g} pF load",
    ]
    for edge in EDGES:
        delay, transition = simulated[edge.name]
        lines.append(f"{edge.label} delay: library {1e12 * point.values[edge.delay_table]:.1f} ps, "
                     f"deck {1e12 * delay:.1f} ps")
        lines.append(f"{edge.label} transition: library {1e12 * point.values[edge.transition_table]:.1f} ps, "
                     f"deck {1e12 * transition:.1f} ps")
    lines += [f"{name} = {value:.3f}" for name, value in figures.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-disable-deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="the sign-off's corner header ($SIGNOFF_HEADER); without it the corner's "
                             "model lines and temperature are used")
    parser.add_argument("--out", default="build/checks/disable_deck",
                        help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out)
    library_text = Path(arguments.lib).read_text()
    try:
        same_circuit(library_text, Path(arguments.netlist).read_text())
        cells = merged_cells_file(arguments.netlist, folder)
        point, simulated, figures = check(library_text, corner, cells, arguments.header, folder)
    except (DisableDeckError, KitCompareError, MergeError, OSError) as error:
        print(f"disable deck check failed: {error}", file=sys.stderr)
        return 1
    for line in report(point, simulated, figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
