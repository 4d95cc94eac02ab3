import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from trips.cells import CELL_FAMILIES
from trips.checks.kit_tables import KitCompareError, same_circuit, text
from trips.checks.offgrid import (Error, OffGridError, direct_runs, near_node_points, simulated_netlist,
                                  timing_tables, worst, written_pads)
from trips.checks.timed_path import NUMBER, marked_reports, run_script
from trips.corners import get_corner
from trips.kit import KitError, _unit
from trips.netlist import MERGED_NAME, MergeError, build_merged_netlist
from trips.ngspice import available_cores, run_pool, set_slots
from trips.units import unit_scale

SEED = 20261221
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "net_load.tcl"
DESIGN = "net_load"
# OpenSTA prints the slew it took to six digits of a nanosecond
SLEW_DIGIT = 1e-15

FAMILIES = {"drive": "combinational", "enable": "three_state_enable"}
RELATED_PINS = {"drive": "c2p", "enable": "c2p_en"}
# the other core input as the decks hold it; the enable deck sets c2p to both levels itself
TIES = {"drive": ("c2p_en", 1), "enable": ("c2p", None)}
# OpenSTA's edge at pad for each table edge
EDGES = {"drive": {"^": "rise", "v": "fall"}, "enable": {"Z1": "rise", "Z0": "fall"}}
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CELLS = tuple(cell for cell, families in CELL_FAMILIES.items() if set(FAMILIES) <= set(families))


class NetLoadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    """One point of one arc: the slew at the related pin and the capacitor outside the cell."""
    name: str
    cell: str
    family: str
    slew: float
    load: float
    origin: str


# library

def library_tables(library_text):
    """(family, tables) of every drive and enable arc of the cells that have both, in seconds and farads,
    and the cells that the library leaves out or holds without one of the two arcs."""
    try:
        library = parse_liberty(library_text)
        time_scale = unit_scale(_unit(library, "time_unit", "the library"))
        load_scale = unit_scale(_unit(library, "capacitive_load_unit", "the library"))
    except (LibertyParserError, KitError, ValueError) as error:
        raise NetLoadError(f"the library does not read: {error}") from None
    found, missing = [], []
    cells = {text(cell.args[0]): cell for cell in library.get_groups("cell")}
    for name in CELLS:
        if name not in cells:
            missing.append((name, "is not in the library"))
            continue
        for family, timing_type in FAMILIES.items():
            timings = [(pin, timing) for pin in cells[name].get_groups("pin") if text(pin.args[0]) == "pad"
                       for timing in pin.get_groups("timing")
                       if text(timing["timing_type"]) == timing_type
                       and text(timing["related_pin"]) == RELATED_PINS[family]]
            if not timings:
                missing.append((name, f"has no {timing_type} arc from {RELATED_PINS[family]} to pad"))
                continue
            if len(timings) > 1:
                raise NetLoadError(f"{name} has {len(timings)} {timing_type} arcs to pad")
            pin, timing = timings[0]
            found.append((family, arc_tables(name, family, pin, timing, time_scale, load_scale)))
    if not found:
        raise NetLoadError(f"the library has no drive or enable arc of {', '.join(CELLS)}")
    return found, missing


def arc_tables(cell, family, pin, timing, time_scale, load_scale):
    three_state = None if pin["three_state"] is None else text(pin["three_state"])
    try:
        return timing_tables(cell, pin, timing, FAMILIES[family], three_state, time_scale, load_scale)
    except (KitCompareError, OffGridError) as error:
        raise NetLoadError(str(error)) from None


# points

def net_points(index_1, index_2, generator):
    """(slew, net capacitance, origin): one point near every grid node, so that each node weighs at least
    0.36 somewhere, the nodes of the first index_2 line in the first load interval."""
    return [(slew, net, "near node") for slew, net in near_node_points(index_1, index_2, generator)]


def probes(tables, pads):
    """The points of every arc, each with the capacitor outside the cell that puts the net at the point's
    index_2 when the pad's written capacitance is added."""
    found = []
    for family, arc in tables:
        generator = np.random.default_rng(SEED)
        pad = pads.get(arc.cell)
        if pad is None:
            raise NetLoadError(f"{arc.cell} has no pad capacitance in the library")
        for slew, net, origin in net_points(arc.index_1, arc.index_2, generator):
            if not net > pad.capacitance:
                raise NetLoadError(f"{arc.cell}: a net of {net * 1e12:.4g} pF leaves no load outside the pad's "
                                   f"{pad.capacitance * 1e12:.4g} pF")
            found.append(Probe(f"{family[0]}{len(found)}", arc.cell, family, slew, net - pad.capacitance, origin))
    return found


# opensta

