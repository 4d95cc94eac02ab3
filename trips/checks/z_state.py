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
from trips.cells import subckt_ports_cached
from trips.checks.kit_tables import KitCompareError, same_circuit
from trips.corners import get_corner
from trips.kit import KitError
from trips.kit import _single as kit_single
from trips.decks import environment, model_lines
from trips.ngspice import run_deck, run_pool
from trips.units import UNIT, unit_scale

# 1 MOhm against 0.1 pF to 0.35 pF gives time constants of 0.1 us to 0.35 us, far above the edge
# and far below the leakage of a pad that is off (tens of pA, so tens of GOhm). Smaller pulls also
# see the resistance inside the cell, which puts part of the pad capacitance behind a few kOhm (the
# rs of the kit's darea card holds about two thirds of it), so the pad arrives late. At 10 kOhm the
# 4 mA pad was left 0.110 of the swing from its rail, against 0.099 at 1 MOhm.
PULL_OHMS = 1e6
EDGE = 10e-12
EDGE_START = 1e-9
# the rising pull is held for this many time constants of the larger library capacitance, and the
# falling pull for a quarter of them, which ends past its predicted time
HOLD_TAUS = 20
# 800 steps per time constant moved no distance by more than 1e-5 of the swing
STEPS_PER_TAU = 400
# a pad that starts a pull 0.1 % of the swing off its rail moves the distance at the
# predicted time by 0.01 % of the swing
SETTLE_LIMIT = 1e-3
# the option line of the disable arcs, which also leave the driver off. The maximum step stays the
# pull's own (STEPS_PER_TAU).
FAMILY = "disable"
EXPECTED_CPU_S = 10.0

LEVELS = (0, 1)
PULLS = ("rise", "fall")
QUANTITIES = ("start_low", "rise_level", "settled_high", "fall_level")
NAME = re.compile(r"[^A-Za-z0-9_]")

DECK = """\
* trips {{ cell }} pad pulled with the driver off, c2p at {{ c2p }} V, at {{ corner.name }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.temp {{ corner.temperature }}
.include {{ netlist }}

xdut {{ ports | join(' ') }} {{ cell }}
vvss vss 0 0
vvdd vdd 0 {{ corner.vdd }}
viovss iovss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
vc2p c2p 0 {{ c2p }}
vc2p_en c2p_en 0 {{ c2p_en }}
rpull pad pull {{ resistance | spice }}
vpull pull 0 pwl(0 0 {{ rise_start | spice }} 0 {{ rise_end | spice }} {{ corner.iovdd }}
+ {{ fall_start | spice }} {{ corner.iovdd }} {{ fall_end | spice }} 0)

{{ option_line }}

.control
set num_threads=1
echo "trips point {{ name }}"
tran {{ max_step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
meas tran start_low find v(pad) at={{ rise_start | spice }}
meas tran rise_level find v(pad) at={{ rise_check | spice }}
meas tran settled_high find v(pad) at={{ fall_start | spice }}
meas tran fall_level find v(pad) at={{ fall_check | spice }}
{% for quantity in quantities %}
echo "{{ name }}_{{ quantity }} = $&{{ quantity }}"
{% endfor %}
destroy all
quit
.endc
.end
"""


class ZStateError(RuntimeError):
    pass


@dataclass(frozen=True)
class PadCapacitance:
    cell: str
    rise: float
    fall: float


def text(value):
    return str(value).strip('"')


def single(group, key, place):
    try:
        return kit_single(group, key, place)
    except KitError as error:
        raise ZStateError(str(error)) from None


def load_unit(library):
    """Farads per capacitance unit of the library, from capacitive_load_unit (1, pf)."""
    value = single(library, "capacitive_load_unit", "the library")
    if not isinstance(value, list) or len(value) != 2:
        raise ZStateError(f"capacitive_load_unit {value!r} is not a pair of scale and unit")
    scale, unit = value
    if isinstance(scale, bool) or not isinstance(scale, (int, float)):
        raise ZStateError(f"capacitive_load_unit has the scale {scale!r}, not a number")
    written = f"{scale}{text(unit)}"
    match = UNIT.match(written)
    if match is None or match.group(3).lower() != "f":
        raise ZStateError(f"capacitive_load_unit {written!r} is not a unit of capacitance")
    farads = unit_scale(written)
    if not math.isfinite(farads) or farads <= 0:
        raise ZStateError(f"capacitive_load_unit {written!r} is not a positive unit")
    return farads


