import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from trips import options
from trips.characterise import SETTLE_LEVEL
from trips.checks.kit_tables import INCLUDE, KitCompareError, same_circuit
from trips.corners import get_corner
from trips.decks import PULL_GAP, PULL_RAMP, model_lines, pull_conductance, spice_number
from trips.kit import LIBRARY_FAMILIES, KitError, kit_root
from trips.netlist import MergeError, merged_cells_file
from trips.ngspice import run_deck

STA_FOLDER = Path(__file__).resolve().parents[2] / "sta"
VERILOG = STA_FOLDER / "timed_path.v"
SCRIPT = STA_FOLDER / "timed_path.tcl"
DECK = "timed_path.sp.j2"
DESIGN = "timed_path"
DEFAULT_OUT = Path("build/checks/timed_path")

# clock edge as a 10-90 % time, and the load of every pad port, between the library's grid points
CLOCK_TRANSITION = 0.1e-9
RAMP = CLOCK_TRANSITION / 0.8
LOAD = 5e-12
PERIOD = 20e-9
SETUP = 5e-9
# largest maximum step, which the tightest chosen set can only lower
STEP_LIMIT = 10e-12
FAMILIES = ("drive", "receive", "enable", "disable")
EXPECTED_CPU_S = 45.0
STA_SECONDS = 300

# share of the swing by which a pad may lie off its starting rail, on either side, as the clock
# edge starts, the same level as the start rule of the enable tables
START_LIMIT = SETTLE_LEVEL
SPEC_LIMIT_PCT = 10.0

SUPPLIES = ("vdd", "vss", "iovdd", "iovss")
TIES = {"1'b1": "vdd", "1'b0": "vss"}
EDGES = {"^": "rise", "v": "fall"}
POINT = "timed_path"
QUANTITIES = ("clock", "pad", "start", "end")


class TimedPathError(RuntimeError):
    pass


@dataclass(frozen=True)
class TimedPath:
    name: str
    flop: str
    driver: str
    pin: str
    port: str
    flop_edge: str
    edge: str
    clock_edge: int

    @property
    def start(self):
        return self.clock_edge * PERIOD

    @property
    def end(self):
        return self.start + 0.9 * PERIOD


PATHS = (
    TimedPath("data_rise", "data_flop", "data_driver", "c2p", "data_pad", "rise", "rise", 1),
    TimedPath("data_fall", "data_flop", "data_driver", "c2p", "data_pad", "fall", "fall", 2),
    TimedPath("enable_rise", "enable_flop", "high_driver", "c2p_en", "high_pad", "rise", "rise", 3),
    TimedPath("enable_fall", "enable_flop", "low_driver", "c2p_en", "low_pad", "rise", "fall", 3),
)
CLOCK_EDGES = 3
# the enable flop's output falls at this edge
DISABLE_EDGE = 2

# Each input holds its first level from time zero and ramps to the next at each listed time. The
# enable drivers first drive the opposite level and are disabled at the second edge. Their c2p
# then takes the level of the third edge while a pull holds each pad at the opposite rail.
INPUT_LEVELS = {
    "reset_n": [(0.0, 0), (SETUP, 1)],
    "data_d": [(0.0, 0), (PERIOD - SETUP, 1), (2 * PERIOD - SETUP, 0)],
    "enable_d": [(0.0, 0), (PERIOD - SETUP, 1), (2 * PERIOD - SETUP, 0), (3 * PERIOD - SETUP, 1)],
    "high_c2p": [(0.0, 0), (2.5 * PERIOD, 1)],
    "low_c2p": [(0.0, 1), (2.5 * PERIOD, 0)],
}
HELD = ("reset_n", "high_c2p", "low_c2p")


def clock_levels():
    levels = [(0.0, 0)]
    for edge in range(1, CLOCK_EDGES + 1):
        levels += [(edge * PERIOD, 1), ((edge + 0.5) * PERIOD, 0)]
    return levels


