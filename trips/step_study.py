"""The step study behind the option sets of trips.options (make step-study)."""
import argparse
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from trips import cells as cell_table
from trips import decks, kit, options
from trips.characterise import LOAD_FREE, Counter, pilot, run_points, point_values
from trips.corners import get_corner
from trips.netlist import build_netlists
from trips.ngspice import available_cores, run_pool, set_slots

BUILD = Path("build")
CORNERS = ("nominal", "burn-in", "cold-start")
# delays and transitions compared at every point
COMPARED = decks.QUANTITIES


class StudyError(RuntimeError):
    pass


def study_points(grid, family):
    """The four corners and the middle of the grid; a load-free family runs at its first load only."""
    slews, loads = grid
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    picked = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]), middle]
    if family in LOAD_FREE:
        picked = [(slew, loads[0]) for slew, _ in picked]
    unique = []
    for point in picked:
        if point not in unique:
            unique.append(point)
    return unique


def study_sets(family):
    return [options.REFERENCE, options.BEFORE[family], *options.CANDIDATES]


@dataclass
class SetRun:
    """One option set's run of the points of one arc at one corner."""
    option_set: options.OptionSet
    cpu_seconds: float | None
    values: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    retried: int = 0


def retry(point):
    """A failed reference point runs again at 0.3 ps (trips.options.retry_set); any other with its
    input edge moved by a third of its step at the same set.

    0.3 ps and 0.5 ps gave delays equal to 1 fs at the point where 0.4 ps stopped.
    """
    if point.options == options.REFERENCE:
        return replace(point, options=options.REFERENCE_RETRY, max_step=options.REFERENCE_RETRY.floor)
    return replace(point, edge_shift=point.max_step / 3)


def run_set(arc, corner, netlist, ports, coordinates, expectation, option_set, folder, cache_dir):
    """Runs the points at one set; a failed point is run once more (retry), and the CPU seconds of
    both runs count."""
    points = []
    for index, (slew, load) in enumerate(coordinates):
        delay, fast, slow = expectation.at(load)
        points.append(decks.Point.with_options(f"p{index}", slew, load, option_set, min(slew, fast),
                                               hold=decks.point_hold(slew, delay, slow)))
    run = SetRun(option_set, 0.0)
    for attempt in ("first", "retry"):
        result = run_points(arc, corner, netlist, ports, points, Path(folder) / attempt, cache_dir)
        values, failures = point_values(arc, corner, [point.name for point in points], result)
        run.cpu_seconds = None if result.run_cpu_seconds is None or run.cpu_seconds is None else \
            run.cpu_seconds + result.run_cpu_seconds
        run.values.update({coordinates[int(name[1:])]: quantities for name, quantities in values.items()})
        run.failures = {coordinates[int(name[1:])]: reason for name, reason in failures.items()}
        if attempt == "first":
            run.retried = len(failures)
        points = [retry(point) for point in points if point.name in failures]
        if not points:
            break
    return run


@dataclass(frozen=True)
class Difference:
    """The worst difference of a set from the reference, as a share of the bound, and where."""
    ratio: float
    seconds: float
    coordinate: tuple | None
    quantity: str | None
    failure: str | None = None

    @property
    def within(self):
        return self.failure is None and self.ratio <= 1.0


def compare(run, reference):
    """Worst difference of run from reference over every point and quantity.

    A point the reference lacks cannot be judged, and the study stops; a point the set lacks is a miss.
    """
    if reference.failures:
        coordinate, reason = next(iter(reference.failures.items()))
        raise StudyError(f"the reference failed at {coordinate}: {reason}")
    worst = Difference(0.0, 0.0, None, None)
    for coordinate, expected in reference.values.items():
        if coordinate in run.failures or coordinate not in run.values:
            return Difference(float("inf"), float("inf"), coordinate, None,
                              run.failures.get(coordinate, "no values"))
        for quantity in COMPARED:
            value = run.values[coordinate][quantity]
            if not math.isfinite(value):
                return Difference(float("inf"), float("inf"), coordinate, quantity, f"{quantity} is {value}")
            difference = abs(value - expected[quantity])
            ratio = difference / options.bound(expected[quantity])
            if ratio > worst.ratio:
                worst = Difference(ratio, difference, coordinate, quantity)
    return worst


