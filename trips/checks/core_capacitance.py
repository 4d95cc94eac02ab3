import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from trips import options
from trips.cells import CELL_FAMILIES, CORE_INPUT_CLASSES, capacitance_pins
from trips.checks.kit_tables import KitCompareError, same_circuit, text
from trips.checks.pin_capacitance import PinCapacitanceError, cell_ports, error_ratio, load_unit, number
from trips.corners import CornerError, get_corner
from trips.decks import environment, model_lines, stop_time
from trips.ngspice import run_deck, run_pool

# source period: low, rising slope, high, falling slope
PERIOD = 1e-6
SLOPE = 100e-9
FLAT = (PERIOD - 2 * SLOPE) / 2
# each ramp brings its slope up from zero and back down as a raised cosine over ROUNDING, so the
# source has no sharp corner for ngspice to step across
ROUNDING = 10e-9
CORNER_SAMPLES = 32
# whole periods before the measured one
RUN_IN = 1

# flat current windows
FLAT_WINDOW = FLAT / 4
# in the cells with c2p_en the pin current is still decaying at the end of a flat part; between the
# two windows it moved by at most 1.3e-4 (nominal), 2.6e-4 (burn-in) and 0.8e-4 (cold-start) of the
# edge charge over one slope
SETTLE_LIMIT = 1e-3

# c2p of sg13g2_IOPadInOut30mA took 7.3 s of CPU at nominal, with nine decks on eight cores
EXPECTED_CPU_S = 7.0

CLASSES = tuple(CORE_INPUT_CLASSES.values())
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
EDGES = {"rise": "rise_capacitance", "fall": "fall_capacitance", "mean": "capacitance"}
POINT = "core_input"
DEFAULT_OUT = Path("build/checks/core_capacitance")


class CoreCapacitanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibraryPin:
    cell: str
    pin: str
    pin_class: str
    # farads, keyed by Liberty attribute
    values: dict


@dataclass(frozen=True)
class Measured:
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


@dataclass(frozen=True)
class Comparison:
    pin: LibraryPin
    edge: str
    library: float
    measured: float
    ratio: float
    # the run compared and the mean of every run, for the printout
    setting: str = ""
    settings: tuple = ()


# library

def core_inputs(cell):
    if cell not in CELL_FAMILIES:
        raise CoreCapacitanceError(f"{cell} is not one of the cells TRIPS characterises")
    return {pin: name for pin, name in capacitance_pins(cell).items() if name in CLASSES}


def pin_value(pin, attribute, unit, place):
    found = pin.get_attributes(attribute)
    if len(found) != 1:
        raise CoreCapacitanceError(f"{place} has {len(found)} {attribute} attributes, not one")
    try:
        value = number(found[0], f"the {attribute} of {place}") * unit
    except PinCapacitanceError as error:
        raise CoreCapacitanceError(str(error)) from None
    if value <= 0:
        raise CoreCapacitanceError(f"the {attribute} of {place} is {found[0]}")
    return value


def library_pins(library_text):
    """Every core input the cell table expects of the library's cells, with its written values."""
    try:
        library = parse_liberty(library_text)
        unit = load_unit(library)
    except LibertyParserError as error:
        raise CoreCapacitanceError(f"the library does not parse: {error}") from None
    except PinCapacitanceError as error:
        raise CoreCapacitanceError(str(error)) from None

    pins, seen = [], set()
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        if cell_name in seen:
            raise CoreCapacitanceError(f"{cell_name} is given twice")
        seen.add(cell_name)
        written = {}
        for pin in cell.get_groups("pin"):
            written.setdefault(text(pin.args[0]), []).append(pin)
        for name, pin_class in core_inputs(cell_name).items():
            found = written.get(name, [])
            if len(found) != 1:
                raise CoreCapacitanceError(f"{cell_name} has {len(found)} pins {name}, not one")
            place = f"{cell_name} pin {name}"
            values = {attribute: pin_value(found[0], attribute, unit, place) for attribute in ATTRIBUTES}
            pins.append(LibraryPin(cell_name, name, pin_class, values))
    if not pins:
        raise CoreCapacitanceError("the library has no cell with a core input")
    return pins


