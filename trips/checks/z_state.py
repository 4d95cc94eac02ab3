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
from trips.cells import CELL_FAMILIES, ThreeStateError, enable_active_high, subckt_ports_cached
from trips.checks import pin_capacitance
from trips.checks.kit_tables import KitCompareError, same_circuit
from trips.corners import CornerError, get_corner
from trips.decks import environment, model_lines
from trips.ngspice import run_deck, run_pool

# 1 MOhm against 0.1 pF to 0.35 pF gives time constants of 0.1 us to 0.35 us, far above the edge
# and far below the leakage of a pad that is off (tens of pA, so tens of GOhm). Smaller pulls also
# see the resistance inside the cell, which puts part of the pad capacitance behind a few kOhm (the
# rs of the kit's darea card holds about two thirds of it), so the pad arrives late. At 10 kOhm the
# 4 mA pad was left 0.110 of the swing from its rail, against 0.099 at 1 MOhm.
PULL_OHMS = 1e6
EDGE = 10e-12
EDGE_START = 1e-9
# each pull is held for this many time constants, and the level it ends at is the settled level
HOLD_TAUS = 20
# the level a quarter of the hold earlier must agree with the settled level within SETTLE_LIMIT
EARLY_SHARE = 0.25
# 800 steps per time constant moved no distance by more than 1e-5 of the swing
STEPS_PER_TAU = 400
SETTLE_LIMIT = 1e-3
# the option line of the disable arcs, which also leave the driver off. The maximum step stays the
# pull's own (STEPS_PER_TAU).
FAMILY = "disable"
EXPECTED_CPU_S = 10.0
# both bounds are a tenth of the swing
BOUND = 0.1

LEVELS = (0, 1)
PULLS = ("rise", "fall")
QUANTITIES = ("start_low", "rise_level", "high_early", "settled_high", "fall_level", "low_early", "settled_low")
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
vc2p_en c2p_en 0 {{ c2p_en | spice }}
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
meas tran high_early find v(pad) at={{ high_early | spice }}
meas tran settled_high find v(pad) at={{ fall_start | spice }}
meas tran fall_level find v(pad) at={{ fall_check | spice }}
meas tran low_early find v(pad) at={{ low_early | spice }}
meas tran settled_low find v(pad) at={{ low_settled | spice }}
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
class PadCurve:
    """Greatest incremental pad capacitance of the AC sweep, driver off, at both c2p levels."""
    cell: str
    capacitance: float
    bias: float
    level: int


def text(value):
    return str(value).strip('"')