def choose(family_rows):
    """The cheapest set whose every row lies within the bound with no point retried; rows are
    (set, corner, cpu, difference, retried).

    A set that needed a retry anywhere does not pass, because a chosen set must complete on the first
    try. Every set must have a row at every corner of the family. Equal CPU seconds keep the first
    set in the order given. Returns None when no set passes.
    """
    totals, passing, corners, order = {}, {}, {}, []
    for option_set, corner, cpu, difference, retried in family_rows:
        if option_set not in totals:
            order.append(option_set)
            totals[option_set], passing[option_set], corners[option_set] = 0.0, True, set()
        if cpu is None:
            raise StudyError(f"no CPU seconds for {option_set.name}")
        totals[option_set] += cpu
        corners[option_set].add(corner)
        passing[option_set] = passing[option_set] and difference.within and retried == 0
    every = set().union(*corners.values()) if corners else set()
    for option_set in order:
        if corners[option_set] != every:
            missing = ", ".join(sorted(every - corners[option_set]))
            raise StudyError(f"{option_set.name} has no row at {missing}")
    candidates = [option_set for option_set in order if passing[option_set]]
    if not candidates:
        return None
    return min(candidates, key=lambda option_set: (totals[option_set], order.index(option_set)))


def arc_jobs(corner, arcs, kit_library, netlist, build, cache, counter, cores):
    """Pilot of every arc at the set before the study, then one job per arc and set."""
    pilots = run_pool([(pilot, (arc, corner, netlist, cell_table.subckt_ports_cached(arc.cell),
                                kit.arc_grid(kit_library, arc),
                                build / "step_study" / corner.name / arc.cell / arc.family / "pilot",
                                cache, counter, cores, options.BEFORE[arc.family]))
                       for arc in arcs], workers=len(arcs))
    jobs, keys = [], []
    for arc, expectation in zip(arcs, pilots):
        coordinates = study_points(kit.arc_grid(kit_library, arc), arc.family)
        ports = cell_table.subckt_ports_cached(arc.cell)
        for option_set in study_sets(arc.family):
            folder = (build / "step_study" / corner.name / arc.cell / arc.family /
                      option_set.name.replace(" ", "_").replace(",", ""))
            jobs.append((run_set, (arc, corner, netlist, ports, coordinates, expectation, option_set, folder, cache)))
            keys.append((arc, option_set))
    return jobs, keys


def describe_point(arc, coordinate, quantity):
    if coordinate is None:
        return "-"
    text = f"{arc.cell} {coordinate[0] * 1e9:.4g} ns {coordinate[1] * 1e12:.4g} pF"
    return f"{text} {quantity}" if quantity else text


def study(corner_names, cells, build=BUILD, cores=None):
    cores = cores or available_cores()
    set_slots(cores)
    build = Path(build).resolve()
    cache = build / "cache"
    _, netlist = build_netlists(kit.netlist_path(), build)
    counter = Counter()
    started = time.monotonic()
    jobs, keys, plan = [], [], []
    for corner_name in corner_names:
        corner = get_corner(corner_name)
        kit_library = kit.read_kit_library(kit.kit_library_path(corner).path)
        arcs = [arc for arc in cell_table.built_arcs(kit_library) if arc.cell in cells]
        corner_jobs, corner_keys = arc_jobs(corner, arcs, kit_library, netlist, build, cache, counter, cores)
        jobs += corner_jobs
        keys += [(corner.name, *key) for key in corner_keys]
        plan += [(corner.name, arc) for arc in arcs]
    # the reference runs are the longest, so they start first
    order = sorted(range(len(jobs)), key=lambda index: keys[index][2] != options.REFERENCE)
    outcomes = dict(zip(order, run_pool([jobs[index] for index in order])))
    runs = {keys[index]: outcomes[index] for index in range(len(jobs))}
    rows = []
    for corner_name, arc in plan:
        reference = runs[(corner_name, arc, options.REFERENCE)]
        for option_set in study_sets(arc.family):
            run = runs[(corner_name, arc, option_set)]
            rows.append({"family": arc.family, "corner": corner_name, "arc": arc, "set": option_set,
                         "cpu": run.cpu_seconds, "retried": run.retried,
                         "difference": compare(run, reference)})
    return rows, time.monotonic() - started