# deck

def edge(start, level_from, level_to):
    """Samples of one ramp whose slope rises and falls as a raised cosine over ROUNDING."""
    peak = 1 / (SLOPE - ROUNDING)
    phase = np.linspace(0.0, ROUNDING, CORNER_SAMPLES + 1)
    onset = peak * (phase / 2 - ROUNDING / (2 * math.pi) * np.sin(math.pi * phase / ROUNDING))
    times = np.concatenate([phase, SLOPE - phase[::-1]])
    shares = np.concatenate([onset, 1 - onset[::-1]])
    return start + times, level_from + (level_to - level_from) * shares


def measured_slopes():
    """Start of the measured rising and falling slopes."""
    rise = RUN_IN * PERIOD + FLAT
    return rise, rise + SLOPE + FLAT


def flat_windows(name, end):
    return [{"name": f"{name}_early", "start": end - 2 * FLAT_WINDOW, "end": end - FLAT_WINDOW},
            {"name": f"{name}_late", "start": end - FLAT_WINDOW, "end": end}]


def windows():
    rise, fall = measured_slopes()
    found = flat_windows("low", rise)
    found.append({"name": "rise", "start": rise, "end": rise + SLOPE})
    found += flat_windows("high", fall)
    found.append({"name": "fall", "start": fall, "end": fall + SLOPE})
    found += flat_windows("after", fall + SLOPE + FLAT)
    return found


def wave(level):
    """The pin's source from 0 V, RUN_IN periods and the measured one, as (time, level) pairs."""
    times, levels = [np.array([0.0])], [np.array([0.0])]
    for period in range(RUN_IN + 1):
        rise = period * PERIOD + FLAT
        for start, level_from, level_to in ((rise, 0.0, level), (rise + SLOPE + FLAT, level, 0.0)):
            slope_times, slope_levels = edge(start, level_from, level_to)
            times.append(slope_times)
            levels.append(slope_levels)
    return list(zip(np.concatenate(times).tolist(), np.concatenate(levels).tolist()))


def side_settings(cell, pin, ports, corner):
    """The other core input at both levels, one setting per run; the pad floats."""
    if pin not in ports:
        raise CoreCapacitanceError(f"{cell} has no port {pin} in the netlist")
    others = [name for name in CLASSES if name in ports and name != pin]
    if not others:
        return [{}]
    return [{others[0]: 0.0}, {others[0]: corner.vdd}]


def periodic_deck(cell, pin, ports, corner, netlist, side_pins=None, option_set=None):
    """Deck of one core input; side_pins gives the other core input's level, low by default."""
    if side_pins is None:
        side_pins = side_settings(cell, pin, ports, corner)[0]
    option_set = option_set or options.CORE_INPUT
    max_step = option_set.max_step(SLOPE)
    _, fall = measured_slopes()
    template = environment.get_template("core_input_periodic.sp.j2")
    return template.render(
        cell=cell, pin=pin, ports=ports, side_pins=side_pins, corner=corner,
        model_lines=model_lines(corner), netlist=Path(netlist).resolve(), wave=wave(corner.vdd),
        option_line=option_set.option_line, max_step=max_step, name=POINT, windows=windows(),
        stop=stop_time(fall + SLOPE, FLAT, max_step))


# measurement

def edge_charges(values):
    """Charge into the pin on the rising and the falling slope, the flat current removed."""
    # the flat current is interpolated across each slope from the flat before it to the flat after it
    rise = (values["rise"] - (values["low_late"] + values["high_late"]) / 2) * SLOPE
    fall = ((values["high_late"] + values["after_late"]) / 2 - values["fall"]) * SLOPE
    return rise, fall


def judged_charges(values, folder):
    rise, fall = edge_charges(values)
    if rise <= 0 or fall <= 0:
        raise CoreCapacitanceError(f"run in {folder} gave edge charges {rise:.4g} C and {fall:.4g} C")
    for flat in ("low", "high", "after"):
        drift = abs(values[f"{flat}_late"] - values[f"{flat}_early"]) * SLOPE
        if drift > SETTLE_LIMIT * min(rise, fall):
            raise CoreCapacitanceError(
                f"the {flat} flat current in {folder} has not settled: {values[f'{flat}_early']:.4g} A "
                f"and then {values[f'{flat}_late']:.4g} A")
    return rise, fall