def option_set():
    """The chosen set of least reltol, the first of equal ones in the order of FAMILIES."""
    return min((options.chosen(family) for family in FAMILIES), key=lambda chosen: chosen.reltol)


def max_step():
    # every input ramps at the clock transition, the fastest slew of the path
    return min(STEP_LIMIT, option_set().max_step(CLOCK_TRANSITION))


def stop_time(step=None):
    # a stop that lies a whole number of steps and a half past the last input corner ends in
    # "timestep too small", so the stop is put a quarter step past
    step = step or max_step()
    last = max(time for levels in (clock_levels(), *INPUT_LEVELS.values()) for time, _ in levels) + RAMP
    steps = math.floor(((CLOCK_EDGES + 1) * PERIOD - last) / step)
    return last + (steps + 0.25) * step


def level_at(levels, time):
    found = levels[0][1]
    for start, level in levels:
        if start <= time:
            found = level
    return found


def held_levels():
    """Levels of the held inputs at the last clock edge, where the enable paths are timed."""
    return {port: level_at(INPUT_LEVELS[port], CLOCK_EDGES * PERIOD) for port in HELD}


def pwl_text(points):
    return " ".join(f"{spice_number(time)} {spice_number(value)}" for time, value in points)


def pwl(levels, swing):
    points = [(0.0, levels[0][1] * swing)]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + RAMP, level * swing)]
    return pwl_text(points)


@dataclass(frozen=True)
class Pull:
    port: str
    rail: str
    conductance: float
    on: float
    off: float

    @property
    def points(self):
        """Conductance in siemens against time, ramped on from `on` and off until `off`."""
        return [(0.0, 0.0), (self.on, 0.0), (self.on + PULL_RAMP, self.conductance),
                (self.off - PULL_RAMP, self.conductance), (self.off, 0.0)]


def pulls():
    """A pull on each enable pad to the rail it leaves at the third edge, from the disable on."""
    found = []
    for path in PATHS:
        if path.pin != "c2p_en":
            continue
        rail = "iovss" if path.edge == "rise" else "iovdd"
        # the gap is counted back from the start of the clock edge, the earliest c2p_en can rise
        release = path.start - PULL_GAP
        found.append(Pull(path.port, rail, pull_conductance(LOAD), DISABLE_EDGE * PERIOD, release))
    return found


# verilog

@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass(frozen=True)
class Design:
    name: str
    inputs: tuple
    outputs: tuple
    instances: tuple


IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^()]*)\)$")
DECLARATION = re.compile(rf"^(input|output|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}|1'b[01])?\s*\)$")


def names(text):
    return [name.strip() for name in text.split(",")]


def read_verilog(text):
    """A flat structural module with named connections; any other statement is refused."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    *statements, tail = text.split(";")
    if tail.strip() != "endmodule":
        raise TimedPathError("the Verilog does not end with endmodule after its last statement")
    statements = [" ".join(statement.split()) for statement in statements]
    header = MODULE.match(statements[0]) if statements else None
    if header is None:
        raise TimedPathError("the Verilog does not begin with a module header")
    ports = names(header.group(2))
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in statements[1:]:
        declaration = DECLARATION.match(statement)
        if declaration:
            declared[declaration.group(1)] += names(declaration.group(2))
            continue
        instance = INSTANCE.match(statement)
        if instance is None:
            raise TimedPathError(f"cannot read the Verilog statement {statement!r}")
        pins = {}
        for part in names(instance.group(3)):
            connection = CONNECTION.match(part)
            if connection is None:
                raise TimedPathError(f"cannot read the connection {part!r} of {instance.group(2)}")
            if connection.group(1) in pins:
                raise TimedPathError(f"{instance.group(2)} connects {connection.group(1)} twice")
            pins[connection.group(1)] = connection.group(2)
        instances.append(Instance(instance.group(1), instance.group(2), pins))

    if sorted(declared["input"] + declared["output"]) != sorted(ports):
        raise TimedPathError("the module's port list and its input and output declarations differ")
    nets = set(ports) | set(declared["wire"])
    for instance in instances:
        for pin, net in instance.pins.items():
            if net is not None and net not in TIES and net not in nets:
                raise TimedPathError(f"{instance.name}/{pin} is on {net}, which is never declared")
    clashes = sorted(net for net in nets if net.lower() in SUPPLIES)
    if clashes:
        raise TimedPathError(f"the nets {', '.join(clashes)} take the names of supplies")
    return Design(header.group(1), tuple(declared["input"]), tuple(declared["output"]), tuple(instances))


# spice netlist

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+(?=\s|$))*)", re.IGNORECASE)


def subckt_ports(paths):
    """Port order of every subcircuit in the files."""
    ports = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
        for line in text.splitlines():
            match = SUBCKT.match(line)
            if match:
                ports[match.group(1)] = match.group(2).split()
    return ports


def netlist_files(netlist):
    """The sign-off's cells file and the files it includes."""
    netlist = Path(netlist)
    included = [Path(name) for name in INCLUDE.findall(netlist.read_text())]
    missing = [str(path) for path in included if not path.is_file()]
    if missing:
        raise TimedPathError(f"{netlist} includes {', '.join(missing)}, which is missing")
    return [netlist, *included]