def three_state_cells(library_text):
    """Cells of the library whose pad is three-state, checked against the cell table, each with the
    logic level of c2p_en at which its three_state string puts the pad in Z."""
    try:
        library = parse_liberty(library_text)
    except LibertyParserError as error:
        raise ZStateError(f"the library does not parse: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        if name in found:
            raise ZStateError(f"{name} is given twice")
        pads = [pin for pin in cell.get_groups("pin") if [text(arg) for arg in pin.args] == ["pad"]]
        if len(pads) > 1:
            raise ZStateError(f"{name} has {len(pads)} pad pins")
        strings = pads[0].get_attributes("three_state") if pads else []
        if len(strings) > 1:
            raise ZStateError(f"{name}/pad has {len(strings)} three_state attributes")
        three_state = bool(strings)
        expected = "enable" in CELL_FAMILIES.get(name, ())
        if three_state and not expected:
            raise ZStateError(f"{name} has a three-state pad, but the cell table gives it no enable arc")
        if expected and not three_state:
            raise ZStateError(f"{name} has an enable arc in the cell table, but its pad is not three-state")
        if three_state:
            try:
                found[name] = 0 if enable_active_high(text(strings[0]), "c2p_en") else 1
            except ThreeStateError as error:
                raise ZStateError(f"{name}/pad: {error}") from None
    if not found:
        raise ZStateError("the library holds no cell with a three-state pad")
    return found


# AC sweep

def side_pins(level, disabled, corner):
    return {"c2p_en": corner.vdd * disabled, "c2p": corner.vdd * level}


def ac_curve(cell, level, disabled, corner, netlist, folder):
    try:
        return pin_capacitance.measure_ac_curve(cell, "pad", corner, netlist, folder,
                                                side_pins(level, disabled, corner))
    except pin_capacitance.PinCapacitanceError as error:
        raise ZStateError(str(error)) from None


def greatest(cell, curves):
    """The greatest capacitance of the curves, given as {level: (biases, capacitances)}."""
    best = None
    for level, (biases, capacitances) in sorted(curves.items()):
        biases, capacitances = np.asarray(biases, dtype=float), np.asarray(capacitances, dtype=float)
        if capacitances.size == 0 or biases.shape != capacitances.shape:
            raise ZStateError(f"{cell} with c2p at {level}: the AC sweep holds no usable curve")
        if not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
            raise ZStateError(f"{cell} with c2p at {level}: the AC sweep holds a capacitance that is not positive")
        index = int(np.argmax(capacitances))
        if best is None or capacitances[index] > best.capacitance:
            best = PadCurve(cell, float(capacitances[index]), float(biases[index]), level)
    if best is None:
        raise ZStateError(f"{cell}: no AC sweep")
    return best


# pull transient

def timing(capacitance):
    tau = PULL_OHMS * capacitance
    hold = HOLD_TAUS * tau
    rise_start = EDGE_START
    rise_end = rise_start + EDGE
    fall_start = rise_end + hold
    fall_end = fall_start + EDGE
    low_settled = fall_end + hold
    # both levels are read from the middle of the pull's edge
    return {
        "rise_start": rise_start,
        "rise_end": rise_end,
        "rise_check": rise_start + EDGE / 2 + predicted_time(PULL_OHMS, capacitance),
        "high_early": fall_start - EARLY_SHARE * hold,
        "fall_start": fall_start,
        "fall_end": fall_end,
        "fall_check": fall_start + EDGE / 2 + predicted_time(PULL_OHMS, capacitance),
        "low_early": low_settled - EARLY_SHARE * hold,
        "low_settled": low_settled,
        # measure's find at the last time point of a run can fall outside it by rounding
        "stop": low_settled + 10 * tau / STEPS_PER_TAU,
        "max_step": tau / STEPS_PER_TAU,
    }


def predicted_time(resistance, capacitance):
    """Time for an RC pull to come within 10 % of its rail."""
    return resistance * capacitance * math.log(10)


def point_name(cell, level):
    return NAME.sub("_", f"{cell}_c2p{level}")


def z_state_deck(cell, level, capacitance, corner, netlist, ports, disabled=0):
    """Deck of one cell with c2p at logic level 0 or 1 and c2p_en at the level that disables the
    driver, timed for the given pad capacitance."""
    missing = [port for port in ("c2p", "c2p_en", "pad") if port not in ports]
    if missing:
        raise ZStateError(f"{cell} has no port {', '.join(missing)}")
    return environment.from_string(DECK).render(
        cell=cell, name=point_name(cell, level), corner=corner, model_lines=model_lines(corner),
        netlist=Path(netlist).resolve(), ports=ports, c2p=corner.vdd * level, c2p_en=corner.vdd * disabled,
        resistance=PULL_OHMS, quantities=QUANTITIES, option_line=options.chosen(FAMILY).option_line,
        **timing(capacitance))


def distance(level, target, swing):
    """What is left of the way to the target, as a fraction of the swing."""
    return abs(target - level) / swing


def distances(values, swing, place):
    """Distances of one run: each pull from the level it settles to, and each settled level from its rail."""
    for early, settled, pull in (("high_early", "settled_high", "rising"), ("low_early", "settled_low", "falling")):
        moved = distance(values[early], values[settled], swing)
        if moved > SETTLE_LIMIT:
            raise ZStateError(f"{place}: the pad moves {moved:.4g} of the swing in the last quarter of the "
                              f"{pull} pull's hold, so it has not settled")
    start = distance(values["start_low"], values["settled_low"], swing)
    if start > SETTLE_LIMIT:
        raise ZStateError(f"{place}: the pad starts {start:.4g} of the swing from the level the falling pull "
                          f"settles to")
    return {
        "rise_distance": distance(values["rise_level"], values["settled_high"], swing),
        "fall_distance": distance(values["fall_level"], values["settled_low"], swing),
        "settled_high_distance": distance(values["settled_high"], swing, swing),
        "settled_low_distance": distance(values["settled_low"], 0.0, swing),
    }


def worst(figures, suffixes=("rise_distance", "fall_distance")):
    """The greatest of the figures whose names end in one of the suffixes."""
    picked = [value for name, value in figures.items() if name.endswith(suffixes)]
    if not picked:
        raise ZStateError(f"no {' or '.join(suffixes)} was measured")
    values = np.array(picked, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ZStateError("a distance is not a finite number")
    return float(values.max())


def run_one(cell, level, capacitance, corner, netlist, folder, ports, disabled=0):
    name = point_name(cell, level)
    deck = z_state_deck(cell, level, capacitance, corner, netlist, ports, disabled)
    result = run_deck(deck, folder, EXPECTED_CPU_S, {name: [f"{name}_{quantity}" for quantity in QUANTITIES]})
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in result.point_failures.items()]
        raise ZStateError(f"run in {folder} failed: {'; '.join(problems)}")
    values = {quantity: result.values[name][f"{name}_{quantity}"] for quantity in QUANTITIES}
    found = distances(values, corner.iovdd, f"{cell} with c2p at {level}")
    return {f"{name}_{key}": value for key, value in found.items()}


def measure(cells, corner, netlist, folder):
    """Greatest AC capacitance per cell, then the distances per cell, c2p level and pull; cells maps
    each cell to the logic level of c2p_en that disables its driver."""
    folder = Path(folder)
    owners = [(cell, level) for cell in cells for level in LEVELS]
    curves = run_pool([(ac_curve, (cell, level, cells[cell], corner, netlist,
                                   folder / f"{point_name(cell, level)}_ac"))
                       for cell, level in owners])
    by_cell = {}
    for (cell, level), curve in zip(owners, curves):
        by_cell.setdefault(cell, {})[level] = curve
    pads = {cell: greatest(cell, by_cell[cell]) for cell in cells}

    jobs = [(run_one, (cell, level, pads[cell].capacitance, corner, netlist, folder / point_name(cell, level),
                       subckt_ports_cached(cell), cells[cell]))
            for cell, level in owners]
    figures = {}
    for found in run_pool(jobs):
        figures.update(found)
    return pads, figures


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
    try:
        corner = get_corner(arguments.corner)
        library_text = Path(arguments.lib).read_text()
        same_circuit(library_text, Path(arguments.netlist).read_text())
        cells = three_state_cells(library_text)
        pads, figures = measure(cells, corner, arguments.netlist, run_folder(arguments.out))
        worst_distance = worst(figures)
        worst_settled = worst(figures, ("settled_high_distance", "settled_low_distance"))
    except (ZStateError, KitCompareError, CornerError, OSError) as error:
        print(f"z_state: {error}", file=sys.stderr)
        return 1
    print(f"pull of {PULL_OHMS / 1e6:g} MOhm, levels read R C ln 10 after the middle of each edge, with C the "
          f"greatest AC pad capacitance of the sweep at both c2p levels, driver off")
    for pad in pads.values():
        print(f"{pad.cell} pad: greatest {pad.capacitance * 1e12:.6g} pF at {pad.bias:.3g} V with c2p at {pad.level}, "
              f"R C ln 10 = {predicted_time(PULL_OHMS, pad.capacitance) * 1e6:.4g} us")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    print(f"worst_distance = {worst_distance:.6f}")
    print(f"worst_settled = {worst_settled:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