def run_periodic(deck, level, folder):
    expected = [window["name"] for window in windows()]
    result = run_deck(deck, folder, EXPECTED_CPU_S, {POINT: expected})
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in sorted(result.point_failures.items())]
        raise CoreCapacitanceError(f"periodic run in {folder} failed: {'; '.join(problems)}")
    rise, fall = judged_charges(result.values[POINT], folder)
    return Measured(rise / level, fall / level)


def measure_periodic(cell, pin, corner, netlist, folder, side_pins=None, option_set=None):
    """Rise and fall capacitance of a core input over a 1 MHz periodic ramp, in farads."""
    ports = cell_ports(netlist, cell)
    deck = periodic_deck(cell, pin, ports, corner, netlist, side_pins, option_set)
    return run_periodic(deck, corner.vdd, folder)


def larger(settings):
    """The setting with the larger mean, the first of equal ones, as the library writer picks."""
    if not settings:
        raise CoreCapacitanceError("no periodic run to compare")
    return max(settings, key=lambda item: item[1].mean)


# comparison

def compare(pin, measured, setting="", settings=()):
    found = []
    for name, attribute in EDGES.items():
        library, value = pin.values[attribute], getattr(measured, name)
        found.append(Comparison(pin, name, library, value, error_ratio(library, value), setting, tuple(settings)))
    return found


def worst_ratios(comparisons):
    """The greatest ratio per class, for the classes the library has."""
    by_class = {}
    for comparison in comparisons:
        by_class.setdefault(comparison.pin.pin_class, []).append(comparison.ratio)
    return {name: float(np.max(by_class[name])) for name in CLASSES if name in by_class}


def setting_name(side_pins):
    return "_".join(f"{name}_{'high' if level else 'low'}" for name, level in side_pins.items())


def check(library_text, corner, netlist, out):
    """Each pin against its run at the level of the other core input that gives the larger mean."""
    pins = library_pins(library_text)
    jobs, owners = [], []
    for index, pin in enumerate(pins):
        for side_pins in side_settings(pin.cell, pin.pin, cell_ports(netlist, pin.cell), corner):
            folder = Path(out) / "_".join(filter(None, (pin.cell, pin.pin, setting_name(side_pins))))
            jobs.append((measure_periodic, (pin.cell, pin.pin, corner, netlist, folder, side_pins)))
            owners.append((index, setting_name(side_pins)))
    runs = [[] for _ in pins]
    for (index, name), value in zip(owners, run_pool(jobs)):
        runs[index].append((name, value))
    comparisons = []
    for pin, found in zip(pins, runs):
        name, value = larger(found)
        comparisons += compare(pin, value, name, found)
    return comparisons


def describe(comparison):
    femto = 1e15
    error = 100 * abs(comparison.library - comparison.measured) / comparison.measured
    line = (f"{comparison.pin.cell} {comparison.pin.pin} {comparison.edge}: "
            f"library {comparison.library * femto:.3f} fF, measured {comparison.measured * femto:.3f} fF, "
            f"error {error:.2f} %, {comparison.ratio:.3f} of the bound")
    if len(comparison.settings) > 1:
        means = ", ".join(f"{value.mean * femto:.3f} fF with {name.replace('_', ' ')}"
                          for name, value in comparison.settings)
        line += f" (mean {means})"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-core-capacitance")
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
        comparisons = check(library_text, corner, arguments.netlist, out)
    except (CoreCapacitanceError, PinCapacitanceError, KitCompareError, CornerError, OSError) as error:
        print(f"core input capacitance check failed: {error}", file=sys.stderr)
        return 1

    for comparison in comparisons:
        print(describe(comparison))
    for name, ratio in worst_ratios(comparisons).items():
        print(f"{name}_worst_ratio = {ratio!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