def spice_instances(design, ports_by_cell):
    lines = []
    for instance in design.instances:
        ports = ports_by_cell.get(instance.cell)
        if ports is None:
            raise TimedPathError(f"no SPICE subcircuit for {instance.cell} ({instance.name})")
        signals = [port for port in ports if port.lower() not in SUPPLIES]
        unknown = sorted(set(instance.pins) - set(signals))
        missing = sorted(set(signals) - set(instance.pins))
        if unknown or missing:
            raise TimedPathError(f"{instance.name} does not match the pins of {instance.cell} "
                                 f"(unknown {', '.join(unknown) or 'none'}, missing {', '.join(missing) or 'none'})")
        nodes = []
        for port in ports:
            if port.lower() in SUPPLIES:
                nodes.append(port.lower())
                continue
            net = instance.pins[port]
            nodes.append(f"{instance.name}_{port}_open" if net is None else TIES.get(net, net))
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    return lines


def header_lines(corner, header):
    if header is None:
        return [*model_lines(corner), f".temp {corner.temperature}"]
    text = Path(header).read_text()
    temperatures = re.findall(r"^\s*\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if len(temperatures) != 1:
        raise TimedPathError(f"{header} sets .temp {len(temperatures)} times, not once")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise TimedPathError(f"{header} sets .temp to {temperatures[0]!r}") from None
    if temperature != corner.temperature:
        raise TimedPathError(f"{header} is at {temperature} C, corner {corner.name} at {corner.temperature} C")
    return [f".include {Path(header).resolve()}"]


def input_sources(design, corner):
    levels = {"clk": clock_levels(), **INPUT_LEVELS}
    unknown = sorted(set(design.inputs) - set(levels))
    if unknown:
        raise TimedPathError(f"no waveform for the inputs {', '.join(unknown)}")
    unused = sorted(set(levels) - set(design.inputs))
    if unused:
        raise TimedPathError(f"the design has no inputs {', '.join(unused)}")
    return {port: pwl(levels[port], corner.vdd) for port in design.inputs}


def spice_deck(design, corner, netlist, header=None):
    cell_spice = stdcell_file(corner, "spice")
    ports_by_cell = subckt_ports([cell_spice, *netlist_files(netlist)])
    missing = sorted({path.port for path in PATHS} - set(design.outputs))
    if missing:
        raise TimedPathError(f"the design has no outputs {', '.join(missing)}")
    environment = Environment(loader=FileSystemLoader(STA_FOLDER), undefined=StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["spice"] = spice_number
    step = max_step()
    return environment.get_template(DECK).render(
        corner=corner, header=header_lines(corner, header), cell_spice=cell_spice,
        netlist=Path(netlist).resolve(), instances=spice_instances(design, ports_by_cell),
        sources=input_sources(design, corner), outputs=design.outputs, load=LOAD, point=POINT,
        pulls=[(pull, pwl_text(pull.points)) for pull in pulls()],
        option_line=option_set().option_line, max_step=step, stop=stop_time(step), paths=PATHS)


def spice_quantities():
    return [f"{path.name}_{quantity}" for path in PATHS for quantity in QUANTITIES]


def run_spice(deck, folder):
    result = run_deck(deck, folder, EXPECTED_CPU_S, {POINT: spice_quantities()})
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in result.point_failures.items()]
        raise TimedPathError(f"ngspice run in {folder} failed: {'; '.join(problems)}")
    return result.values[POINT]


def spice_delay(path, values, swing):
    """Delay of one path in ngspice, once its pad has made the edge STA times, from the opposite rail."""
    start, end = values[f"{path.name}_start"], values[f"{path.name}_end"]
    if end - start > swing / 2:
        edge = "rise"
    elif start - end > swing / 2:
        edge = "fall"
    else:
        raise TimedPathError(f"{path.name}: the pad goes from {start:.4g} V to {end:.4g} V, "
                             f"which is no edge of the {swing:g} V swing")
    if edge != path.edge:
        raise TimedPathError(f"{path.name}: STA times a {path.edge} at {path.port}, "
                             f"but the pad makes a {edge} in ngspice")
    rail = 0.0 if path.edge == "rise" else swing
    # the data pad is driven to its rail and each enable pad is pulled there until just before the
    # edge, as in the enable tables, so a start off the rail on either side biases the delay
    if abs(start - rail) > START_LIMIT * swing:
        raise TimedPathError(f"{path.name}: the pad is at {start:.6g} V when the clock edge starts, "
                             f"not within {100 * START_LIMIT:g} % of {rail:g} V")
    delay = values[f"{path.name}_pad"] - values[f"{path.name}_clock"]
    if delay <= 0:
        raise TimedPathError(f"{path.name}: the pad crosses its midpoint {delay:.4g} s after the clock")
    return delay


def spice_delays(values, corner):
    delays, problems = {}, []
    for path in PATHS:
        try:
            delays[path.name] = spice_delay(path, values, corner.iovdd)
        except TimedPathError as error:
            problems.append(str(error))
    if problems:
        raise TimedPathError("; ".join(problems))
    return delays


# opensta

def stdcell_file(corner, kind):
    """The kit's standard-cell Liberty of the corner's process, supply and temperature, or its SPICE."""
    folder = kit_root() / "libs.ref" / "sg13g2_stdcell"
    if kind == "spice":
        path = folder / "spice" / "sg13g2_stdcell.spice"
    else:
        family = LIBRARY_FAMILIES.get(corner.mos)
        if family is None:
            raise TimedPathError(f"corner {corner.name}: MOS corner {corner.mos} has no standard-cell library")
        supply = f"{corner.vdd:.2f}".replace(".", "p")
        temperature = f"{corner.temperature:g}".replace("-", "m")
        path = folder / "lib" / f"sg13g2_stdcell_{family}_{supply}V_{temperature}C.lib"
    if not path.is_file():
        raise TimedPathError(f"the kit has no standard-cell file {path} for corner {corner.name}")
    return path


def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\[\]$\\\"]", text):
        raise TimedPathError(f"{text!r} cannot be passed to OpenSTA as one word")
    return text


