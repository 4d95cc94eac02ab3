import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from trips import cells as cell_table
from trips import kit, options
from trips.capacitance import (
    CORE_INPUTS,
    RAMP,
    WINDOW,
    CapacitanceError,
    capacitance_deck,
    cell_instance,
    driven_outputs,
    edge_charges,
    judged_charges,
    printed_values,
    run_values,
    timing,
)
from trips.cli import side_levels
from trips.corners import CornerError, get_corner
from trips.decks import environment, model_lines, stop_time, swing
from trips.netlist import build_netlists
from trips.ngspice import run_pool

# At cold-start the c2p_en current of sg13g2_IOPadTriOut4mA with c2p low stays off its DC value
# for about 1 ms after the falling edge, and every current after a rising edge settles within
# 0.1 ms. The transient current at the high level ends up to four steps of 2.2e-16 A off the
# operating point's, a rounding floor whose charge grows with the hold, so the high hold is shorter.
HOLDS = {"low": 5e-3, "high": 0.5e-3}
MAX_STEP = 1e-6
# The source carries corners at the capacitance deck's step along every ramp, and at a spacing of
# 5 % of the time since the ramp's end over each hold. ngspice takes a step at every corner, so the
# step follows the tail while the tran line's maximum step stays coarse. Without the corners, the
# 20 us tail of c2p (c2p_en high) at nominal came out 7 % short at a 50 ns maximum step and still
# 0.4 % short at 0.5 ns, and the windows 0.2 % off the capacitance deck's.
CORNER_SPACING = options.CAPACITANCE.max_step(RAMP)
CORNER_GROWTH = 1.05
EXPECTED_CPU_S = 12.0
AGREEMENT_LIMIT = 5e-3
RESIDUAL_LIMIT = 1e-2
# c2p_en with c2p high has next to no tail, so the residual is judged against at least this share
# of the window, which keeps every share within 0.01 % of the window
TAIL_FLOOR = 1e-2

EDGES = ("rise", "fall")
# level that each edge is held at
HELD = {"rise": "high", "fall": "low"}
QUANTITIES = ("rise_integral", "fall_integral", "low_dc", "high_dc", "rise_tail", "fall_tail", "high_left",
              "low_left")


class ChargeTailError(CapacitanceError):
    pass


@dataclass(frozen=True)
class EdgeTail:
    # window charge of the capacitance deck, and of the long deck
    window: float
    long_window: float
    tail: float
    # charge that the current left at the end of the hold would carry over one more hold, as a
    # share of the tail or of TAIL_FLOOR of the window, whichever is larger
    residual: float

    @property
    def share(self):
        return self.tail / self.window


def tail_timing(holds=HOLDS, max_step=MAX_STEP):
    """Edges and measure limits of the long deck.

    The measured falling edge is held low, which brings the cell back to its operating point, and
    the cycle and the rising edge are then played again and held high.
    """
    first = timing()
    again = first["fall_end"] + holds["low"]
    rise_end = first["rise_end"] + again
    times = {
        "fall_start": first["fall_start"],
        "fall_end": first["fall_end"],
        "fall_window_end": first["fall_end"] + WINDOW,
        "fall_hold_end": again,
        "rise_start": first["rise_start"] + again,
        "rise_end": rise_end,
        "rise_window_end": rise_end + WINDOW,
        "rise_hold_end": rise_end + holds["high"],
        "stop": stop_time(rise_end, holds["high"], max_step),
    }
    return {name: round(value, 15) for name, value in times.items()}


def ramp(start, end, low, high):
    count = max(1, round((end - start) / CORNER_SPACING))
    return [(start + (end - start) * index / count, low + (high - low) * index / count) for index in range(count + 1)]


def held(start, level, hold):
    corners, delay = [], CORNER_SPACING
    while delay * CORNER_GROWTH < hold:
        corners.append((start + delay, level))
        delay *= CORNER_GROWTH
    return corners + [(start + hold, level)]


def source_wave(level, holds=HOLDS):
    """Corners of the pin source: the capacitance deck's cycle and edges, then the two holds."""
    times = timing()
    cycle = (ramp(times["cycle_rise"], times["cycle_high"], 0, level)
             + ramp(times["cycle_fall"], times["cycle_low"], level, 0)
             + ramp(times["rise_start"], times["rise_end"], 0, level))
    wave = [(0.0, 0)] + cycle + ramp(times["fall_start"], times["fall_end"], level, 0)
    wave += held(times["fall_end"], 0, holds["low"])
    again = times["fall_end"] + holds["low"]
    wave += [(time + again, value) for time, value in cycle]
    wave += held(times["rise_end"] + again, level, holds["high"])
    return [(round(time, 15), value) for time, value in wave]


def tail_deck(instance, pin, level, corner, netlist, side_pins=None, name="pin", title=None, holds=HOLDS,
              max_step=MAX_STEP):
    """Deck that plays the capacitance deck's edges and holds each measured one at its level for
    holds[level]."""
    short = [f"{hold:g} s at the {level} level" for level, hold in holds.items() if hold <= WINDOW]
    if short:
        raise ValueError(f"a hold of {' and '.join(short)} ends inside the {WINDOW:g} s window")
    template = environment.get_template("charge_tail.sp.j2")
    return template.render(
        title=title or pin, name=name, instance=instance, pin=pin, corner=corner,
        model_lines=model_lines(corner), netlist=Path(netlist).resolve(), side_pins=side_pins or {},
        wave=source_wave(level, holds), option_line=options.CAPACITANCE.option_line, step=CORNER_SPACING,
        max_step=max_step, levels={"low": 0, "high": level}, **tail_timing(holds, max_step))


