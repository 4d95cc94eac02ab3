import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from trips import decks, options
from trips.ngspice import run_deck

# the receive tables are written without a when condition only if p2c follows the same pad waveform
# equally with the driver on and off, within the off-grid bound of 5 % or 2 ps
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12
CHECKS = ("settled_high", "settled_low")
# levels and slews of the driven pad
PAD_QUANTITIES = ("pad_high", "pad_low", "pad_rise_transition", "pad_fall_transition")
HOLD_TRIES = 4
HOLD_GROWTH = 2
# measurement failures that a longer window mends
WINDOW_REASONS = ("out of interval", "did not settle")
WAVE = re.compile(r"trips wave begin\s*\n(.*?)\ntrips wave end", re.DOTALL)
WAVE_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")
# expected CPU seconds of one run, for the stall guard
RUN_SECONDS = 60.0
# least spacing of the replayed pad corners; under reltol 1e-5 the driven run restarts after each
# source corner with steps of about 1 fs, and a pwl with corners that close stopped the replay with
# "timestep too small" at the first of them
WAVE_SPACING = 0.1e-12
FAMILY = "receive"


class ReadbackError(RuntimeError):
    pass


@dataclass(frozen=True)
class ReadbackPoint:
    """The driven run: c2p ramps with slew into pad_load, and p2c drives p2c_load."""
    slew: float
    pad_load: float
    p2c_load: float
    hold: float

    def timing(self, option_set, scale=None):
        """Edge times of the run at the set's step. Without a scale the step follows the c2p slew."""
        scale = self.slew if scale is None else scale
        max_step = option_set.max_step(scale)
        ramp = self.slew / 0.8
        rise_start = decks.EDGE_START
        rise_end = rise_start + ramp
        fall_start = rise_end + self.hold
        fall_end = float(decks.spice_number(fall_start + ramp))
        return {"rise_start": rise_start, "rise_end": rise_end, "fall_start": fall_start, "fall_end": fall_end,
                "settle_check": fall_end + 0.99 * self.hold, "max_step": max_step,
                "option_line": option_set.option_line,
                "stop": decks.Point("driven", self.slew, self.pad_load, max_step).stop(fall_end, self.hold)}


@dataclass
class Readback:
    """The two runs' pad to p2c values, and the driven pad's own 10 % to 90 % times.

    table_errors holds, where set, the driven values less the receive table looked up at the driven
    pad's transitions, which shows what the shape of a driven edge does to a ramp-measured table.
    """
    cell: str
    point: ReadbackPoint
    driven: dict
    replayed: dict
    errors: dict = field(default_factory=dict)
    pad_transitions: dict = field(default_factory=dict)
    table_errors: dict = field(default_factory=dict)

    def __post_init__(self):
        self.errors = {quantity: abs(self.driven[quantity] - self.replayed[quantity])
                       for quantity in decks.QUANTITIES}

    def ratio(self, quantity):
        return self.errors[quantity] / bound(self.replayed[quantity])

    @property
    def worst(self):
        """The quantity whose difference is largest against its bound, the first of equal ones."""
        return max(decks.QUANTITIES, key=self.ratio)

    @property
    def agrees(self):
        return self.ratio(self.worst) <= 1

    def record(self):
        return {"slew": self.point.slew, "pad_load": self.point.pad_load, "p2c_load": self.point.p2c_load,
                "hold": self.point.hold, "driven": self.driven, "replayed": self.replayed, "worst": self.worst,
                "worst_ratio": self.ratio(self.worst), "worst_seconds": self.errors[self.worst],
                "pad_transitions": self.pad_transitions, "table_errors": self.table_errors}

    def look_up(self, table):
        """Sets table_errors from a receive table at the driven pad's transitions and the p2c load."""
        self.table_errors = {
            quantity: self.driven[quantity] - table.interpolate(
                quantity, self.pad_transitions["rise" if "rise" in quantity else "fall"], self.point.p2c_load)
            for quantity in decks.QUANTITIES}

    def summary(self):
        quantity = self.worst
        return (f"{self.cell} pad to p2c {quantity} with c2p_en high {self.driven[quantity] * 1e12:.2f} ps, "
                f"with c2p_en low {self.replayed[quantity] * 1e12:.2f} ps, difference "
                f"{self.errors[quantity] * 1e12:.3f} ps ({self.ratio(quantity):.3f} of its bound) at "
                f"{self.point.slew * 1e9:.4g} ns on c2p, {self.point.pad_load * 1e12:.4g} pF on pad and "
                f"{self.point.p2c_load * 1e12:.4g} pF on p2c")

    def shape_summary(self):
        shown = ", ".join(f"{quantity} {error * 1e12:+.1f} ps" for quantity, error in self.table_errors.items())
        return (f"{self.cell} driven pad to p2c against the receive table at the driven pad's transitions "
                f"({self.pad_transitions['rise'] * 1e12:.1f} ps rising, "
                f"{self.pad_transitions['fall'] * 1e12:.1f} ps falling): {shown}")


def bound(value):
    return max(BOUND_SHARE * abs(value), BOUND_SECONDS)


