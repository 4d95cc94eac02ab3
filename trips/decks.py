import math
from dataclasses import dataclass

from jinja2 import Environment, PackageLoader, StrictUndefined

from trips.kit import kit_root

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# levels printed per point for the settle checks, and the state each must show
CHECKS = {
    "drive": ("settled_high", "settled_low"),
    "receive": ("settled_high", "settled_low"),
    "enable": ("floated_low", "settled_high", "floated_high", "settled_low", "drift_low", "drift_high"),
    "disable": ("released_high", "steady_low", "released_low"),
}

# starting hold of the pilot points: base plus a share per farad of load plus one ramp
SETTLE = {
    "drive": (3e-9, 0.6e3),
    "receive": (2e-9, 4e3),
    "enable": (3e-9, 2e3),
    "disable": (4e-9, 0.0),
}
# wait between an unmeasured edge of c2p_en and the next measured one, in which the driver lets
# go of the pad or turns on into the termination; at burn-in the current of
# sg13g2_IOPadTriOut30mA into the termination still moved by 0.28 % over the last quarter of 6 ns
RELEASE = 8e-9
# c2p changes this long after c2p_en has fallen; the gate decoder blocks it once en is low
SETUP = 0.5e-9
# full ramp of the edges that only set a state up
SETUP_RAMP = 25e-12
# conductance that holds the pad at the opposite rail until just before the measured enable edge
PULL_RAMP = 0.2e-9
PULL_GAP = 0.3e-9
PULL_TIME_CONSTANT = 0.3e-9
# one value above every measured pad capacitance (236 fF, plus 6 % at burn-in), added to the load
# outside the cell
PULL_PAD_CAPACITANCE = 0.3e-12
# time constants of settle after the expected delay; a single pole needs 6.9 to reach 0.1 %, and
# 4.6 left 0.078 % of the swing that moved a delay by 0.083 % ("Design review findings", R4)
SETTLE_TAUS = 9.2
EDGE_START = 0.1e-9
STOP_PHASE = 0.25


def pull_conductance(load):
    return (load + PULL_PAD_CAPACITANCE) / PULL_TIME_CONSTANT


def point_hold(slew, delay, transition):
    """Hold after each input ramp: one ramp, the expected delay and the settle of the slower edge."""
    tau = transition / math.log(9)
    return slew / 0.8 + max(delay, 0.0) + SETTLE_TAUS * tau