def verilog(points):
    ports, lines = [], []
    for point in points:
        tie, _ = TIES[point.family]
        connections = {RELATED_PINS[point.family]: f"{point.name}_in", tie: f"{point.name}_tie",
                       "pad": f"{point.name}_pad"}
        if "receive" in CELL_FAMILIES[point.cell]:
            connections["p2c"] = f"{point.name}_p2c"
            ports.append(("output", f"{point.name}_p2c"))
        ports += [("input", f"{point.name}_in"), ("input", f"{point.name}_tie"), ("output", f"{point.name}_pad")]
        pins = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {point.cell} {point.name} ({pins});")
    names = ", ".join(name for _, name in ports)
    declarations = [f"  {direction} {name};" for direction, name in ports]
    return "\n".join([f"module {DESIGN} ({names});", *declarations, *lines, "endmodule", ""])


def sta_preamble(library, points):
    rows = " ".join(f"{point.name} {RELATED_PINS[point.family]} {point.slew * 1e9:.9g} {point.load * 1e12:.9g}"
                    for point in points)
    ties = " ".join(f"{point.name}_tie {TIES[point.family][1]}" for point in points
                    if TIES[point.family][1] is not None)
    return "\n".join([
        f"set library {{{Path(library).resolve()}}}",
        "set verilog net_load.v",
        f"set design {DESIGN}",
        f"set points {{{rows}}}",
        f"set ties {{{ties}}}",
        f"if {{[catch {{source {{{SCRIPT}}}}} error]}} {{",
        '  puts "Error: $error"',
        "  exit 1",
        "}",
        "",
    ])


def run_sta(library, points, folder):
    for path in (library, SCRIPT):
        if not Path(path).is_file():
            raise NetLoadError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "net_load.v").write_text(verilog(points))
    return run_script(sta_preamble(library, points), folder, NetLoadError)


ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) (\^|v|Z1|Z0|0Z|1Z)$")
VALUES = {
    "slew": re.compile(rf"^-+ input_net_transition = ({NUMBER})$"),
    "load": re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$"),
    "delay": re.compile(rf"^Delay = ({NUMBER})$"),
    "transition": re.compile(rf"^Slew = ({NUMBER})$"),
}
FIXED_LINES = (
    re.compile(r"^Library: \S+$"),
    re.compile(r"^Cell: \S+$"),
    re.compile(r"^Arc sense: \S+$"),
    re.compile(r"^Arc type: [\w ]+$"),
    re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    re.compile(rf"^\|(\s+{NUMBER})+$"),
    re.compile(r"^v\s+-+$"),
    re.compile(rf"^{NUMBER} \|(\s+{NUMBER})+$"),
    re.compile(rf"^Table value = {NUMBER}$"),
    re.compile(r"^PVT scale factor = 1(\.0*)?$"),
    re.compile(rf"^Driver waveform slew = {NUMBER}$"),
    re.compile(r"^\.+$"),
)


@dataclass(frozen=True)
class Lookup:
    """OpenSTA's delay and transition of one edge, in seconds, and the slew and load it took, in
    seconds and farads."""
    delay: float
    transition: float
    slew: float
    load: float


def read_arcs(lines, name):
    """{(related pin, its edge, pin, pin edge): {value: [numbers]}} of one report_dcalc."""
    arcs, current = {}, None
    for line in lines:
        if not line.strip():
            continue
        if match := ARC.match(line):
            current = match.groups()
            if current in arcs:
                raise NetLoadError(f"OpenSTA reports {' '.join(current)} twice for {name}")
            arcs[current] = {key: [] for key in VALUES}
            continue
        kind = next((key for key, pattern in VALUES.items() if pattern.match(line)), None)
        if kind is not None:
            if current is None:
                raise NetLoadError(f"OpenSTA gives {line.strip()!r} before any arc for {name}")
            arcs[current][kind].append(float(VALUES[kind].match(line).group(1)))
        elif not any(pattern.match(line) for pattern in FIXED_LINES):
            raise NetLoadError(f"cannot read the OpenSTA line {line!r} for {name}")
    return arcs


def edge_lookup(values, edge, name):
    counts = {key: len(found) for key, found in values.items()}
    if counts != {"slew": 2, "load": 2, "delay": 1, "transition": 1}:
        raise NetLoadError(f"OpenSTA reports {name} {edge} incompletely: {counts}")
    for key in ("slew", "load"):
        if values[key][0] != values[key][1]:
            raise NetLoadError(f"OpenSTA looks up the delay and transition of {name} {edge} at two {key}s")
    return Lookup(values["delay"][0] * 1e-9, values["transition"][0] * 1e-9, values["slew"][0] * 1e-9,
                  values["load"][0] * 1e-12)


