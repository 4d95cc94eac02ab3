from dataclasses import dataclass, field
from pathlib import Path

from trips import decks
from trips.ngspice import run_deck
from trips.tables import Table, refine, worst

RETRIES = 2
# expected CPU seconds per transient, for the stall guard
POINT_SECONDS = {"drive": 3.0, "receive": 1.5}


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

    def add(self, result, points):
        if result.cached:
            self.cached_runs += 1
        else:
            self.ngspice_runs += 1
            self.transients += points


def retry_point(point, attempt):
    """Attempt k halves the step k times and moves the edge by a third of the new step."""
    if attempt == 0:
        return point
    step = point.max_step / 2 ** attempt
    return decks.Point(point.name, point.slew, point.load, step, edge_shift=step / 3)


def simulate_points(arc, corner, netlist, ports, coordinates, folder, cache_dir, counter):
    """Runs the points of one deck, retrying failed points; {(slew, load): {quantity: value}}."""
    points = [decks.Point(f"p{index}", x, y, decks.MAX_STEP[arc.family])
              for index, (x, y) in enumerate(coordinates)]
    by_name = {point.name: (point, coordinate) for point, coordinate in zip(points, coordinates)}
    results = {}
    pending = points
    for attempt in range(RETRIES + 1):
        label = "first" if attempt == 0 else f"retry{attempt}"
        tries = [retry_point(point, attempt) for point in pending]
        deck = decks.transition_deck(arc, corner, netlist, ports, tries)
        expected = {point.name: decks.point_expected(point.name) for point in tries}
        run_folder = Path(folder) / label
        result = run_deck(deck, run_folder, POINT_SECONDS[arc.family] * len(tries) * 2 ** attempt,
                          expected, cache_dir)
        counter.add(result, len(tries))
        failures = dict(result.point_failures)
        if result.failure and not failures:
            failures = {point.name: result.failure for point in tries}
        for name, values in result.values.items():
            reason = settle_failure(arc, corner, name, values)
            if reason:
                failures[name] = reason
                continue
            results[by_name[name][1]] = {quantity: values[f"{name}_{quantity}"] for quantity in decks.QUANTITIES}
        pending = [by_name[name][0] for name in sorted(failures)]
        if attempt == 0:
            counter.retried_points += len(pending)
        if not pending:
            return results
    name = pending[0].name
    raise PointFailure(by_name[name][1], failures[name], run_folder)


def settle_failure(arc, corner, name, values):
    swing = decks.swing(corner, arc.pin)
    high, low = values[f"{name}_settled_high"], values[f"{name}_settled_low"]
    if abs(high - swing) > 0.005 * swing or abs(low) > 0.005 * swing:
        return f"{arc.pin} did not settle before the next edge ({high:.4g} V and {low:.4g} V)"
    return None


@dataclass
class ArcResult:
    arc: object
    table: Table | None
    rounds: int = 0
    checks: int = 0
    miss: str | None = None
    folder: str = ""
    worst_check: dict = field(default_factory=dict)


def characterise_arc(arc, corner, netlist, ports, grid, build, cache_dir, counter):
    """grid is (index_1, index_2) in seconds and farads."""
    folder = Path(build) / "runs" / corner.name / arc.cell / arc.family
    calls = {"count": 0}

    def simulate(coordinates):
        calls["count"] += 1
        return simulate_points(arc, corner, netlist, ports, coordinates,
                               folder / f"step{calls['count']}", cache_dir, counter)

    index_1, index_2 = (list(axis) for axis in grid)
    try:
        points = simulate([(x, y) for x in index_1 for y in index_2])
        table = Table(index_1, index_2, points, decks.QUANTITIES)
        refinement = refine(table, simulate)
    except PointFailure as failure:
        return ArcResult(arc, None, miss=f"no number at {failure.point}: {failure.reason}",
                         folder=str(failure.folder))
    result = ArcResult(arc, table, refinement.rounds, refinement.checks, folder=str(folder))
    if not refinement.ok:
        miss = worst(refinement.misses)
        result.table = None
        result.miss = (f"{miss.quantity} misses interpolation by {miss.error * 1e12:.2f} ps "
                       f"at {miss.point[0] * 1e9:.4g} ns, {miss.point[1] * 1e12:.4g} pF after "
                       f"{refinement.rounds} rounds")
    return result


def table_record(result):
    arc = result.arc
    record = {"cell": arc.cell, "family": arc.family, "related_pin": arc.related_pin, "pin": arc.pin,
              "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "when": arc.when,
              "rounds": result.rounds, "checks": result.checks,
              "miss": result.miss, "folder": result.folder}
    if result.table is not None:
        table = result.table
        record["index_1"] = table.index_1
        record["index_2"] = table.index_2
        record["values"] = {quantity: table.values(quantity) for quantity in table.quantities}
    return record
