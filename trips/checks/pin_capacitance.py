import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from trips import options
from trips.cells import CELL_FAMILIES, PAD_CLASSES, capacitance_pins, pad_class
from trips.checks.kit_tables import INCLUDE, KitCompareError, same_circuit, text
from trips.corners import CornerError, get_corner
from trips.decks import environment, model_lines, spice_number, swing
from trips.ngspice import run_deck, run_pool

FREQUENCY = 1e6
MAX_BIAS_STEP = 0.1

# the specification's bound on a library pin capacitance against the AC mean
RELATIVE_BOUND = 0.05
FLOOR = 0.05e-15

# the pad of sg13g2_IOPadTriOut30mA with c2p high took 7 s of CPU at nominal, with gmin stepping
# at every bias point
EXPECTED_CPU_S = 5.0

UNITS = {"pf": 1e-12, "ff": 1e-15}
CORE_INPUTS = ("c2p", "c2p_en")
PAD = "pad"
CAPACITANCES = ("rise_capacitance", "fall_capacitance", "capacitance")

# direction of the pad and whether it has a three_state, per class
PAD_PINS = {
    "pad_input": ("input", False),
    "three_state_pad": ("output", True),
    "bidirectional_pad": ("inout", True),
}
DRIVER_OFF_CLASSES = ("three_state_pad", "bidirectional_pad")

DEFAULT_OUT = Path("build/checks/pin_capacitance")
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class PinCapacitanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibraryPin:
    cell: str
    pin: str
    pin_class: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float


@dataclass(frozen=True)
class Result:
    pin: LibraryPin
    ac_by_c2p: dict
    ac: float
    ratios: dict
    ratio: float


# library

def number(value, place):
    """A Liberty number. A quoted, named or non-finite value is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PinCapacitanceError(f"{place} is {value!r}, not a number")
    if not math.isfinite(value):
        raise PinCapacitanceError(f"{place} is {value}")
    return float(value)


def load_unit(library):
    """Farads per library capacitance unit, from capacitive_load_unit."""
    found = library.get_attributes("capacitive_load_unit")
    if len(found) != 1:
        raise PinCapacitanceError(f"the library has {len(found)} capacitive_load_unit attributes, not one")
    unit = found[0]
    if not isinstance(unit, list) or len(unit) != 2:
        raise PinCapacitanceError(f"capacitive_load_unit {unit!r} is not (number, pf) or (number, ff)")
    scale = number(unit[0], "the capacitive_load_unit scale")
    name = str(unit[1]).strip('"').lower()
    if scale <= 0 or name not in UNITS:
        raise PinCapacitanceError(f"capacitive_load_unit {unit!r} is not (number, pf) or (number, ff)")
    return scale * UNITS[name]


def single_attribute(group, name, place):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise PinCapacitanceError(f"{place} has {len(found)} {name} attributes")
    return found[0] if found else None


def pad_value(pin, name, place, unit):
    found = single_attribute(pin, name, place)
    if found is None:
        raise PinCapacitanceError(f"{place} has no {name}")
    value = number(found, f"the {name} of {place}") * unit
    if value <= 0:
        raise PinCapacitanceError(f"the {name} of {place} is {found}")
    return value


def cell_pins(cell_name, cell):
    pins = {}
    for pin in cell.get_groups("pin"):
        name = text(pin.args[0])
        if name in pins:
            raise PinCapacitanceError(f"{cell_name} pin {name} is given twice")
        pins[name] = pin
    return pins


def pad_pin(cell_name, cell, unit):
    """The cell's pad as the library writes it, or None for a pad without a class."""
    pins = cell_pins(cell_name, cell)

    # core inputs are judged by another check, but no other pin may carry a capacitance
    expected = capacitance_pins(cell_name)
    for name, pin in pins.items():
        if name not in expected and any(pin.get_attributes(attribute) for attribute in CAPACITANCES):
            raise PinCapacitanceError(f"{cell_name} pin {name} has a capacitance, but the cell table gives it none")

    pin_class = pad_class(cell_name)
    if pin_class is None:
        return None
    if PAD not in pins:
        raise PinCapacitanceError(f"{cell_name} has no pad pin, where its {pin_class} needs a capacitance")
    pin = pins[PAD]
    place = f"{cell_name} pin {PAD}"

    direction, three_state = PAD_PINS[pin_class]
    written = single_attribute(pin, "direction", place)
    if written is None:
        raise PinCapacitanceError(f"{place} has no direction, where a {pin_class} is {direction}")
    if text(written) != direction:
        raise PinCapacitanceError(f"{place} has direction {text(written)}, where a {pin_class} is {direction}")
    if (single_attribute(pin, "three_state", place) is not None) != three_state:
        wanted = "a three_state" if three_state else "no three_state"
        raise PinCapacitanceError(f"{place} is a {pin_class}, which has {wanted}")

    values = {name: pad_value(pin, name, place, unit) for name in CAPACITANCES}
    return LibraryPin(cell_name, PAD, pin_class, **values)