def stop_time(last_corner, hold, max_step):
    """The stop of a transient that holds for hold after its last source corner."""
    # ngspice stops with "timestep too small" at the stop time when the stop lies a whole number of
    # maximum steps and a half after the last source corner, so it is placed a quarter past; a
    # maximum step longer than the hold still leaves the whole hold in the window
    return last_corner + (math.ceil(hold / max_step) + STOP_PHASE) * max_step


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
environment.globals["pull_conductance"] = pull_conductance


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
    release: float | None = None
    # the option set of the point's transient (trips.options), written before its tran line
    options: object = None
    # the smaller of the input slew and the expected output transition, which set max_step
    scale: float | None = None

    @classmethod
    def with_options(cls, name, slew, load, options, scale=None, **timing):
        """A point whose maximum step follows its option set and time scale."""
        scale = slew if scale is None else scale
        return cls(name, slew, load, options.max_step(scale), options=options, scale=scale, **timing)

    def timing_hold(self, family):
        return self.hold if self.hold is not None else start_hold(family, self.slew, self.load)

    def timing_release(self):
        return self.release if self.release is not None else RELEASE

    def stop(self, last_corner, hold):
        return stop_time(last_corner, hold, self.max_step)

    def timing(self, family):
        if family == "enable":
            return self.enable_timing()
        if family == "disable":
            return self.disable_timing()
        ramp = self.slew / 0.8
        hold = self.timing_hold(family)
        rise_start = EDGE_START + self.edge_shift
        rise_end = rise_start + ramp
        fall_start = rise_end + hold
        fall_end = float(spice_number(fall_start + ramp))
        return {
            "rise_start": rise_start,
            "rise_end": rise_end,
            "fall_start": fall_start,
            "fall_end": fall_end,
            "settle_check": fall_end + 0.99 * hold,
            "last_corner": fall_end,
            "stop": self.stop(fall_end, hold),
        }

    def enable_timing(self):
        """Z1 then Z0: each time the driver is disabled, a pull holds pad at the opposite rail while c2p
        is set, the pull lets go, and c2p_en rises with the slew.

        The pull ramps on at the disable and off ahead of the edge, so a longer release holds it longer.
        """
        ramp, hold, release = self.slew / 0.8, self.timing_hold("enable"), self.timing_release()
        first_off = EDGE_START + self.edge_shift
        first_start = first_off + release
        first_end = first_start + ramp
        second_off = first_end + hold
        second_start = second_off + release
        second_end = float(spice_number(second_start + ramp))
        return {
            "first_off": first_off,
            "first_data": first_off + SETUP,
            "first_pull_on": first_off + PULL_RAMP,
            "first_pull_release": first_start - PULL_GAP - PULL_RAMP,
            "first_pull_off": first_start - PULL_GAP,
            "first_start": first_start,
            "first_end": first_end,
            "second_off": second_off,
            "second_data": second_off + SETUP,
            "second_pull_on": second_off + PULL_RAMP,
            "second_pull_release": second_start - PULL_GAP - PULL_RAMP,
            "second_pull_off": second_start - PULL_GAP,
            "second_start": second_start,
            "second_end": second_end,
            "settle_check": second_end + 0.99 * hold,
            "last_corner": second_end,
            "stop": self.stop(second_end, hold),
        }

    def disable_timing(self):
        """1Z then 0Z: c2p_en falls with the slew, c2p changes, and the driver is enabled again."""
        ramp, hold, release = self.slew / 0.8, self.timing_hold("disable"), self.timing_release()
        first_start = EDGE_START + self.edge_shift
        first_end = first_start + ramp
        data = first_end + hold
        second_on = data + SETUP
        second_start = second_on + release
        second_end = float(spice_number(second_start + ramp))
        return {
            "first_start": first_start,
            "first_end": first_end,
            "data": data,
            "second_on": second_on,
            "steady_check": second_start - release / 4,
            "second_start": second_start,
            "second_end": second_end,
            "settle_check": second_end + 0.99 * hold,
            "last_corner": second_end,
            "stop": self.stop(second_end, hold),
        }


def point_expected(point_name, family):
    return [f"{point_name}_{name}" for name in QUANTITIES + CHECKS[family]]


def swing(corner, pin):
    return corner.iovdd if pin == "pad" else corner.vdd


TEMPLATES = {
    "drive": "transition.sp.j2",
    "receive": "transition.sp.j2",
    "enable": "enable.sp.j2",
    "disable": "disable.sp.j2",
}


# the enable and disable decks drive c2p_en high to turn the driver on
ACTIVE_HIGH_SENSES = {"enable": "positive_unate", "disable": "negative_unate"}


def transition_deck(arc, corner, netlist, ports, points):
    """Deck text for one arc at one corner; points hold slew and load in seconds and farads."""
    if arc.family in ACTIVE_HIGH_SENSES and arc.timing_sense != ACTIVE_HIGH_SENSES[arc.family]:
        raise ValueError(f"{arc.name}: the {arc.family} deck drives an active-high enable, and this arc is "
                         f"{arc.timing_sense}")
    side_pins = {}
    if "c2p_en" in ports and arc.family == "drive":
        side_pins["c2p_en"] = corner.vdd
    if "c2p_en" in ports and arc.family == "receive":
        side_pins["c2p_en"] = 0
    if "c2p" in ports and arc.family == "receive":
        side_pins["c2p"] = 0
    rendered = []
    for point in points:
        if point.options is None:
            raise ValueError(f"{arc.name}: point {point.name} has no option set")
        timing = point.timing(arc.family)
        rendered.append({"name": point.name, "load": point.load, "max_step": point.max_step,
                         "options": point.options.options, **timing})
    template = environment.get_template(TEMPLATES[arc.family])
    return template.render(
        cell=arc.cell, family=arc.family, related_pin=arc.related_pin, pin=arc.pin,
        corner=corner, model_lines=model_lines(corner), netlist=netlist, ports=ports,
        options=points[0].options.options,
        side_pins=side_pins, in_swing=swing(corner, arc.related_pin),
        out_swing=swing(corner, arc.pin), points=rendered, data_pin="c2p", setup_ramp=SETUP_RAMP,
        quantities=QUANTITIES + CHECKS[arc.family])
