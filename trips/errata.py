import argparse
import sys
from pathlib import Path

import numpy as np

from trips import kit, options
from trips.cells import make_arc, subckt_ports_cached
from trips.characterise import POINT_SECONDS
from trips.corners import get_corner
from trips.decks import EDGE_START, SETTLE, model_lines, swing
from trips.netlist import build_netlist
from trips.ngspice import run_deck, run_pool

CORNER = get_corner("nominal")
VDD = CORNER.vdd
IOVDD = CORNER.iovdd

DELAY_BOUND = 1e-3
CAPACITANCE_BOUND = 1e-2
WORKERS = 3
AC_FREQUENCY = 1e6
BIAS_STEP = 0.1

# with the kit cards the drive run stops with "timestep too small" about 1.8 ns after the c2p
# ramp, when ngate settles low; the window ends the run after the pad edge and before that
DRIVE_WINDOW = 1.7e-9


def grid(arc):
    """The kit's grid of an arc at the corner, in seconds and farads."""
    return kit.arc_grid(kit.read_kit_library(kit.kit_library_path(CORNER).path), arc)


DRIVE = make_arc("sg13g2_IOPadOut16mA", "drive")
RECEIVE = make_arc("sg13g2_IOPadIn", "receive")


# deck parts

def preamble(title, netlist):
    return [f"* {title}", *model_lines(CORNER), f".temp {CORNER.temperature}", f".include {netlist}", ""]


def supplies(cell):
    return [
        f"xdut {' '.join(subckt_ports_cached(cell))} {cell}",
        "vvss vss 0 0",
        f"vvdd vdd 0 {VDD}",
        "viovss iovss 0 0",
        f"viovdd iovdd 0 {IOVDD}",
    ]


def control(lines, option_set):
    return ["", option_set.option_line, "", ".control", "set num_threads=1", *lines, "quit", ".endc", ".end", ""]


# transitions

def edge_times(arc, slew, load):
    ramp = slew / 0.8
    base, per_farad = SETTLE[arc.family]
    hold = base + per_farad * load + ramp
    rise = EDGE_START
    fall = rise + ramp + hold
    return ramp, hold, rise, fall


def transition_deck(arc, netlist, slew, load, edges=("rise", "fall"), window=None):
    ramp, hold, rise, fall = edge_times(arc, slew, load)
    if window is not None:
        hold = window
    high = swing(CORNER, arc.related_pin)
    option_set = options.chosen(arc.family)
    max_step = option_set.max_step(slew)
    if edges == ("rise",):
        wave = f"0 0 {rise:.6g} 0 {rise + ramp:.6g} {high}"
        stop = rise + ramp + hold
    elif edges == ("fall",):
        wave = f"0 {high} {rise:.6g} {high} {rise + ramp:.6g} 0"
        stop = rise + ramp + hold
    else:
        wave = f"0 0 {rise:.6g} 0 {rise + ramp:.6g} {high} {fall:.6g} {high} {fall + ramp:.6g} 0"
        stop = fall + ramp + hold
    title = f"trips errata {arc.cell} {arc.related_pin} to {arc.pin} slew {slew:.4g} load {load:.4g}"
    lines = preamble(title, netlist) + supplies(arc.cell)
    lines += [f"vin {arc.related_pin} 0 pwl({wave})", f"cload {arc.pin} 0 {load:.6g}"]

    out_swing = swing(CORNER, arc.pin)
    measures = [f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}"]
    half_in, half_out = high / 2, out_swing / 2
    low, high_out = 0.1 * out_swing, 0.9 * out_swing
    for edge in edges:
        first, last = (low, high_out) if edge == "rise" else (high_out, low)
        measures += [
            f"meas tran {edge}_delay trig v({arc.related_pin}) val={half_in:.6g} {edge}=1"
            f" targ v({arc.pin}) val={half_out:.6g} {edge}=1",
            f"meas tran {edge}_slew trig v({arc.pin}) val={first:.6g} {edge}=1"
            f" targ v({arc.pin}) val={last:.6g} {edge}=1",
            f'echo "{edge}_delay_s = $&{edge}_delay"',
            f'echo "{edge}_slew_s = $&{edge}_slew"',
        ]
    return "\n".join(lines + control(measures, option_set))


def run_transition(folder, arc, netlist, slew, load, edges=("rise", "fall"), window=None):
    deck = transition_deck(arc, netlist, slew, load, edges, window)
    name = f"{arc.cell}_{'_'.join(edges)}_{slew * 1e12:.0f}ps_{load * 1e15:.0f}fF"
    return run_deck(deck, Path(folder) / name, POINT_SECONDS[arc.family])


# pad capacitance

def bias_points():
    count = round(IOVDD / BIAS_STEP)
    return [round(index * BIAS_STEP, 6) for index in range(count + 1)]


def capacitance_deck(cell, netlist, c2p=None):
    title = f"trips errata {cell} pad capacitance" + ("" if c2p is None else f" c2p {c2p}")
    lines = preamble(title, netlist) + supplies(cell)
    lines.append("vpad pad 0 dc 0 ac 1")
    if c2p is not None:
        lines.append(f"vc2p c2p 0 {c2p}")

    steps = []
    for index, volts in enumerate(bias_points()):
        steps += [
            f"alter vpad dc = {volts}",
            "op",
            f'echo "current_{index:02d} = $&vpad#branch"',
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let cap = -imag(i(vpad)) / (2 * pi * {AC_FREQUENCY:g})",
            f'echo "cap_{index:02d} = $&cap"',
            "destroy all",
        ]
    return "\n".join(lines + control(steps, options.AC))


