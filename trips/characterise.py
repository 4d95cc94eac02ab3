import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from trips import decks, options, readback
from trips.ngspice import run_deck, run_pool
from trips.tables import Table, refine, worst

RETRIES = 2
# the pilot starts from a hold fixed per family, which a weak driver at a slow corner can
# outlast several times (sg13g2_IOPadTriOut4mA at burn-in and 10 pF needs about 67 ns)
PILOT_RETRIES = 4
HOLD_GROWTH = 2
# a residue of the swing before the next edge moves that edge's crossing by about the same
# share of its transition, so the output must settle to 0.1 %, the bound of the step check
SETTLE_LEVEL = 1e-3
# the disable window ends when the driver current is below this share of its value before the edge
RELEASE_LEVEL = 1e-2
# fewest points in one deck, so that a model load stays near a quarter of a deck's CPU time or
# less (make bench on 8 cores: a load 0.70 s, a mean transient 2.3 s drive and 0.29 s receive)
DECK_FLOOR = {"drive": 1, "receive": 7, "enable": 1, "disable": 1}
# expected CPU seconds per transient of 4000 maximum steps, for the stall guard
POINT_SECONDS = {"drive": 3.0, "receive": 1.5, "enable": 3.0, "disable": 3.0}
POINT_STEPS = 4000
HOLD_REASONS = ("out of interval", "did not settle")
# families whose pad is held by an ideal source, so that the load carries no current
LOAD_FREE = ("disable",)
# families whose tables OpenSTA looks up at the net's total capacitance, the output pin's own included
LOADED_FAMILIES = ("drive", "enable")
RELEASE_REASONS = ("not at the rail", "moved after the pull", "not steady")


class PointFailure(RuntimeError):
    def __init__(self, point, reason, folder):
        super().__init__(f"point {point} failed in {folder}: {reason}")
        self.point, self.reason, self.folder = point, reason, folder


@dataclass
class Counter:
    transients: int = 0
    ngspice_runs: int = 0
    cached_runs: int = 0
    retried_points: int = 0
    points: int = 0
    first_try: int = 0
    # first tries that completed but needed a longer hold or release
    window_retries: int = 0
    # points whose numbers came from a retry at another option set, per arc name
    reruns: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def rerun(self, arc, point, option_set, folder):
        with self.lock:
            self.reruns.setdefault(arc.name, []).append(
                {"slew": point.slew, "load": point.load, "options": option_set.describe(), "folder": str(folder)})

    def add(self, result, points):
        with self.lock:
            if result.cached:
                self.cached_runs += 1
            else:
                self.ngspice_runs += 1
                self.transients += points

    def attempted(self, points, failures):
        window = sum(1 for reason in failures.values() if hold_failure(reason) or release_failure(reason))
        with self.lock:
            self.points += points
            self.first_try += points - len(failures)
            self.retried_points += len(failures)
            self.window_retries += window