def capacitance(pin, key, place, farads):
    value = single(pin, key, place)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ZStateError(f"{place} {key} is {text(value)!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise ZStateError(f"{place} {key} is {value}, not a positive capacitance")
    return value * farads


def pad_capacitances(library_text):
    """Rise and fall capacitance in farads of the pad of every cell whose pad is three-state."""
    try:
        library = parse_liberty(library_text)
    except LibertyParserError as error:
        raise ZStateError(f"the library does not parse: {error}") from None
    farads = load_unit(library)
    found = []
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        pads = [pin for pin in cell.get_groups("pin") if [text(arg) for arg in pin.args] == ["pad"]]
        if len(pads) > 1:
            raise ZStateError(f"{name} has {len(pads)} pad pins")
        if not pads or not pads[0].get_attributes("three_state"):
            continue
        place = f"{name}/pad"
        found.append(PadCapacitance(name, capacitance(pads[0], "rise_capacitance", place, farads),
                                    capacitance(pads[0], "fall_capacitance", place, farads)))
    if not found:
        raise ZStateError("the library holds no cell with a three-state pad")
    names = [point_name(pad.cell, 0) for pad in found]
    if len(set(names)) != len(names):
        raise ZStateError("two three-state cells would print figures of the same name")
    return found


def timing(pad):
    tau_rise = PULL_OHMS * pad.rise
    tau_fall = PULL_OHMS * pad.fall
    hold = HOLD_TAUS * max(tau_rise, tau_fall)
    rise_start = EDGE_START
    rise_end = rise_start + EDGE
    fall_start = rise_end + hold
    fall_end = fall_start + EDGE
    # both levels are read from the middle of the pull's edge
    return {
        "rise_start": rise_start,
        "rise_end": rise_end,
        "rise_check": rise_start + EDGE / 2 + predicted_time(PULL_OHMS, pad.rise),
        "fall_start": fall_start,
        "fall_end": fall_end,
        "fall_check": fall_start + EDGE / 2 + predicted_time(PULL_OHMS, pad.fall),
        "stop": fall_end + hold / 4,
        "max_step": min(tau_rise, tau_fall) / STEPS_PER_TAU,
    }


def predicted_time(resistance, capacitance):
    """Time for an RC pull to come within 10 % of its rail."""
    return resistance * capacitance * math.log(10)


def point_name(cell, level):
    return NAME.sub("_", f"{cell}_c2p{level}")


def z_state_deck(pad, level, corner, netlist, ports, c2p_en=0.0):
    """Deck of one cell with c2p at logic level 0 or 1; c2p_en other than 0 is for tests only."""
    missing = [port for port in ("c2p", "c2p_en", "pad") if port not in ports]
    if missing:
        raise ZStateError(f"{pad.cell} has no port {', '.join(missing)}")
    return environment.from_string(DECK).render(
        cell=pad.cell, name=point_name(pad.cell, level), corner=corner, model_lines=model_lines(corner),
        netlist=Path(netlist).resolve(), ports=ports, c2p=corner.vdd * level, c2p_en=c2p_en,
        resistance=PULL_OHMS, quantities=QUANTITIES, option_line=options.chosen(FAMILY).option_line,
        **timing(pad))


def distance(level, rail, swing):
    """What is left of the way to the rail, as a fraction of the swing."""
    return abs(rail - level) / swing


def distances(values, swing, place):
    """Rise and fall distance of one run; a pull that starts off its rail cannot be judged."""
    start = distance(values["start_low"], 0.0, swing)
    if start > SETTLE_LIMIT:
        raise ZStateError(f"{place}: the pad starts {start:.4g} of the swing above iovss")
    rise = distance(values["rise_level"], swing, swing)
    settled = distance(values["settled_high"], swing, swing)
    if settled > SETTLE_LIMIT:
        raise ZStateError(f"{place}: the pad ends the rising pull {settled:.4g} of the swing below iovdd "
                          f"(rise distance {rise:.4g})")
    return {"rise": rise, "fall": distance(values["fall_level"], 0.0, swing)}


def worst(figures):
    if not figures:
        raise ZStateError("no distance was measured")
    values = np.array(list(figures.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ZStateError("a distance is not a finite number")
    return float(values.max())


def run_one(pad, level, corner, netlist, folder, ports, c2p_en=0.0):
    name = point_name(pad.cell, level)
    deck = z_state_deck(pad, level, corner, netlist, ports, c2p_en)
    result = run_deck(deck, folder, EXPECTED_CPU_S, {name: [f"{name}_{quantity}" for quantity in QUANTITIES]})
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in result.point_failures.items()]
        raise ZStateError(f"run in {folder} failed: {'; '.join(problems)}")
    values = {quantity: result.values[name][f"{name}_{quantity}"] for quantity in QUANTITIES}
    found = distances(values, corner.iovdd, f"{pad.cell} with c2p at {level}")
    return {f"{name}_{pull}_distance": found[pull] for pull in PULLS}


def measure(pads, corner, netlist, folder):
    """Distance per cell, c2p level and pull, in the order of the library."""
    jobs = []
    for pad in pads:
        ports = subckt_ports_cached(pad.cell)
        for level in LEVELS:
            jobs.append((run_one, (pad, level, corner, netlist, Path(folder) / point_name(pad.cell, level),
                                   ports)))
    figures = {}
    for found in run_pool(jobs):
        figures.update(found)
    return figures


def run_folder(argument):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(argument)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-z-state")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    parser.add_argument("--out", default="build/checks/z_state")
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    try:
        library_text = Path(arguments.lib).read_text()
        same_circuit(library_text, Path(arguments.netlist).read_text())
        pads = pad_capacitances(library_text)
        figures = measure(pads, corner, arguments.netlist, run_folder(arguments.out))
        worst_distance = worst(figures)
    except (ZStateError, KitCompareError, OSError) as error:
        print(f"z_state: {error}", file=sys.stderr)
        return 1
    print(f"pull of {PULL_OHMS / 1e6:g} MOhm, levels read at the predicted time after the middle of each edge")
    for pad in pads:
        print(f"{pad.cell} pad: rise {pad.rise * 1e12:.6g} pF, fall {pad.fall * 1e12:.6g} pF")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    print(f"worst_distance = {worst_distance:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