def parse_report(text, points):
    """{(point name, edge): Lookup}; a warning, an error, a line out of place or a missing edge fails."""
    reports = marked_reports(text, DESIGN, NetLoadError)

    found = {}
    for point in points:
        if point.name not in reports:
            raise NetLoadError(f"OpenSTA reports nothing for {point.name}")
        arcs = read_arcs(reports[point.name], point.name)
        related = RELATED_PINS[point.family]
        for pad_edge, edge in EDGES[point.family].items():
            keys = [key for key in arcs if key[0] == related and key[2] == "pad" and key[3] == pad_edge
                    and (point.family == "enable" or key[1] == pad_edge)]
            if point.family == "enable":
                keys = [key for key in keys if key[1] == "^"]
            if len(keys) != 1:
                raise NetLoadError(f"OpenSTA reports {len(keys)} arcs from {related} to pad {pad_edge} "
                                   f"for {point.name} ({point.cell})")
            found[(point.name, edge)] = edge_lookup(arcs[keys[0]], edge, point.name)
    extra = sorted(set(reports) - {point.name for point in points})
    if extra:
        raise NetLoadError(f"OpenSTA reports points {', '.join(extra)} that were not asked for")
    return found


# comparison

@dataclass(frozen=True)
class Compared:
    error: Error
    net: float


def compare(point, lookups, direct):
    """Every table of the point as OpenSTA looks it up against the direct run at the external load."""
    found = []
    for edge, quantities in TABLES.items():
        lookup = lookups[(point.name, edge)]
        if abs(lookup.slew - point.slew) > SLEW_DIGIT:
            raise NetLoadError(f"{point.name}: OpenSTA took a slew of {lookup.slew} s, not {point.slew} s")
        for quantity, value in zip(quantities, (lookup.delay, lookup.transition)):
            error = Error(point.cell, quantity, (point.slew, point.load), value, float(direct[quantity]),
                          point.origin)
            found.append(Compared(error, lookup.load))
    return found


def run_direct(family, arc, points, corner, netlist, folder, cores, pad):
    coordinates = [(point.slew, point.load) for point in points]
    try:
        return direct_runs(arc, family, coordinates, corner, netlist, folder, cores, pad.capacitance, piloted=True)
    except OffGridError as error:
        raise NetLoadError(str(error)) from None


def check(library, corner, netlist, folder, cores):
    """Every comparison, and the cells left uncompared with the reason."""
    library_text = Path(library).read_text()
    tables, missing = library_tables(library_text)
    try:
        pads = written_pads(library_text)
    except OffGridError as error:
        raise NetLoadError(str(error)) from None
    points = probes(tables, pads)
    lookups = parse_report(run_sta(library, points, Path(folder) / "sta"), points)

    by_arc = [(family, arc, [point for point in points if point.cell == arc.cell and point.family == family])
              for family, arc in tables]
    runs = run_pool([(run_direct, (family, arc, chosen, corner, netlist, Path(folder) / "spice", cores,
                                   pads[arc.cell]))
                     for family, arc, chosen in by_arc], workers=len(by_arc))
    found = []
    for (_, _, chosen), measured in zip(by_arc, runs):
        for point, (_, direct) in zip(chosen, measured):
            found += compare(point, lookups, direct)
    return found, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-net-load")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/checks/net_load"))
    parser.add_argument("--cores", type=int, default=available_cores())
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    try:
        same_circuit(Path(arguments.lib).read_text(), Path(arguments.netlist).read_text())
        set_slots(arguments.cores)
        merged = build_merged_netlist(simulated_netlist(arguments.netlist),
                                      Path(arguments.out) / "netlist" / MERGED_NAME)
        found, missing = check(arguments.lib, corner, merged, arguments.out, arguments.cores)
        largest = worst([compared.error for compared in found])
    except (OSError, KitCompareError, OffGridError, NetLoadError, MergeError) as error:
        print(f"net load check failed: {error}", file=sys.stderr)
        return 1
    for compared in found:
        error = compared.error
        print(f"{error.cell} {error.quantity} at {error.point[0] * 1e9:.4g} ns, {error.point[1] * 1e12:.4g} pF "
              f"outside the cell, {compared.net * 1e12:.4g} pF in OpenSTA ({error.origin}): "
              f"OpenSTA {error.table * 1e12:.1f} ps, direct run {error.direct * 1e12:.1f} ps, "
              f"{error.seconds * 1e12:.2f} ps of {error.bound * 1e12:.2f} ps allowed")
    for cell, reason in missing:
        print(f"not compared: {cell} {reason}")
    print(f"worst: {largest.cell} {largest.quantity} at {largest.point[0] * 1e9:.4g} ns, "
          f"{largest.point[1] * 1e12:.4g} pF outside the cell")
    print(f"worst_ratio = {largest.ratio:.4f}")
    print(f"worst_ps = {largest.seconds * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