def deck_groups(points, cores, floor):
    """Splits points over at most cores decks of at least floor points, dealt in turn."""
    count = max(1, min(cores, len(points) // floor))
    return [points[start::count] for start in range(count)]


def hold_failure(reason):
    return any(text in reason for text in HOLD_REASONS)


def release_failure(reason):
    return any(text in reason for text in RELEASE_REASONS)


def retry_point(point, first, reason, step_retries, family):
    """The next try of a failed point.

    A point that did not settle or missed a crossing gets a longer hold, and one whose pad was not at
    the rail or whose driver current was not steady before the edge a longer release. Any other failure
    is rerun with the input edge moved by a third of the new step, first at the finer set of the
    same kind as the set the point first ran at and then at the reference's reltol with a 0.3 ps step
    (trips.options.retry_set).
    """
    if release_failure(reason):
        return replace(point, release=point.timing_release() * HOLD_GROWTH), step_retries
    if hold_failure(reason):
        return replace(point, hold=point.timing_hold(family) * HOLD_GROWTH), step_retries
    retry = options.retry_set(first.options or options.chosen(family), step_retries + 1)
    scale = first.scale if first.scale is not None else first.slew
    step = retry.max_step(scale)
    return replace(point, max_step=step, options=retry, scale=scale, edge_shift=step / 3), step_retries + 1


def expected_seconds(family, points):
    return sum(POINT_SECONDS[family] * max(1.0, point.timing(family)["stop"] / point.max_step / POINT_STEPS)
               for point in points)


def run_points(arc, corner, netlist, ports, points, folder, cache_dir):
    deck = decks.transition_deck(arc, corner, netlist, ports, points)
    expected = {point.name: decks.point_expected(point.name, arc.family) for point in points}
    return run_deck(deck, folder, expected_seconds(arc.family, points), expected, cache_dir)


def point_values(arc, corner, names, result):
    """Values of the points of a run that gave a number and settled, and the reasons of the rest."""
    failures = dict(result.point_failures)
    if result.failure:
        # a failure of the whole run voids every point, whatever else failed
        failures = {name: failures.get(name, result.failure) for name in names}
    values = {}
    for name, printed in result.values.items():
        if name in failures:
            continue
        reason = settle_failure(arc, corner, name, printed)
        if reason:
            failures[name] = reason
            continue
        values[name] = {quantity: printed[f"{name}_{quantity}"] for quantity in decks.QUANTITIES}
    return values, failures


def run_group(arc, corner, netlist, ports, points, folder, cache_dir, counter):
    result = run_points(arc, corner, netlist, ports, points, folder, cache_dir)
    counter.add(result, len(points))
    return point_values(arc, corner, [point.name for point in points], result)


def simulate_points(arc, corner, netlist, ports, points, folder, cache_dir, counter, cores, retries=RETRIES):
    """Runs points split over decks, retrying failed ones; {(slew, load): {quantity: value}}."""
    first = {point.name: point for point in points}
    order = [point.name for point in points]
    tries = {point.name: (point, 0) for point in points}
    results, failures, places = {}, {}, {}
    pending = list(points)
    for attempt in range(retries + 1):
        label = "first" if attempt == 0 else f"retry{attempt}"
        groups = deck_groups(pending, cores, DECK_FLOOR[arc.family])
        folders = [Path(folder) / label / f"deck{index}" for index in range(len(groups))]
        outcomes = run_pool([(run_group, (arc, corner, netlist, ports, group, deck_folder, cache_dir, counter))
                             for group, deck_folder in zip(groups, folders)], workers=len(groups))
        failures = {}
        for group, deck_folder, (values, deck_failures) in zip(groups, folders, outcomes):
            for name, quantities in values.items():
                results[(first[name].slew, first[name].load)] = quantities
                if tries[name][0].options != first[name].options:
                    counter.rerun(arc, first[name], tries[name][0].options, deck_folder)
            failures.update(deck_failures)
            places.update({point.name: deck_folder for point in group})
        if attempt == 0:
            counter.attempted(len(points), failures)
        if not failures:
            return results
        pending = []
        for name in order:
            if name in failures:
                point, step_retries = tries[name]
                tries[name] = retry_point(point, first[name], failures[name], step_retries, arc.family)
                pending.append(tries[name][0])
    name = next(name for name in order if name in failures)
    raise PointFailure((first[name].slew, first[name].load), failures[name], places[name])


def settle_failure(arc, corner, name, values):
    printed = {check: values[f"{name}_{check}"] for check in decks.CHECKS[arc.family]}
    if arc.family == "disable":
        return release_check(arc, printed)
    swing = decks.swing(corner, arc.pin)
    level = SETTLE_LEVEL * swing
    high, low = printed["settled_high"], printed["settled_low"]
    if abs(high - swing) > level or abs(low) > level:
        return f"{arc.pin} did not settle before the next edge ({high:.4g} V and {low:.4g} V)"
    if arc.family == "enable":
        # a pad left beyond the rail by the disabled driver's gates biases the edge, so either side counts
        low, high = printed["floated_low"], printed["floated_high"]
        if abs(low) > level or abs(high - swing) > level:
            return (f"{arc.pin} was not at the rail when {arc.related_pin} rose "
                    f"({low:.4g} V and {high:.4g} V)")
        drift = max(abs(printed["drift_low"]), abs(printed["drift_high"]))
        if drift > level:
            return (f"{arc.pin} moved after the pull was released "
                    f"(by {drift:.4g} V before {arc.related_pin} rose)")
    return None


def release_check(arc, printed):
    if abs(printed["steady_low"]) > SETTLE_LEVEL:
        return (f"driver current was not steady before {arc.related_pin} fell "
                f"(moved by {printed['steady_low']:.3g} of its value)")
    high, low = printed["released_high"], printed["released_low"]
    if abs(high) > RELEASE_LEVEL or abs(low) > RELEASE_LEVEL:
        return (f"driver current did not settle below {RELEASE_LEVEL:.0%} of its value before the edge "
                f"({high:.3g} and {low:.3g})")
    return None


@dataclass(frozen=True)
class Expectation:
    """Delay and transitions measured at the smallest slew and both end loads of the grid.

    Each point's maximum step and hold are set from these, interpolated linearly in load.
    """
    loads: tuple
    delay: tuple
    fast: tuple
    slow: tuple

    @classmethod
    def from_values(cls, loads, values):
        delay = tuple(max(value["cell_rise"], value["cell_fall"]) for value in values)
        fast = tuple(min(value["rise_transition"], value["fall_transition"]) for value in values)
        slow = tuple(max(value["rise_transition"], value["fall_transition"]) for value in values)
        return cls(tuple(loads), delay, fast, slow)

    def at(self, load):
        return tuple(float(np.interp(load, self.loads, series)) for series in (self.delay, self.fast, self.slow))

    def point(self, family, name, slew, load):
        delay, fast, slow = self.at(load)
        return decks.Point.with_options(name, slew, load, options.chosen(family), min(slew, fast),
                                        hold=decks.point_hold(slew, delay, slow))


def pilot(arc, corner, netlist, ports, grid, folder, cache_dir, counter, cores, option_set=None):
    """Simulates the smallest slew at both end loads at the family's chosen set.

    No output transition is known yet, so the maximum step is the set's share of the input slew.
    """
    slew, loads = grid[0][0], (grid[1][0], grid[1][-1])
    if arc.family in LOAD_FREE:
        loads = loads[:1]
    option_set = option_set or options.chosen(arc.family)
    points = [decks.Point.with_options(f"pilot{index}", slew, load, option_set,
                                       hold=decks.start_hold(arc.family, slew, load))
              for index, load in enumerate(loads)]
    measured = simulate_points(arc, corner, netlist, ports, points, folder, cache_dir, counter, cores,
                               PILOT_RETRIES)
    return Expectation.from_values(loads, [measured[(slew, load)] for load in loads])


@dataclass
class ArcResult:
    arc: object
    table: Table | None
    rounds: int = 0
    checks: int = 0
    miss: str | None = None
    folder: str = ""
    worst_check: dict = field(default_factory=dict)
    expectation: Expectation | None = None
    comparison: readback.Readback | None = None
    # the output pin's own capacitance, which each external load left out of index_2
    pin_capacitance: float = 0.0


def external_load(index_2, pin_capacitance):
    """The capacitor outside the cell that gives index_2 as the net's total with the pin's own capacitance."""
    load = index_2 - pin_capacitance
    if pin_capacitance and not load > 0:
        raise ValueError(f"index_2 of {index_2 * 1e12:.4g} pF is not above the pin's own "
                         f"{pin_capacitance * 1e12:.4g} pF")
    return load


def characterise_arc(arc, corner, netlist, ports, grid, build, cache_dir, counter, cores, readback_point=None,
                     pin_capacitance=0.0):
    """grid is (index_1, index_2) in seconds and farads.

    index_2 is the net's total capacitance, as OpenSTA computes it, so each point is simulated with an
    external capacitor of index_2 less pin_capacitance, the capacitance written on the output pin.
    With a readback point, the receiver of a bidirectional cell is compared across the two enable
    states after its table is measured, and the arc is left out if they differ.
    """
    folder = Path(build) / "runs" / corner.name / arc.cell / arc.family
    calls = {"count": 0}
    expectation = None

    def simulate(coordinates):
        calls["count"] += 1
        if arc.family in LOAD_FREE:
            # each slew runs once at the first load and its values stand at every load
            slews = sorted({x for x, _ in coordinates})
            points = [expectation.point(arc.family, f"p{index}", x, loads[0]) for index, x in enumerate(slews)]
            measured = simulate_points(arc, corner, netlist, ports, points, folder / f"step{calls['count']}",
                                       cache_dir, counter, cores)
            return {(x, y): measured[(x, loads[0])] for x, y in coordinates}
        outside = {(x, y): (x, external_load(y, pin_capacitance)) for x, y in coordinates}
        points = [expectation.point(arc.family, f"p{index}", *outside[coordinate])
                  for index, coordinate in enumerate(coordinates)]
        measured = simulate_points(arc, corner, netlist, ports, points, folder / f"step{calls['count']}",
                                   cache_dir, counter, cores)
        return {coordinate: measured[outside[coordinate]] for coordinate in coordinates}

    index_1, index_2 = (list(axis) for axis in grid)
    try:
        loads = [external_load(y, pin_capacitance) for y in index_2]
    except ValueError as error:
        return ArcResult(arc, None, miss=str(error), folder=str(folder))
    try:
        expectation = pilot(arc, corner, netlist, ports, (index_1, loads), folder / "pilot", cache_dir, counter,
                            cores)
        points = simulate([(x, y) for x in index_1 for y in index_2])
        table = Table(index_1, index_2, points, decks.QUANTITIES)
        refinement = refine(table, simulate)
    except PointFailure as failure:
        return ArcResult(arc, None, miss=f"no number at {failure.point}: {failure.reason}",
                         folder=str(failure.folder))
    result = ArcResult(arc, table, refinement.rounds, refinement.checks, folder=str(folder),
                       expectation=expectation, pin_capacitance=pin_capacitance)
    if not refinement.ok:
        miss = worst(refinement.misses)
        result.table = None
        result.miss = (f"{miss.quantity} misses interpolation by {miss.error * 1e12:.2f} ps against a limit of "
                       f"{miss.limit * 1e12:.2f} ps at {miss.point[0] * 1e9:.4g} ns, {miss.point[1] * 1e12:.4g} pF "
                       f"after {refinement.rounds} rounds")
        return result
    if readback_point is not None:
        try:
            result.comparison = readback.compare(arc.cell, corner, netlist, ports, readback_point,
                                               folder / "readback", cache_dir)
        except readback.ReadbackError as error:
            result.table, result.miss = None, f"no comparison of the two enable states: {error}"
            return result
        result.comparison.look_up(table)
        if not result.comparison.agrees:
            result.table = None
            result.miss = f"the receiver differs across the enable states: {result.comparison.summary()}"
    return result


def table_record(result, reruns):
    """The arc's record; reruns lists its points whose numbers came from a retry set."""
    arc = result.arc
    record = {"cell": arc.cell, "family": arc.family, "related_pin": arc.related_pin, "pin": arc.pin,
              "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
              "pin_capacitance": result.pin_capacitance, "rounds": result.rounds, "checks": result.checks,
              "miss": result.miss, "folder": result.folder, "reruns": reruns}
    if result.table is not None:
        table = result.table
        record["index_1"] = np.asarray(table.index_1, dtype=float).tolist()
        record["index_2"] = np.asarray(table.index_2, dtype=float).tolist()
        record["values"] = {quantity: np.asarray(table.values(quantity), dtype=float).tolist()
                            for quantity in table.quantities}
    if result.comparison is not None:
        record["readback"] = result.comparison.record()
    if result.expectation is not None:
        record["pilot"] = {name: list(getattr(result.expectation, name))
                           for name in ("loads", "delay", "fast", "slow")}
    return record
