import re

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*([fpnumk]?)(s|f|v|a|w|ohm)\s*$", re.IGNORECASE)


def unit_scale(unit):
    """SI value of one Liberty unit, such as "1ns" or "1pf"."""
    match = UNIT.match(str(unit).strip('"'))
    if match is None:
        raise ValueError(f"cannot read the unit {unit!r}")
    number, prefix, _ = match.groups()
    return float(number) * PREFIX[prefix.lower()]


def to_library(value, unit):
    """The one conversion from SI to the library's units."""
    return value / unit_scale(unit)
