import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from trips import decks, kit
from trips.cells import CELL_FAMILIES, built_arcs, subckt_ports_cached
from trips.characterise import PILOT_RETRIES, HOLD_GROWTH, hold_failure, point_values, release_failure, run_points
from trips.corners import CornerError, get_corner, load_corners
from trips.netlist import build_netlists
from trips.ngspice import available_cores, run_pool, set_slots
from trips.options import OptionSet

# one fixed fine step for both netlists; at a step left to the truncation error the two take
# different steps and differ by up to 0.56 ps, which is step noise and not the circuit
OPTIONS = OptionSet("merged check", 1e-3, 0.0, 2e-12)
BOUND = 0.05e-12
NETLISTS = ("fingers", "merged")


class MergedCompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Difference:
    corner: str
    cell: str
    family: str
    quantity: str
    slew: float
    load: float
    fingers: float
    merged: float

    @property
    def seconds(self):
        return abs(self.merged - self.fingers)


def comparison_point(arc, grid):
    """The fastest input into the smallest load, where step noise shows first."""
    slew, load = grid[0][0], grid[1][0]
    return decks.Point.with_options("p0", slew, load, OPTIONS, hold=decks.start_hold(arc.family, slew, load))


def simulate(arc, corner, netlist, point, folder, cache):
    result = run_points(arc, corner, netlist, subckt_ports_cached(arc.cell), [point], folder, cache)
    values, failures = point_values(arc, corner, [point.name], result)
    return values.get(point.name), failures.get(point.name)


def compare_arc(arc, corner, netlists, grid, folder, cache):
    """Both netlists at one point and one step; a longer hold or release is given to both alike."""
    point = comparison_point(arc, grid)
    for attempt in range(PILOT_RETRIES + 1):
        runs = {which: simulate(arc, corner, netlists[which], point, Path(folder) / f"try{attempt}" / which, cache)
                for which in NETLISTS}
        reasons = [reason for _, reason in runs.values() if reason]
        if not reasons:
            break
        if not all(hold_failure(reason) or release_failure(reason) for reason in reasons):
            raise MergedCompareError(f"{arc.name} at {corner.name}: {'; '.join(reasons)} (runs in {folder})")
        if any(release_failure(reason) for reason in reasons):
            point = replace(point, release=point.timing_release() * HOLD_GROWTH)
        else:
            point = replace(point, hold=point.timing_hold(arc.family) * HOLD_GROWTH)
    else:
        raise MergedCompareError(f"{arc.name} at {corner.name}: {'; '.join(reasons)} after "
                                 f"{PILOT_RETRIES} longer holds (runs in {folder})")
    fingers, merged = runs["fingers"][0], runs["merged"][0]
    return [Difference(corner.name, arc.cell, arc.family, quantity, point.slew, point.load,
                       fingers[quantity], merged[quantity]) for quantity in decks.QUANTITIES]


def worst(differences):
    """The largest difference, the first of equal ones."""
    if not differences:
        raise MergedCompareError("no difference to judge")
    return max(differences, key=lambda difference: difference.seconds)


def compare(corner_names, cells, build, cores):
    build = Path(build).resolve()
    netlists = dict(zip(NETLISTS, build_netlists(kit.netlist_path(), build)))
    jobs = []
    for name in corner_names:
        corner = get_corner(name)
        kit_library = kit.read_kit_library(kit.kit_library_path(corner).path)
        for arc in built_arcs(kit_library):
            if arc.cell in cells:
                folder = build / "runs" / "merged" / corner.name / arc.cell / arc.family
                jobs.append((compare_arc, (arc, corner, netlists, kit.arc_grid(kit_library, arc), folder,
                                           build / "cache")))
    set_slots(cores)
    return [difference for found in run_pool(jobs, workers=len(jobs)) for difference in found]


def report(differences):
    lines = []
    for difference in differences:
        lines.append(f"{difference.corner} {difference.cell} {difference.family} {difference.quantity} at "
                     f"{difference.slew * 1e9:.4g} ns, {difference.load * 1e12:.4g} pF: "
                     f"{difference.fingers * 1e12:.3f} ps with fingers, {difference.merged * 1e12:.3f} ps merged, "
                     f"{difference.seconds * 1e12:.4f} ps apart")
    families = sorted({(difference.corner, difference.family) for difference in differences})
    for corner, family in families:
        largest = worst([difference for difference in differences
                         if (difference.corner, difference.family) == (corner, family)])
        lines.append(f"worst {corner} {family}: {largest.seconds * 1e12:.4f} ps ({largest.cell} {largest.quantity})")
    largest = worst(differences)
    lines.append(f"merged_worst_ps = {largest.seconds * 1e12:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trips.checks.merged",
                                     description="Compares the merged netlist with the fingers at one point of "
                                                 "each arc family of each cell, at a fixed 2 ps step.")
    parser.add_argument("--corners", nargs="+", help="default: every corner of corners.toml")
    parser.add_argument("--cells", nargs="+", default=list(CELL_FAMILIES))
    parser.add_argument("--build", default="build")
    parser.add_argument("--cores", type=int, default=available_cores())
    arguments = parser.parse_args(argv)
    try:
        corners = arguments.corners or list(load_corners())
        differences = compare(corners, arguments.cells, arguments.build, arguments.cores)
    except (MergedCompareError, CornerError, kit.KitError, OSError, KeyError) as error:
        print(f"merged netlist comparison failed: {error}", file=sys.stderr)
        return 1
    for line in report(differences):
        print(line)
    largest = worst(differences)
    if largest.seconds > BOUND:
        print(f"merged netlist differs by {largest.seconds * 1e12:.4f} ps, more than {BOUND * 1e12:g} ps "
              f"({largest.corner} {largest.cell} {largest.family} {largest.quantity})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