def worse(first, second):
    """The worse of two differences: a failed run before any number, then the larger share of the
    bound; equal ones keep the first."""
    def key(difference):
        return (difference.failure is not None, difference.ratio)
    return second if key(second) > key(first) else first


def family_table(rows, family):
    """Per set and corner: CPU seconds over the family's arcs, the worst difference and its arc."""
    table = {}
    for row in rows:
        if row["family"] != family:
            continue
        if row["cpu"] is None:
            raise StudyError(f"no CPU seconds for {row['set'].name} of {row['arc'].name} at {row['corner']}")
        key = (row["set"], row["corner"])
        if key not in table:
            table[key] = (row["cpu"], row["difference"], row["arc"], row["retried"])
            continue
        cpu, worst, arc, retried = table[key]
        picked = worse(worst, row["difference"])
        table[key] = (cpu + row["cpu"], picked, arc if picked is worst else row["arc"], retried + row["retried"])
    return table


def report(rows):
    lines, chosen = [], {}
    for family in cell_table.FAMILIES:
        table = family_table(rows, family)
        if not table:
            continue
        pick = choose([(option_set, corner, cpu, worst, retried)
                       for (option_set, corner), (cpu, worst, _, retried) in table.items()])
        chosen[family] = pick
        for (option_set, corner), (cpu, worst, arc, retried) in table.items():
            before = table[(options.BEFORE[family], corner)][0]
            shown = "failed: " + worst.failure if worst.failure else f"{worst.seconds * 1e12:.3f} ps ({worst.ratio:.2f} of the bound)"
            mark = " chosen" if option_set == pick else ""
            lines.append(f"{family:8} {corner:10} {option_set.name:26} {cpu:8.1f} CPU s "
                         f"({cpu / before:5.2f} of the set before), {retried} retried  {shown}  at "
                         f"{describe_point(arc, worst.coordinate, worst.quantity)}{mark}")
        lines.append(f"{family}: chosen {pick.describe() if pick else 'none within the bound'}")
    return lines, chosen


def record(rows, seconds):
    return {"seconds": seconds, "rows": [
        {"family": row["family"], "corner": row["corner"], "arc": row["arc"].name, "set": row["set"].record(),
         "cpu_seconds": row["cpu"], "retried": row["retried"], "ratio": row["difference"].ratio, "difference": row["difference"].seconds,
         "point": row["difference"].coordinate, "quantity": row["difference"].quantity,
         "failure": row["difference"].failure} for row in rows]}


def source_version():
    """The commit of the working tree, marked when it holds changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trips.step_study")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(cell_table.CELL_FAMILIES))
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--cores", type=int, default=available_cores())
    arguments = parser.parse_args(argv)
    rows, seconds = study(arguments.corners, arguments.cells, Path(arguments.build), arguments.cores)
    lines, chosen = report(rows)
    out = Path(arguments.build) / "step_study"
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.json").write_text(json.dumps(record(rows, seconds), indent=1, default=str))
    heading = (f"Generated by make step-study (python -m trips.step_study) at {source_version()}. "
               f"CPU seconds are those of the ngspice run that made each deck, also when it came from the cache.")
    (out / "report.txt").write_text("\n".join([heading, *lines]) + "\n")
    print("\n".join(lines))
    print(f"step study: {len(rows)} rows in {seconds:.0f} s on {arguments.cores} cores")
    return 0 if all(chosen.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
