import math
from dataclasses import dataclass

from jinja2 import Environment, PackageLoader, StrictUndefined

from trips.kit import kit_root

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SETTLE_NAMES = ("settled_high", "settled_low")

# the floor of the maximum step per family, at which first-try completion and accuracy were
# measured ("Measurement method", section Time step)
STEP_FLOOR = {
    "drive": 5e-12,
    "receive": 2e-12,
}
# maximum step over the smaller of the input slew and the expected output transition; 0.025
# missed the one-fifth step check on the slowest drive point, 0.015 passed all ten
STEP_FACTOR = 0.015

# starting hold of the pilot points: base plus a share per farad of load plus one ramp
SETTLE = {
    "drive": (3e-9, 0.6e3),
    "receive": (2e-9, 4e3),
}
# time constants of settle after the expected delay; a single pole needs 6.9 to reach 0.1 %, and
# 4.6 left 0.078 % of the swing that moved a delay by 0.083 % ("Design review findings", R4)
SETTLE_TAUS = 9.2
EDGE_START = 0.1e-9
STOP_PHASE = 0.25


def point_step(family, slew, transition):
    """Maximum step of a point, never below the family's floor."""
    return max(STEP_FLOOR[family], STEP_FACTOR * min(slew, transition))


def point_hold(slew, delay, transition):
    """Hold after each input ramp: one ramp, the expected delay and the settle of the slower edge."""
    tau = transition / math.log(9)
    return slew / 0.8 + max(delay, 0.0) + SETTLE_TAUS * tau


def start_hold(family, slew, load):
    base, per_farad = SETTLE[family]
    return base + per_farad * load + slew / 0.8


def spice_number(value):
    """Nine digits, so a time is written as 2.17927e-08 and not as 2.1792700000000002e-08."""
    return f"{value:.9g}"


environment = Environment(
    loader=PackageLoader("trips", "templates"),
    undefined=StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
environment.filters["spice"] = spice_number


def model_lines(corner):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} {corner.mos_section}",
        f".lib {models / 'cornerMOShv.lib'} {corner.mos_section}",
        f".lib {models / 'cornerRES.lib'} {corner.res}",
        f".lib {models / 'cornerCAP.lib'} {corner.cap}",
        f".lib {models / 'cornerHBT.lib'} {corner.hbt}",
        f".lib {models / 'cornerDIO.lib'} {corner.dio}",
        f".include {models / 'sg13g2_bondpad.lib'}",
    ]


@dataclass(frozen=True)
class Point:
    name: str
    slew: float
    load: float
    max_step: float
    edge_shift: float = 0.0
    hold: float | None = None

    def timing_hold(self, family):
        return self.hold if self.hold is not None else start_hold(family, self.slew, self.load)

    def timing(self, family):
        ramp = self.slew / 0.8
        hold = self.timing_hold(family)
        rise_start = EDGE_START + self.edge_shift
        rise_end = rise_start + ramp
        fall_start = rise_end + hold
        fall_end = float(spice_number(fall_start + ramp))
        # ngspice stops with "timestep too small" at the stop time when the stop lies a whole number
        # of maximum steps and a half after the last input corner, so it is placed a quarter past
        stop = fall_end + (math.floor(hold / self.max_step) + STOP_PHASE) * self.max_step
        return {
            "rise_start": rise_start,
            "rise_end": rise_end,
            "fall_start": fall_start,
            "fall_end": fall_end,
            "settle_check": fall_end + 0.99 * hold,
            "stop": stop,
        }


def point_expected(point_name):
    return [f"{point_name}_{name}" for name in QUANTITIES + SETTLE_NAMES]


def swing(corner, pin):
    return corner.iovdd if pin == "pad" else corner.vdd


def transition_deck(arc, corner, netlist, ports, points):
    """Deck text for one arc at one corner; points hold slew and load in seconds and farads."""
    side_pins = {}
    if "c2p_en" in ports and arc.family == "drive":
        side_pins["c2p_en"] = corner.vdd
    if "c2p_en" in ports and arc.family == "receive":
        side_pins["c2p_en"] = 0
    if "c2p" in ports and arc.family == "receive":
        side_pins["c2p"] = 0
    rendered = []
    for point in points:
        timing = point.timing(arc.family)
        rendered.append({"name": point.name, "load": point.load, "max_step": point.max_step,
                         **timing})
    template = environment.get_template("transition.sp.j2")
    return template.render(
        cell=arc.cell, family=arc.family, related_pin=arc.related_pin, pin=arc.pin,
        corner=corner, model_lines=model_lines(corner), netlist=netlist, ports=ports,
        side_pins=side_pins, in_swing=swing(corner, arc.related_pin),
        out_swing=swing(corner, arc.pin), points=rendered)
