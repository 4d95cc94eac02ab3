from dataclasses import dataclass
from pathlib import Path

from trips import options
from trips.cells import subckt_ports_cached
from trips.decks import environment, model_lines, swing
from trips.ngspice import run_deck

RAMP = 3e-9
EDGE_START = 1e-9
SETTLE = 5e-9
STEADY_WINDOW = 0.5e-9
EXPECTED_CPU_S = 2.0
SETTLE_LIMIT = 1e-3
BALANCE_LIMIT = 1e-2

QUANTITIES = ("steady_low", "steady_high", "end_low", "late_low", "rise_integral", "fall_integral")
SUPPLIES = ("vss", "vdd", "iovss", "iovdd")
CORE_INPUTS = ("c2p", "c2p_en")


class CapacitanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class PinCapacitance:
    rise: float
    fall: float
    mean: float

    @classmethod
    def from_edges(cls, rise, fall):
        return cls(rise, fall, (rise + fall) / 2)


def timing():
    # one cycle before the measured one leaves the inner nodes of the gates where later cycles
    # leave them, while the operating point can hold them elsewhere
    cycle_rise = EDGE_START
    cycle_fall = cycle_rise + RAMP + SETTLE
    rise_start = cycle_fall + RAMP + SETTLE
    rise_end = rise_start + RAMP
    fall_start = rise_end + SETTLE
    fall_end = fall_start + RAMP
    fall_window_end = fall_end + SETTLE
    # a second low hold shows a current still settling, which the first cycle would otherwise hide
    # by leaving the same tail before the measured rising edge
    stop = fall_window_end + SETTLE
    times = {
        "cycle_rise": cycle_rise,
        "cycle_high": cycle_rise + RAMP,
        "cycle_fall": cycle_fall,
        "cycle_low": cycle_fall + RAMP,
        "rise_start": rise_start,
        "rise_end": rise_end,
        "fall_start": fall_start,
        "fall_end": fall_end,
        "fall_window_end": fall_window_end,
        "stop": stop,
        "steady_low_start": rise_start - STEADY_WINDOW,
        "steady_high_start": fall_start - STEADY_WINDOW,
        "end_low_start": fall_window_end - STEADY_WINDOW,
        "late_low_start": stop - STEADY_WINDOW,
    }
    return {name: round(value, 15) for name, value in times.items()}


def capacitance_deck(instance, pin, level, corner, netlist, side_pins=None, name="pin", title=None,
                     option_set=None):
    """Deck that ramps pin from 0 V to level and back; instance holds the device under test."""
    option_set = option_set or options.CAPACITANCE
    template = environment.get_template("capacitance.sp.j2")
    return template.render(
        title=title or pin, name=name, instance=instance, pin=pin, swing=level, corner=corner,
        model_lines=model_lines(corner), netlist=Path(netlist).resolve(), side_pins=side_pins or {},
        option_line=option_set.option_line, max_step=option_set.max_step(RAMP), quantities=QUANTITIES,
        **timing())


def edge_charges(values):
    """Charge into the pin on the rising and the falling edge, leakage removed."""
    # leakage is taken as the steady current at each level and interpolated across the ramp,
    # because subtracting the pre-edge current alone would count a level-dependent leakage as charge
    low, high = values["steady_low"], values["steady_high"]
    rise = values["rise_integral"] - (low + high) / 2 * RAMP - high * SETTLE
    fall = (low + high) / 2 * RAMP + low * SETTLE - values["fall_integral"]
    drift = max(abs(values["end_low"] - low), abs(values["late_low"] - values["end_low"])) * SETTLE
    return rise, fall, drift


def run_capacitance(deck, name, level, folder, cache_dir=None):
    expected = [f"{name}_{quantity}" for quantity in QUANTITIES]
    result = run_deck(deck, folder, EXPECTED_CPU_S, {name: expected}, cache_dir=cache_dir)
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in result.point_failures.items()]
        raise CapacitanceError(f"capacitance run in {folder} failed: {'; '.join(problems)}")

    values = {quantity: result.values[name][f"{name}_{quantity}"] for quantity in QUANTITIES}
    rise, fall = judged_charges(values, folder)
    return PinCapacitance.from_edges(rise / level, fall / level)


def judged_charges(values, folder):
    """Edge charges of a run, refused where they cannot be a capacitance."""
    rise, fall, drift = edge_charges(values)
    if rise <= 0 or fall <= 0:
        raise CapacitanceError(f"capacitance run in {folder} gave charges {rise:.4g} C and {fall:.4g} C")
    if drift > SETTLE_LIMIT * fall:
        raise CapacitanceError(f"pin current in {folder} has not returned to its leakage after the falling edge")

    # ngspice reports an integral of 0 for a window outside the run instead of failing, and the pin
    # ends where it started, so unequal edge charges mean a broken measurement
    if abs(rise - fall) > BALANCE_LIMIT * (rise + fall) / 2:
        raise CapacitanceError(f"edge charges in {folder} differ: {rise:.4g} C rising, {fall:.4g} C falling")
    return rise, fall


def measure_instance(instance, pin, level, corner, netlist, folder, side_pins=None, cache_dir=None,
                     name="pin", title=None):
    deck = capacitance_deck(instance, pin, level, corner, netlist, side_pins, name, title)
    return run_capacitance(deck, name, level, folder, cache_dir)


def cell_instance(cell, pin, side_pins):
    ports = subckt_ports_cached(cell)
    if pin not in ports or pin in SUPPLIES:
        raise ValueError(f"{cell} has no signal pin {pin}")
    wrong = sorted(name for name in side_pins if name not in ports or name in SUPPLIES or name == pin)
    if wrong:
        raise ValueError(f"{cell}: {', '.join(wrong)} cannot be held as side pins of {pin}")
    floating = [port for port in ports if port in CORE_INPUTS and port != pin and port not in side_pins]
    if floating:
        raise ValueError(f"{cell}: {', '.join(floating)} needs a level in side_pins")
    return f"xdut {' '.join(ports)} {cell}"


def measure_pin_capacitance(cell, pin, corner, netlist, folder, side_pins=None, cache_dir=None):
    """Rise, fall and mean capacitance of one input pin, in farads."""
    side_pins = dict(side_pins or {})
    instance = cell_instance(cell, pin, side_pins)
    return measure_instance(instance, pin, swing(corner, pin), corner, netlist, folder, side_pins,
                            cache_dir, name=pin, title=f"{cell} {pin}")
