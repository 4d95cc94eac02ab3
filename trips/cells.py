import re
from dataclasses import dataclass
from pathlib import Path

from trips.kit import netlist_path

FAMILIES = ("drive", "receive", "enable", "disable")

# cells and their arc families, in the order the architecture lists them
CELL_FAMILIES = {
    "sg13g2_IOPadIn": ("receive",),
    "sg13g2_IOPadOut16mA": ("drive",),
    "sg13g2_IOPadTriOut4mA": ("drive", "enable", "disable"),
    "sg13g2_IOPadTriOut30mA": ("drive", "enable", "disable"),
    "sg13g2_IOPadInOut16mA": ("drive", "enable", "disable", "receive"),
    "sg13g2_IOPadInOut30mA": ("drive", "enable", "disable", "receive"),
}

CORE_INPUT_CLASSES = {"drive": "c2p", "enable": "c2p_en"}
PAD_CLASSES = ("pad_input", "three_state_pad", "bidirectional_pad")

THREE_STATE_TYPES = {"enable": "three_state_enable", "disable": "three_state_disable"}
# a single pin, inverted by a trailing quote or a leading ! as Liberty writes it
THREE_STATE = re.compile(r"^\s*(?P<bang>!)?\s*(?P<pin>[A-Za-z_]\w*)\s*(?P<quote>')?\s*$")

ARC_PINS = {
    "drive": ("c2p", "pad"),
    "receive": ("pad", "p2c"),
    "enable": ("c2p_en", "pad"),
    "disable": ("c2p_en", "pad"),
}


def pad_class(cell):
    """The pin class of the cell's pad, or None for a pad that is only driven."""
    families = CELL_FAMILIES[cell]
    if "enable" in families:
        return "bidirectional_pad" if "receive" in families else "three_state_pad"
    return "pad_input" if "receive" in families else None


def capacitance_pins(cell):
    """Pins of the cell that carry a capacitance, each with its class: the core inputs of its
    drive and enable arcs and every pad that is not only driven."""
    if cell not in CELL_FAMILIES:
        raise KeyError(f"{cell} is not one of the cells TRIPS characterises")
    families = CELL_FAMILIES[cell]
    pins = {ARC_PINS[family][0]: name for family, name in CORE_INPUT_CLASSES.items() if family in families}
    if pad_class(cell):
        pins["pad"] = pad_class(cell)
    return pins


@dataclass(frozen=True)
class Arc:
    cell: str
    family: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str

    @property
    def name(self):
        return f"{self.cell}/{self.related_pin}->{self.pin}"


class ThreeStateError(ValueError):
    pass


def enable_active_high(three_state, related_pin):
    """True when the pin is in Z while related_pin is low, as three_state "c2p_en'" says."""
    if three_state is None:
        raise ThreeStateError(f"the pin has no three_state string, so {related_pin} enables nothing")
    match = THREE_STATE.match(three_state)
    if match is None or (match.group("bang") and match.group("quote")):
        raise ThreeStateError(f'three_state "{three_state}" is not a single pin, plain or inverted')
    if match.group("pin") != related_pin:
        raise ThreeStateError(f'three_state "{three_state}" does not depend on {related_pin}')
    return bool(match.group("bang") or match.group("quote"))


def three_state_sense(family, three_state, related_pin):
    """Enable follows the enable pin's sense and disable opposes it (Liberty timing-type table)."""
    active_high = enable_active_high(three_state, related_pin)
    follows = active_high if family == "enable" else not active_high
    return "positive_unate" if follows else "negative_unate"


def make_arc(cell, family, three_state=None):
    related_pin, pin = ARC_PINS[family]
    if family in ("drive", "receive"):
        return Arc(cell, family, related_pin, pin, "combinational", "positive_unate")
    return Arc(cell, family, related_pin, pin, THREE_STATE_TYPES[family],
               three_state_sense(family, three_state, related_pin))


SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
_ports = {}


def subckt_ports(netlist, cell):
    """The port order of the cell's .subckt line in the given netlist."""
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT_LINE.match(line)
        if match and match.group(1) == cell:
            return tuple(match.group(2).split())
    raise KeyError(f"{netlist} has no .subckt {cell}")


def subckt_ports_cached(cell):
    if cell not in _ports:
        _ports[cell] = subckt_ports(netlist_path(), cell)
    return _ports[cell]


def built_arcs(kit_library):
    """Arcs of every cell; enable and disable take their sense from the kit's three_state."""
    arcs = []
    for cell, families in CELL_FAMILIES.items():
        for family in families:
            pin = ARC_PINS[family][1]
            arcs.append(make_arc(cell, family, kit_library.cells[cell].pins[pin].three_state))
    return arcs