def sta_preamble(pad_library, cell_library):
    levels = " ".join(f"{port} {level}" for port, level in held_levels().items())
    paths = " ".join(f"{path.name} {path.flop}/Q {path.flop_edge} {path.port} {path.edge}" for path in PATHS)
    return "\n".join([
        f"set pad_library {tcl_word(Path(pad_library).resolve())}",
        f"set cell_library {tcl_word(Path(cell_library).resolve())}",
        f"set verilog {tcl_word(VERILOG)}",
        f"set period {PERIOD * 1e9:g}",
        f"set clock_transition {CLOCK_TRANSITION * 1e9:g}",
        f"set load {LOAD * 1e12:g}",
        f"set levels {{{levels}}}",
        f"set paths {{{paths}}}",
        f"if {{[catch {{source {tcl_word(SCRIPT)}}} error]}} {{",
        '  puts "Error: $error"',
        "  exit 1",
        "}",
        "",
    ])


def run_script(text, folder, error=TimedPathError):
    """OpenSTA's output of run.tcl holding text, run in folder; a missing sta, a time-out or an exit other
    than 0 fails."""
    if shutil.which("sta") is None:
        raise error("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.tcl").write_text(text)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise error(f"OpenSTA did not finish in {STA_SECONDS} s in {folder}") from None
    (folder / "sta.log").write_text(done.stdout)
    if done.returncode != 0:
        raise error(f"OpenSTA exited with {done.returncode}; see {folder / 'sta.log'}")
    return done.stdout