def mean_capacitance(values):
    caps = [values[f"cap_{index:02d}"] for index in range(len(bias_points()))]
    return float(np.trapezoid(caps, dx=BIAS_STEP)) / IOVDD


def run_capacitance(folder, cell, netlist, c2p=None):
    deck = capacitance_deck(cell, netlist, c2p)
    name = f"{cell}_cap" + ("" if c2p is None else f"_c2p{c2p:g}")
    return run_deck(deck, Path(folder) / name, 2.0)


# figures

def relative(errata, original):
    return abs(errata - original) / abs(original)


def figure_transitions(folder, netlists, points):
    """Worst relative difference of delay and slew over points that complete with the kit cards."""
    jobs = []
    for arc, slew, load, edges, window in points:
        for which, netlist in netlists.items():
            jobs.append((run_transition, (Path(folder) / which, arc, netlist, slew, load, edges, window)))
    results = run_pool(jobs, WORKERS)
    errata_values, kit_values, skipped = [], [], []
    for index in range(len(points)):
        errata, original = results[2 * index], results[2 * index + 1]
        if not errata.ok:
            return None, len(errata_values), [f"errata run failed: {errata.folder}: {errata.failure}"]
        if not original.ok:
            skipped.append(f"{original.folder.name}: {original.failure}")
            continue
        for key, value in errata.values.items():
            if key.endswith("_s"):
                errata_values.append(value)
                kit_values.append(original.values[key])
    if not errata_values:
        return None, 0, skipped
    return float(np.max(relative(np.array(errata_values), np.array(kit_values)))), len(errata_values), skipped


def figure_capacitance(folder, netlists, cases):
    jobs = []
    for cell, c2p in cases:
        for which, netlist in netlists.items():
            jobs.append((run_capacitance, (Path(folder) / which, cell, netlist, c2p)))
    results = run_pool(jobs, WORKERS)
    rows = []
    for index, (cell, c2p) in enumerate(cases):
        errata, original = results[2 * index], results[2 * index + 1]
        if not (errata.ok and original.ok):
            failed = errata if not errata.ok else original
            rows.append((cell, c2p, None, None, None, f"{failed.folder}: {failed.failure}"))
            continue
        mean_errata, mean_original = mean_capacitance(errata.values), mean_capacitance(original.values)
        top = f"current_{len(bias_points()) - 1:02d}"
        leakage = (-errata.values[top], -original.values[top])
        rows.append((cell, c2p, mean_errata, mean_original, leakage, None))
    return rows


def report(name, value, bound, unit=""):
    verdict = "pass" if value is not None and value <= bound else "FAIL"
    shown = "no value" if value is None else f"{value:.4g}{unit}"
    print(f"{name} = {shown}  (bound {bound:g}{unit}, {verdict})")
    return verdict == "pass"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trips.errata",
                                     description="Checks the antenna diode errata against the kit cards at nominal.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default: build)")
    args = parser.parse_args(argv)

    kit_netlist = kit.netlist_path()
    errata = build_netlist(kit_netlist, args.build / "netlist" / "sg13g2_io.sp").resolve()
    # the kit cards on the same netlist otherwise, so that only the cards differ
    kit_cards = build_netlist(kit_netlist, args.build / "netlist" / "sg13g2_io_kit_cards.sp", changes={}).resolve()
    netlists = {"errata": errata, "kit": kit_cards}
    runs = args.build / "errata"
    passed = True

    # transitions that complete with the kit cards
    drive_slews, drive_loads = grid(DRIVE)
    receive_slews, receive_loads = grid(RECEIVE)
    points = [(DRIVE, slew, drive_loads[0], ("rise",), DRIVE_WINDOW) for slew in drive_slews[:3]]
    points += [(RECEIVE, receive_slews[0], load, ("rise",), None) for load in receive_loads]
    worst, compared, skipped = figure_transitions(runs / "transitions", netlists, points)
    for line in skipped:
        print(f"  kit cards did not complete: {line}")
    print(f"  {compared} delays and slews compared")
    passed &= report("transition_difference", worst, DELAY_BOUND) and compared > 0

    # pad capacitance
    cases = [("sg13g2_IOPadIn", None), ("sg13g2_IOPadOut16mA", 0.0), ("sg13g2_IOPadOut16mA", VDD)]
    rows = figure_capacitance(runs / "capacitance", netlists, cases)
    for cell, c2p, mean_errata, mean_original, leakage, failure in rows:
        label = cell + ("" if c2p is None else f"_c2p_{c2p:g}")
        if failure:
            print(f"  {label}: {failure}")
            passed &= report(f"{label}_capacitance_difference", None, CAPACITANCE_BOUND)
            continue
        print(f"  {label}: mean {mean_errata * 1e15:.2f} fF errata, {mean_original * 1e15:.2f} fF kit")
        print(f"  {label}: pad current at {IOVDD:g} V {leakage[0]:.4g} A errata, {leakage[1]:.4g} A kit")
        passed &= report(f"{label}_capacitance_difference", relative(mean_errata, mean_original), CAPACITANCE_BOUND)

    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