def parse_wave(log):
    """Time and pad voltage printed by the driven run, strictly increasing in time."""
    found = WAVE.search(log)
    if found is None:
        raise ReadbackError("the driven run printed no pad waveform")
    lines = found.group(1).splitlines()
    header = next((index for index, line in enumerate(lines) if line.split()[:3] == ["Index", "time", "v(pad)"]),
                  None)
    if header is None:
        raise ReadbackError("the pad waveform has no Index, time, v(pad) header")
    rows = []
    for line in lines[header + 1:]:
        # a page break repeats the header
        if not line.strip("\f \t") or set(line.strip()) == {"-"} or line == lines[header]:
            continue
        match = WAVE_ROW.match(line)
        try:
            rows.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
        except (AttributeError, ValueError):
            raise ReadbackError(f"the pad waveform has a line that does not parse: {line.strip()!r}") from None
    if [row[0] for row in rows] != list(range(len(rows))):
        raise ReadbackError("the pad waveform's rows are not numbered 0, 1, 2 and on")
    rows = [row[1:] for row in rows]
    wave = np.array(rows, dtype=float).reshape(-1, 2)
    if len(wave) < 2:
        raise ReadbackError("the pad waveform has fewer than two points")
    if not np.all(np.isfinite(wave)):
        raise ReadbackError("the pad waveform holds a value that is not finite")
    # the deck writes nine digits, so two close time points can meet
    times = np.array([float(decks.spice_number(time)) for time in wave[:, 0]])
    if np.any(np.diff(times) <= 0):
        raise ReadbackError("the pad waveform's time does not rise strictly at nine digits")
    return wave


def thin(wave, spacing=WAVE_SPACING):
    """The waveform without points closer than spacing to the last point kept; the last point stays."""
    kept = [0]
    for index in range(1, len(wave) - 1):
        if wave[index, 0] - wave[kept[-1], 0] >= spacing:
            kept.append(index)
    last = len(wave) - 1
    if last > 0:
        if wave[last, 0] - wave[kept[-1], 0] < spacing and len(kept) > 1:
            kept.pop()
        kept.append(last)
    return wave[kept]


def settle_failure(name, values, corner):
    level = 1e-3 * corner.vdd
    high, low = values[f"{name}_settled_high"], values[f"{name}_settled_low"]
    if abs(high - corner.vdd) > level or abs(low) > level:
        return f"p2c did not settle before the next edge ({high:.4g} V and {low:.4g} V)"
    if name == "driven":
        level = 1e-3 * corner.iovdd
        high, low = values["driven_pad_high"], values["driven_pad_low"]
        if abs(high - corner.iovdd) > level or abs(low) > level:
            return f"pad did not settle before the next edge ({high:.4g} V and {low:.4g} V)"
    return None


def run_state(name, template, context, folder, cache_dir):
    """The run's values, or its failure."""
    deck = decks.environment.get_template(template).render(state=name, **context)
    expected = [f"{name}_{quantity}" for quantity in decks.QUANTITIES + CHECKS]
    if name == "driven":
        expected += [f"driven_{quantity}" for quantity in PAD_QUANTITIES]
    result = run_deck(deck, folder, RUN_SECONDS, {name: expected}, cache_dir)
    failure = result.failure or result.point_failures.get(name)
    if failure is None:
        failure = settle_failure(name, result.values[name], context["corner"])
    return result, failure


def window_failure(reason):
    return any(text in reason for text in WINDOW_REASONS)


def compare(cell, corner, netlist, ports, point, folder, cache_dir):
    """Pad to p2c with the cell's own driver moving the pad, then the same pad waveform with c2p_en low.

    A driven run that misses a crossing or does not settle is run again with its hold doubled. The
    replay has the driven run's window, so any failure of it is final. Both runs take the receive
    family's chosen set. The driven run's maximum step follows the c2p slew, and the replay's the
    smaller of the driven pad's and p2c's transitions.
    """
    folder = Path(folder)
    option_set = options.chosen(FAMILY)
    base = {"cell": cell, "corner": corner, "model_lines": decks.model_lines(corner), "netlist": netlist,
            "ports": ports, "p2c_load": point.p2c_load}
    for attempt in range(HOLD_TRIES):
        timing = point.timing(option_set)
        context = {**base, **timing, "pad_load": point.pad_load}
        driven, failure = run_state("driven", "readback_driven.sp.j2", context, folder / f"driven{attempt}",
                                    cache_dir)
        if failure is None or not window_failure(failure) or attempt == HOLD_TRIES - 1:
            break
        point = replace(point, hold=point.hold * HOLD_GROWTH)
    if failure:
        raise ReadbackError(f"the driven run in {folder / f'driven{attempt}'} failed: {failure}")

    values = driven.values["driven"]
    pad_transitions = {edge: values[f"driven_pad_{edge}_transition"] for edge in ("rise", "fall")}
    scale = min(*pad_transitions.values(), *(values[f"driven_{edge}_transition"] for edge in ("rise", "fall")))
    wave = thin(parse_wave(driven.log))
    context = {**base, **point.timing(option_set, scale), "wave": wave.tolist()}
    replayed, failure = run_state("replayed", "readback_replay.sp.j2", context, folder / "replayed", cache_dir)
    if failure:
        raise ReadbackError(f"the replayed run in {folder / 'replayed'} failed: {failure}")
    return Readback(cell, point,
                    {quantity: values[f"driven_{quantity}"] for quantity in decks.QUANTITIES},
                    {quantity: replayed.values["replayed"][f"replayed_{quantity}"]
                     for quantity in decks.QUANTITIES},
                    pad_transitions=pad_transitions)
