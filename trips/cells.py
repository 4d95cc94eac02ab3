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

# what this release characterises; the rest stands in signoff/pending
BUILT = {
    "sg13g2_IOPadIn": ("receive",),
    "sg13g2_IOPadOut16mA": ("drive",),
}

ARC_PINS = {
    "drive": ("c2p", "pad"),
    "receive": ("pad", "p2c"),
    "enable": ("c2p_en", "pad"),
    "disable": ("c2p_en", "pad"),
}


@dataclass(frozen=True)
class Arc:
    cell: str
    family: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    when: str | None = None

    @property
    def name(self):
        return f"{self.cell}/{self.related_pin}->{self.pin}"


def make_arc(cell, family):
    related_pin, pin = ARC_PINS[family]
    when = None
    if family == "receive" and "c2p_en" in subckt_ports_cached(cell):
        when = "!c2p_en"
    if family in ("drive", "receive"):
        return Arc(cell, family, related_pin, pin, "combinational", "positive_unate", when)
    raise NotImplementedError(f"the {family} family of {cell} is not built yet")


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


def built_arcs():
    return [make_arc(cell, family) for cell, families in BUILT.items() for family in families]