def library_pins(library_text):
    """Pads of the library's cells that carry a capacitance by the cell table."""
    try:
        library = parse_liberty(library_text)
    except LibertyParserError as error:
        raise PinCapacitanceError(f"the library does not parse: {error}") from None
    unit = load_unit(library)
    cells = library.get_groups("cell")
    names = [text(cell.args[0]) for cell in cells]
    unknown = [name for name in names if name not in CELL_FAMILIES]
    if unknown:
        raise PinCapacitanceError(f"{', '.join(unknown)} is not in the cell table")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PinCapacitanceError(f"{', '.join(twice)} is given twice")

    pads = [pad for pad in (pad_pin(name, cell, unit) for name, cell in zip(names, cells)) if pad is not None]
    if not pads:
        raise PinCapacitanceError("the library has no cell whose pad carries a capacitance")
    return pads


# netlist

def netlist_files(netlist, seen=None):
    """The netlist and every file it includes, in the order ngspice reads them."""
    seen = seen if seen is not None else []
    path = Path(netlist).resolve()
    if not path.is_file():
        raise PinCapacitanceError(f"netlist {path} is missing")
    if path in seen:
        return seen
    seen.append(path)
    for name in INCLUDE.findall(path.read_text()):
        netlist_files(path.parent / Path(os.path.expandvars(name)), seen)
    return seen


def cell_ports(netlist, cell):
    for path in netlist_files(netlist):
        for line in path.read_text().splitlines():
            match = SUBCKT_LINE.match(line)
            if match and match.group(1) == cell:
                return tuple(match.group(2).split())
    raise PinCapacitanceError(f"no file read from {netlist} defines {cell}")


def side_settings(pin, ports, corner):
    """Levels of the core inputs, one setting per AC run.

    A three-state or bidirectional pad is measured with the driver off (c2p_en low) at both levels
    of c2p, as the library writer does, and the larger mean is compared.
    """
    if pin.pin not in ports:
        raise PinCapacitanceError(f"{pin.cell} has no port {pin.pin} in the netlist")
    held = {name: 0.0 for name in CORE_INPUTS if name in ports}
    if pin.pin_class not in DRIVER_OFF_CLASSES:
        return [held]
    if set(CORE_INPUTS) - set(ports):
        raise PinCapacitanceError(f"{pin.cell} has a {pin.pin_class} but not both of {', '.join(CORE_INPUTS)}")
    return [{**held, "c2p": 0.0}, {**held, "c2p": corner.vdd}]


# AC measurement

def bias_points(level, max_bias_step=MAX_BIAS_STEP):
    """Bias points from 0 V to level inclusive, no more than max_bias_step apart."""
    if not max_bias_step > 0:
        raise PinCapacitanceError(f"bias step {max_bias_step} V is not positive")
    count = math.ceil(round(level / max_bias_step, 9))
    return np.linspace(0.0, level, count + 1)


def ac_deck(cell, pin, ports, side_pins, corner, netlist, max_bias_step=MAX_BIAS_STEP):
    points = [{"name": f"bias_{index:02d}", "bias": float(bias)}
              for index, bias in enumerate(bias_points(swing(corner, pin), max_bias_step))]
    template = environment.get_template("pin_capacitance_ac.sp.j2")
    return template.render(
        cell=cell, pin=pin, ports=ports, side_pins=side_pins, corner=corner,
        model_lines=model_lines(corner), netlist=Path(netlist).resolve(), points=points,
        frequency=FREQUENCY, option_line=options.AC.option_line)


def mean_capacitance(biases, capacitances):
    """C(V) averaged over the swing by the trapezoidal rule."""
    return float(np.trapezoid(capacitances, biases)) / float(biases[-1])


