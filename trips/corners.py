import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS_FILE = Path(__file__).resolve().parent.parent / "corners.toml"
KEYS = ("mos", "vdd", "iovdd", "temperature")
MODEL_TEMPERATURES = (-40.0, 125.0)

# resistor, capacitor and HBT sections follow the MOS corner as wcs (ss) and bcs (ff)
SECTIONS = {
    "tt": {"res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "ss": {"res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss"},
    "ff": {"res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff"},
}


class CornerError(ValueError):
    pass


def _number(name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"corner {name}: {key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise CornerError(f"corner {name}: {key} is {value}")
    return float(value)


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    iovdd: float
    temperature: float

    def __post_init__(self):
        if not isinstance(self.mos, str):
            raise CornerError(f"corner {self.name}: mos must be a string, not {self.mos!r}")
        if self.mos not in SECTIONS:
            raise CornerError(f"corner {self.name}: MOS corner {self.mos!r} is not one of {', '.join(SECTIONS)}")
        for key in ("vdd", "iovdd", "temperature"):
            object.__setattr__(self, key, _number(self.name, key, getattr(self, key)))
        for key in ("vdd", "iovdd"):
            if getattr(self, key) <= 0:
                raise CornerError(f"corner {self.name}: {key} must be positive, not {getattr(self, key)}")

    @property
    def mos_section(self):
        return f"mos_{self.mos}"

    @property
    def res(self):
        return SECTIONS[self.mos]["res"]

    @property
    def cap(self):
        return SECTIONS[self.mos]["cap"]

    @property
    def hbt(self):
        return SECTIONS[self.mos]["hbt"]

    @property
    def dio(self):
        return SECTIONS[self.mos]["dio"]

    @property
    def model_extrapolation(self):
        low, high = MODEL_TEMPERATURES
        return not low <= self.temperature <= high


def load_corners(path=None):
    path = Path(CORNERS_FILE if path is None else path)
    if not path.is_file():
        raise CornerError(f"corner file {path} is missing")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except UnicodeDecodeError as error:
        raise CornerError(f"{path} is not UTF-8 text (byte 0x{error.object[error.start]:02x} "
                          f"at offset {error.start})") from error
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML ({error})") from error
    if not data:
        raise CornerError(f"{path} defines no corners")

    corners = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise CornerError(f"{path}: {name} must be a table of {', '.join(KEYS)}")
        missing = [key for key in KEYS if key not in entry]
        unknown = sorted(set(entry) - set(KEYS))
        problems = []
        if missing:
            problems.append(f"has no {', '.join(missing)}")
        if unknown:
            problems.append(f"has unknown keys {', '.join(unknown)}")
        if problems:
            raise CornerError(f"{path}: corner {name} {' and '.join(problems)}")
        try:
            corners[name] = Corner(name=name, **entry)
        except CornerError as error:
            raise CornerError(f"{path}: {error}") from error
    return corners


def get_corner(name, path=None):
    path = Path(CORNERS_FILE if path is None else path)
    corners = load_corners(path)
    if name not in corners:
        raise CornerError(f"{path} has no corner {name} (known: {', '.join(corners)})")
    return corners[name]
