import re
from pathlib import Path

import numpy as np

TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class HeaderError(ValueError):
    pass


def corner_header(header, corner):
    """Temperature, vdd and vddio that the sign-off's corner header sets, which must be the corner's."""
    path = Path(header).resolve()
    content = path.read_text()
    temperatures = TEMPERATURE.findall(content)
    parameters = {name.lower(): value for name, value in PARAMETER.findall(content)}
    given = {".temp": (temperatures[-1] if temperatures else None, corner.temperature),
             "vdd": (parameters.get("vdd"), corner.vdd), "vddio": (parameters.get("vddio"), corner.iovdd)}
    numbers = {}
    for name, (value, wanted) in given.items():
        if value is None:
            raise HeaderError(f"the header {path} sets no {name}")
        try:
            numbers[name] = float(value)
        except ValueError:
            raise HeaderError(f"the header's {name} {value!r} does not parse") from None
        if not np.isclose(numbers[name], wanted, rtol=1e-9, atol=1e-12):
            raise HeaderError(f"the header sets {name} {value}, corner {corner.name} has {wanted:g}")
    return numbers
