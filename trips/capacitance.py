from dataclasses import dataclass
from pathlib import Path

from trips import options
from trips.cells import subckt_ports_cached
from trips.decks import environment, model_lines, swing
from trips.ngspice import run_deck

RAMP = 3e-9
EDGE_START = 1e-9
# The core inputs of the three-state cells draw a tail that falls about as 1/t, because the node
# between the series transistors of the gate decoder keeps moving below threshold, so no hold reaches
# a steady current. Each edge's charge is counted over its ramp and this window only, and the
# leakage comes from an operating point at each level.
WINDOW = 5e-9
EXPECTED_CPU_S = 2.0
BALANCE_LIMIT = 1e-2
# legitimate runs draw at most 12.4 nA at either level, a driver that is on at least 2.2 mA
DC_PATH_LIMIT = 1e-6
# distance of an output from its transient level, as a share of its swing
STATE_LIMIT = 0.5

LEVELS = ("low", "high")
SUPPLIES = ("vss", "vdd", "iovss", "iovdd")
CORE_INPUTS = ("c2p", "c2p_en")


class CapacitanceError(RuntimeError):
    pass


class OppositeCharges(CapacitanceError):
    """The two edges moved charge of opposite sign, as a driver that holds the pin makes them."""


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
    cycle_fall = cycle_rise + RAMP + WINDOW
    rise_start = cycle_fall + RAMP + WINDOW
    rise_end = rise_start + RAMP
    fall_start = rise_end + WINDOW
    fall_end = fall_start + RAMP
    times = {
        "cycle_rise": cycle_rise,
        "cycle_high": cycle_rise + RAMP,
        "cycle_fall": cycle_fall,
        "cycle_low": cycle_fall + RAMP,
        "rise_start": rise_start,
        "rise_end": rise_end,
        "fall_start": fall_start,
        "fall_end": fall_end,
        "stop": fall_end + WINDOW,
    }
    return {name: round(value, 15) for name, value in times.items()}


def quantities(compared=None):
    """Names a run prints: the edge integrals, the DC current at each level, and the compared outputs."""
    names = ["rise_integral", "fall_integral"] + [f"{level}_dc" for level in LEVELS]
    for level, outputs in (compared or {}).items():
        names += [f"{output}_{level}_{kind}" for output in outputs for kind in ("op", "tran")]
    return names


def capacitance_deck(instance, pin, level, corner, netlist, side_pins=None, name="pin", title=None,
                     option_set=None, compared=None):
    """Deck that ramps pin from 0 V to level and back; instance holds the device under test.

    compared maps "low" and "high" to the outputs whose operating point is checked against the transient.
    """
    option_set = option_set or options.CAPACITANCE
    template = environment.get_template("capacitance.sp.j2")
    return template.render(
        title=title or pin, name=name, instance=instance, pin=pin, swing=level, corner=corner,
        model_lines=model_lines(corner), netlist=Path(netlist).resolve(), side_pins=side_pins or {},
        option_line=option_set.option_line, max_step=option_set.max_step(RAMP),
        levels={"low": 0, "high": level}, compared=compared or {}, **timing())


def edge_charges(values):
    """Charge into the pin on the rising and the falling edge, leakage removed."""
    # the leakage is interpolated across the ramp, because subtracting the pre-edge current alone
    # would count a level-dependent leakage as charge
    low, high = values["low_dc"], values["high_dc"]
    rise = values["rise_integral"] - (low + high) / 2 * RAMP - high * WINDOW
    fall = (low + high) / 2 * RAMP + low * WINDOW - values["fall_integral"]
    return rise, fall


def check_dc_path(currents, folder):
    """Refuses a pin whose DC current at any level is past the limit, a driver that holds it."""
    past = [f"{currents[level]:.4g} A at its {level} level" for level in LEVELS
            if abs(currents[level]) > DC_PATH_LIMIT]
    if past:
        raise CapacitanceError(f"pin draws {' and '.join(past)} at the operating point, a DC path past "
                               f"{DC_PATH_LIMIT:g} A (runs in {folder})")