def run_sta(pad_library, cell_library, folder):
    for path in (pad_library, cell_library, VERILOG, SCRIPT):
        if not Path(path).is_file():
            raise TimedPathError(f"{path} is missing")
    return run_script(sta_preamble(pad_library, cell_library), folder)


@dataclass(frozen=True)
class StaPoint:
    pin: str
    kind: str
    edge: str
    slew: float
    time: float


@dataclass(frozen=True)
class StaPath:
    startpoint: str
    endpoint: str
    points: tuple
    arrival: float


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
STARTPOINT = re.compile(r"^Startpoint: (\S+) \((.*)\)$")
ENDPOINT = re.compile(r"^Endpoint: (\S+) \((.*)\)$")
POINT_LINE = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\(([^()]+)\)$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
FIXED_LINES = (
    re.compile(r"^Path Group: unconstrained$"),
    re.compile(r"^Path Type: max$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(r"^\(Path is unconstrained\)$"),
)


def read_report(lines, name):
    startpoint = endpoint = arrival = None
    points = []
    for line in lines:
        if match := STARTPOINT.match(line):
            startpoint = match.group(1)
        elif match := ENDPOINT.match(line):
            endpoint = match.group(1)
        elif match := POINT_LINE.match(line):
            points.append(StaPoint(match.group(6), match.group(7), EDGES[match.group(5)],
                                   float(match.group(2)), float(match.group(4))))
        elif match := ARRIVAL.match(line):
            if arrival is not None:
                raise TimedPathError(f"OpenSTA gives {name} two arrival times")
            arrival = float(match.group(1))
        elif line.strip() and not any(pattern.match(line) for pattern in FIXED_LINES):
            raise TimedPathError(f"cannot read the OpenSTA line {line!r} in the report of {name}")
    if startpoint is None or endpoint is None or arrival is None or not points:
        raise TimedPathError(f"OpenSTA reports no whole path for {name}")
    return StaPath(startpoint, endpoint, tuple(points), arrival)


def marked_reports(text, tag, error=TimedPathError):
    """Lines of each report between "TAG begin NAME" and "TAG end NAME", by name; a warning, an error or
    any line outside a report fails."""
    begin, end = re.compile(rf"^{tag} begin (\w+)$"), re.compile(rf"^{tag} end (\w+)$")
    reports = {}
    current = None
    for line in text.splitlines():
        if re.match(r"^\s*(Warning|Error)\b", line):
            raise error(f"OpenSTA: {line.strip()}")
        if match := begin.match(line):
            if current is not None or match.group(1) in reports:
                raise error(f"the OpenSTA report of {match.group(1)} begins twice or inside another")
            current = match.group(1)
            reports[current] = []
        elif match := end.match(line):
            if match.group(1) != current:
                raise error(f"the OpenSTA report of {match.group(1)} ends where it never began")
            current = None
        elif current is not None:
            reports[current].append(line)
        elif line.strip():
            raise error(f"cannot read the OpenSTA line {line!r}")
    if current is not None:
        raise error(f"the OpenSTA report of {current} never ends")
    return reports


def parse_sta(text):
    """Every path of the report; a warning, an error or any line outside a path report fails."""
    return {name: read_report(lines, name) for name, lines in marked_reports(text, "timed_path").items()}


def sta_arrival(path, report):
    """Arrival at the pad port in seconds, once the report is the expected chain of pins and edges."""
    expected = [
        ("clk", "in", "rise"),
        (f"{path.flop}/CLK", None, "rise"),
        (f"{path.flop}/Q", None, path.flop_edge),
        (f"{path.driver}/{path.pin}", None, path.flop_edge),
        (f"{path.driver}/pad", None, path.edge),
        (path.port, "out", path.edge),
    ]
    found = [(point.pin, point.kind if point.kind in ("in", "out") else None, point.edge) for point in report.points]
    if report.startpoint != path.flop or report.endpoint != path.port or found != expected:
        chain = " ".join(f"{pin} {edge}" for pin, _, edge in found)
        raise TimedPathError(f"{path.name}: OpenSTA times {report.startpoint} to {report.endpoint} as {chain}")
    if abs(report.points[0].slew - CLOCK_TRANSITION * 1e9) > 1e-6:
        raise TimedPathError(f"{path.name}: the clock port has a slew of {report.points[0].slew} ns in OpenSTA")
    if abs(report.points[-1].time - report.arrival) > 1e-6:
        raise TimedPathError(f"{path.name}: the arrival time differs from the time at {path.port}")
    return report.arrival * 1e-9


def sta_arrivals(text):
    reports = parse_sta(text)
    missing = [path.name for path in PATHS if path.name not in reports]
    if missing:
        raise TimedPathError(f"OpenSTA reports no path for {', '.join(missing)}")
    extra = sorted(set(reports) - {path.name for path in PATHS})
    if extra:
        raise TimedPathError(f"OpenSTA reports unexpected paths {', '.join(extra)}")
    return {path.name: sta_arrival(path, reports[path.name]) for path in PATHS}


# comparison

def percent_error(sta, spice):
    if not spice > 0:
        raise TimedPathError(f"an ngspice delay of {spice} s cannot be compared")
    return 100 * abs(sta - spice) / spice


def figures(arrivals, delays):
    found = {f"{name}_pct": percent_error(arrivals[name], delays[name]) for name in delays}
    found["worst_pct"] = max(found.values())
    return found


def verdict(worst):
    side = "within" if worst <= SPEC_LIMIT_PCT else "past"
    return f"worst path {side} the specification's limit of {SPEC_LIMIT_PCT:g} %"


def check(library, corner, netlist, folder, header=None):
    """STA arrivals and ngspice delays in seconds, by path."""
    folder = Path(folder)
    design = read_verilog(VERILOG.read_text())
    if design.name != DESIGN:
        raise TimedPathError(f"{VERILOG} holds module {design.name}, not {DESIGN}")
    arrivals = sta_arrivals(run_sta(library, stdcell_file(corner, "lib"), folder / "sta"))
    values = run_spice(spice_deck(design, corner, netlist, header), folder / "spice")
    return arrivals, spice_delays(values, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-timed-path")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="the sign-off's corner header ($SIGNOFF_HEADER)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else arguments.out / corner.name

    try:
        library = Path(arguments.lib)
        same_circuit(library.read_text(), Path(arguments.netlist).read_text())
        cells = merged_cells_file(arguments.netlist, out)
        arrivals, delays = check(library, corner, cells, out, arguments.header)
    except (TimedPathError, KitCompareError, KitError, MergeError, OSError) as error:
        print(f"timed path check failed: {error}", file=sys.stderr)
        return 1

    found = figures(arrivals, delays)
    for path in PATHS:
        print(f"{path.name}: OpenSTA {arrivals[path.name] * 1e12:.1f} ps, "
              f"ngspice {delays[path.name] * 1e12:.1f} ps")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    print(verdict(found["worst_pct"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