def run_ac(deck, level, folder, max_bias_step=MAX_BIAS_STEP):
    """Biases and capacitances of one AC deck, in volts and farads."""
    biases = bias_points(level, max_bias_step)
    expected = {f"bias_{index:02d}": ["cap"] for index in range(len(biases))}

    # the stall guard scales with the number of bias points
    expected_cpu = EXPECTED_CPU_S * max(1.0, MAX_BIAS_STEP / max_bias_step)
    result = run_deck(deck, folder, expected_cpu, expected)
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in sorted(result.point_failures.items())]
        raise PinCapacitanceError(f"AC run in {folder} failed: {'; '.join(problems)}")
    capacitances = np.array([result.values[point]["cap"] for point in expected])

    # a wrong current sign, or a level shifter that the operating point leaves between its states,
    # reads as C <= 0 and would drag the mean down, so it fails the run
    negative = np.flatnonzero(capacitances <= 0)
    if negative.size:
        bias = biases[negative[0]]
        raise PinCapacitanceError(f"AC run in {folder} gave {capacitances[negative[0]]:.4g} F at {bias:.4g} V")
    return biases, capacitances


def measure_ac_curve(cell, pin, corner, netlist, folder, side_pins, max_bias_step=MAX_BIAS_STEP):
    """C(V) of a pin over its swing, as arrays of volts and farads."""
    ports = cell_ports(netlist, cell)
    deck = ac_deck(cell, pin, ports, side_pins, corner, netlist, max_bias_step)
    return run_ac(deck, swing(corner, pin), folder, max_bias_step)


def measure_ac(cell, pin, corner, netlist, folder, side_pins):
    return mean_capacitance(*measure_ac_curve(cell, pin, corner, netlist, folder, side_pins))


# comparison

def allowed_error(ac):
    return max(RELATIVE_BOUND * ac, FLOOR)


def error_ratio(library, ac):
    return abs(library - ac) / allowed_error(ac)


def judge(pin, ac_by_c2p):
    """Rise, fall and capacitance of the library against the larger AC mean over the c2p levels."""
    if not ac_by_c2p:
        raise PinCapacitanceError(f"{pin.cell} pin {pin.pin} has no AC result")
    ac = max(ac_by_c2p.values())
    ratios = {name: error_ratio(getattr(pin, name), ac) for name in CAPACITANCES}
    return Result(pin, dict(ac_by_c2p), ac, ratios, max(ratios.values()))


def worst_ratios(results):
    """The greatest ratio per pad class, for the classes the library has."""
    by_class = {}
    for result in results:
        by_class.setdefault(result.pin.pin_class, []).append(result.ratio)
    return {name: float(np.max(by_class[name])) for name in PAD_CLASSES if name in by_class}


def run_folder(pin, side_pins):
    name = f"{pin.cell}_{pin.pin}"
    if pin.pin_class in DRIVER_OFF_CLASSES:
        name += f"_c2p_{spice_number(side_pins['c2p'])}"
    return name


def check(library_text, corner, netlist, out):
    pins = library_pins(library_text)
    jobs, owners = [], []
    for pin in pins:
        ports = cell_ports(netlist, pin.cell)
        for side_pins in side_settings(pin, ports, corner):
            jobs.append((measure_ac, (pin.cell, pin.pin, corner, netlist, Path(out) / run_folder(pin, side_pins),
                                      side_pins)))
            owners.append((pin, side_pins.get("c2p")))
    means = run_pool(jobs)
    by_pin = {}
    for (pin, c2p), mean in zip(owners, means):
        by_pin.setdefault(pin, {})[c2p] = mean
    return [judge(pin, by_pin[pin]) for pin in pins]


def describe(result):
    pin = result.pin
    femto = 1e15
    shown = ", ".join(f"{name.removesuffix('_capacitance')} {getattr(pin, name) * femto:.3f} fF "
                      f"({result.ratios[name]:.3f} of the bound)" for name in CAPACITANCES)
    line = f"{pin.cell} {pin.pin} ({pin.pin_class}): AC {result.ac * femto:.3f} fF, {shown}"
    if pin.pin_class in DRIVER_OFF_CLASSES:
        levels = ", ".join(f"{result.ac_by_c2p[c2p] * femto:.3f} fF with c2p at {c2p:g} V"
                           for c2p in sorted(result.ac_by_c2p))
        line += f"; AC {levels}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-pin-capacitance")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)

    try:
        corner = get_corner(arguments.corner)
        out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else arguments.out / corner.name
        library_text = Path(arguments.lib).read_text()
        same_circuit(library_text, Path(arguments.netlist).read_text())
        results = check(library_text, corner, arguments.netlist, out)
    except (PinCapacitanceError, KitCompareError, CornerError, OSError) as error:
        print(f"pin capacitance check failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(describe(result))
    for name, ratio in worst_ratios(results).items():
        print(f"{name}_worst_ratio = {ratio!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