def check_states(values, compared, folder):
    """Refuses an operating point that lies in another logic state than the transient."""
    for level, outputs in compared.items():
        for output, output_swing in outputs.items():
            operating = values[f"{output}_{level}_op"]
            transient = values[f"{output}_{level}_tran"]
            if abs(operating - transient) > STATE_LIMIT * output_swing:
                raise CapacitanceError(
                    f"operating point at the {level} level has {output} at {operating:.4g} V against "
                    f"{transient:.4g} V in the transient, past half its {output_swing:g} V swing (runs in {folder})")


def judged_charges(values, folder, compared=None):
    """Edge charges of a run, refused where they cannot be a capacitance."""
    rise, fall = edge_charges(values)
    if rise <= 0 or fall <= 0:
        # a window outside the run integrates to 0, and the leakage subtracted from it leaves a sliver
        # of the other sign, so only two charges of comparable size mean a driver that is on
        opposite = rise * fall < 0 and min(abs(rise), abs(fall)) > BALANCE_LIMIT * max(abs(rise), abs(fall))
        refusal = OppositeCharges if opposite else CapacitanceError
        raise refusal(f"edges gave charges {rise:.4g} C rising and {fall:.4g} C falling (runs in {folder})")
    check_dc_path({level: values[f"{level}_dc"] for level in LEVELS}, folder)

    # ngspice reports an integral of 0 for a window outside the run instead of failing, and the pin
    # ends where it started, so unequal edge charges mean a broken measurement
    if abs(rise - fall) > BALANCE_LIMIT * (rise + fall) / 2:
        raise CapacitanceError(f"edge charges differ: {rise:.4g} C rising, {fall:.4g} C falling (runs in {folder})")
    check_states(values, compared or {}, folder)
    return rise, fall


def printed_values(deck, name, names, folder, expected_seconds=EXPECTED_CPU_S, cache_dir=None):
    """The values names of a run prints, without their prefix name."""
    result = run_deck(deck, folder, expected_seconds, {name: [f"{name}_{quantity}" for quantity in names]},
                      cache_dir=cache_dir)
    if not result.ok:
        problems = [result.failure] if result.failure else []
        problems += [f"{point}: {message}" for point, message in result.point_failures.items()]
        raise CapacitanceError(f"run failed: {'; '.join(problems)} (runs in {folder})")
    return {quantity: result.values[name][f"{name}_{quantity}"] for quantity in names}


def run_values(deck, name, folder, cache_dir=None, compared=None):
    """Printed values of a capacitance run, without their names' prefix."""
    return printed_values(deck, name, quantities(compared), folder, cache_dir=cache_dir)


def run_capacitance(deck, name, level, folder, cache_dir=None, compared=None):
    values = run_values(deck, name, folder, cache_dir, compared)
    rise, fall = judged_charges(values, folder, compared)
    return PinCapacitance.from_edges(rise / level, fall / level)


def measure_instance(instance, pin, level, corner, netlist, folder, side_pins=None, cache_dir=None,
                     name="pin", title=None, compared=None):
    deck = capacitance_deck(instance, pin, level, corner, netlist, side_pins, name, title, compared=compared)
    return run_capacitance(deck, name, level, folder, cache_dir, compared)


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


def driven_outputs(cell, pin, side_pins, corner):
    """Per level of the pin, the cell's outputs that are driven, with their swings."""
    # the level shifters hold latches, and one whose state reaches no driven output is not compared
    ports = subckt_ports_cached(cell)
    compared = {}
    for level, value in zip(LEVELS, (0, swing(corner, pin))):
        state = {**side_pins, pin: value}
        driver_on = pin != "pad" and ("c2p_en" not in ports or state["c2p_en"] > corner.vdd / 2)
        outputs = []
        if "p2c" in ports and (pin == "pad" or driver_on):
            outputs.append("p2c")
        if driver_on:
            outputs.append("pad")
        compared[level] = {output: swing(corner, output) for output in outputs}
    return compared


def measure_pin_capacitance(cell, pin, corner, netlist, folder, side_pins=None, cache_dir=None):
    """Rise, fall and mean capacitance of one input pin, in farads."""
    side_pins = dict(side_pins or {})
    instance = cell_instance(cell, pin, side_pins)
    return measure_instance(instance, pin, swing(corner, pin), corner, netlist, folder, side_pins,
                            cache_dir, name=pin, title=f"{cell} {pin}",
                            compared=driven_outputs(cell, pin, side_pins, corner))