def tail_values(deck, name, folder):
    """Printed values of a long run, without their names' prefix."""
    try:
        return printed_values(deck, name, QUANTITIES, folder, EXPECTED_CPU_S)
    except CapacitanceError as error:
        raise ChargeTailError(f"long {error}") from error


def edge_tails(values, holds, windows, folder):
    """Tail of each edge from the window's end to the end of its hold, over the capacitance deck's windows."""
    long_windows = dict(zip(EDGES, edge_charges(values)))
    found = {}
    for edge in EDGES:
        level = HELD[edge]
        window, long_window, tail = windows[edge], long_windows[edge], values[f"{edge}_tail"]
        left = values[f"{level}_left"]
        if tail == 0:
            raise ChargeTailError(f"{edge} tail is exactly zero, so its integral did not run (runs in {folder})")

        # a tail that goes on also moves the second rising edge off the capacitance deck's
        size = max(abs(tail), TAIL_FLOOR * abs(window))
        residual = abs(left * holds[level]) / size
        if residual > RESIDUAL_LIMIT:
            raise ChargeTailError(
                f"{edge} tail of {tail * 1e15:.4g} fC has not ended: {left:.4g} A off the DC current after "
                f"{holds[level]:g} s, which would carry {residual:.2%} of {size * 1e15:.4g} fC over another hold "
                f"(runs in {folder})")
        if abs(long_window - window) > AGREEMENT_LIMIT * abs(window):
            raise ChargeTailError(
                f"{edge} window of the long run is {long_window * 1e15:.5g} fC against {window * 1e15:.5g} fC "
                f"of the capacitance run, more than {AGREEMENT_LIMIT:.1%} apart (runs in {folder})")
        found[edge] = EdgeTail(window, long_window, tail, residual)
    return found


def measured_tails(deck, name, holds, windows, folder):
    return edge_tails(tail_values(deck, name, folder), holds, windows, folder)


def window_charges(instance, pin, level, corner, netlist, side_pins, title, compared, folder):
    """Rising and falling charge of the capacitance deck, refused as trips.capacitance refuses them."""
    deck = capacitance_deck(instance, pin, level, corner, netlist, side_pins, name=pin, title=title,
                            compared=compared)
    try:
        values = run_values(deck, pin, folder, compared=compared)
        return dict(zip(EDGES, judged_charges(values, folder, compared)))
    except CapacitanceError as error:
        raise ChargeTailError(f"capacitance run refused: {error}") from error


def tail_shares(cell, pin, side_pins, corner, netlist, folder):
    """Rising and falling tail of one core input, each over the window charge of the capacitance run."""
    side_pins = dict(side_pins)
    folder = Path(folder)
    instance = cell_instance(cell, pin, side_pins)
    level = swing(corner, pin)
    title = f"{cell} {pin}"
    compared = driven_outputs(cell, pin, side_pins, corner)
    windows = window_charges(instance, pin, level, corner, netlist, side_pins, title, compared, folder / "window")
    deck = tail_deck(instance, pin, level, corner, netlist, side_pins, name=pin, title=title, holds=HOLDS,
                     max_step=MAX_STEP)
    return measured_tails(deck, pin, HOLDS, windows, folder / "tail")


def core_cases(cell, corner):
    pins = [pin for pin in cell_table.capacitance_pins(cell) if pin in CORE_INPUTS]
    return [(pin, label, levels) for pin in pins for label, levels in side_levels(cell, pin, corner).items()]


def measured_case(cell, pin, levels, corner, netlist, folder):
    try:
        return tail_shares(cell, pin, levels, corner, netlist, folder)
    except ChargeTailError as error:
        return error


def describe(name, edge, found):
    femto = 1e15
    return (f"{name} {edge} window {found.window * femto:.4f} fC tail {found.tail * femto:.5f} fC "
            f"share {100 * found.share:.3f} % residual {100 * found.residual:.4f} % "
            f"long window {found.long_window * femto:.4f} fC")


def worst_share(found):
    """The greatest share by size and its case, from (case, EdgeTail) pairs; the first of equal ones."""
    case, tail = max(found, key=lambda item: abs(item[1].share))
    return tail.share, case


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-charge-tail")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--corners-file", type=Path)
    parser.add_argument("--cell", required=True, choices=list(cell_table.CELL_FAMILIES))
    parser.add_argument("--build", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        corner = get_corner(arguments.corner, arguments.corners_file)
        build = arguments.build.resolve()
        _, netlist = build_netlists(kit.netlist_path(), build)
    except (CornerError, kit.KitError, OSError) as error:
        print(f"charge tail: {error}", file=sys.stderr)
        return 2

    cell = arguments.cell
    cases = core_cases(cell, corner)
    if not cases:
        print(f"charge tail: {cell} has no core input", file=sys.stderr)
        return 2
    out = build / "charge_tail" / corner.name / cell
    jobs = [(measured_case, (cell, pin, levels, corner, netlist, out / "_".join(filter(None, (pin, label)))))
            for pin, label, levels in cases]
    results = run_pool(jobs, workers=len(jobs))

    found, failed = [], []
    for (pin, label, _), result in zip(cases, results):
        name = f"{cell} {pin} {label or '-'}"
        if isinstance(result, ChargeTailError):
            failed.append(f"{name}: {' '.join(str(result).splitlines())}")
            continue
        for edge in EDGES:
            print(describe(name, edge, result[edge]))
            found.append((f"{name} {edge}", result[edge]))
    for line in failed:
        print(f"charge tail: {line}", file=sys.stderr)
    if failed:
        return 1
    share, case = worst_share(found)
    print(f"worst share at {corner.name} {100 * share:.3f} % ({case})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
