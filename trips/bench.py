import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from trips import cells, characterise, kit, options
from trips.corners import get_corner
from trips.netlist import build_netlists
from trips.ngspice import available_cores, run_pool, set_slots

BUILD = Path("build") / "bench"
CORNER = "nominal"
LOOP_POINTS = 8
# the arcs whose figures are kept from one bench to the next
ARCS = (("sg13g2_IOPadOut16mA", "drive"), ("sg13g2_IOPadIn", "receive"))


class BenchFailure(RuntimeError):
    pass


# arithmetic

def per_core_second(transients, cpu_seconds):
    if cpu_seconds <= 0:
        raise ValueError(f"{transients} transients took {cpu_seconds} CPU seconds")
    return transients / cpu_seconds


def core_use(cpu_seconds, wall_seconds, cores):
    if wall_seconds <= 0 or cores < 1:
        raise ValueError(f"core use needs a wall time and cores above zero, not {wall_seconds} s on {cores}")
    return cpu_seconds / (wall_seconds * cores)


def launch_overhead(single_seconds, loop_seconds):
    """CPU seconds of one more launch: the single-point runs against the same points in one deck."""
    if len(single_seconds) < 2:
        raise ValueError(f"{len(single_seconds)} single runs give no launch overhead")
    return (float(np.sum(single_seconds)) - loop_seconds) / (len(single_seconds) - 1)


def load_share(overhead, transient_seconds, floor):
    """Share of a deck of floor points that goes to loading the models."""
    return overhead / (overhead + floor * transient_seconds)


# runs

def checked(arc, corner, result):
    if result.failure:
        raise BenchFailure(f"run in {result.folder} failed: {result.failure}")
    _, failures = characterise.point_values(arc, corner, list(result.values), result)
    if failures:
        name = sorted(failures)[0]
        raise BenchFailure(f"point {name} in {result.folder} failed: {failures[name]}")
    return result


def run_checked(arc, corner, netlist, points, folder):
    result = characterise.run_points(arc, corner, netlist, cells.subckt_ports_cached(arc.cell), points, folder,
                                     None)
    return checked(arc, corner, result)


def run_phase(corner, netlist, jobs):
    """Runs (arc, points, folder) decks at once; returns their results and the wall seconds."""
    started = time.monotonic()
    results = run_pool([(run_checked, (arc, corner, netlist, points, folder)) for arc, points, folder in jobs],
                       workers=len(jobs))
    return results, time.monotonic() - started


def cpu_seconds(jobs, results, family=None):
    return float(np.sum([result.cpu_seconds for (arc, _, _), result in zip(jobs, results)
                         if family in (None, arc.family)]))


def expect(arc, corner, netlist, grid, folder, cores):
    try:
        return characterise.pilot(arc, corner, netlist, cells.subckt_ports_cached(arc.cell), grid, folder,
                                  None, characterise.Counter(), cores)
    except characterise.PointFailure as failure:
        raise BenchFailure(f"pilot of {arc.name}: {failure}") from failure


def before_study(point, family):
    """The point at the family's set before the step study, on the same time scale and hold."""
    option_set = options.BEFORE[family]
    return replace(point, max_step=option_set.max_step(point.scale), options=option_set)


# bench

def bench(cores, build):
    started = time.monotonic()
    set_slots(cores)
    corner = get_corner(CORNER)
    build = Path(build).resolve()
    _, netlist = build_netlists(kit.netlist_path(), build)
    kit_library = kit.read_kit_library(kit.kit_library_path(corner).path)

    arcs = [arc for arc in cells.built_arcs(kit_library) if (arc.cell, arc.family) in ARCS]
    grids = {arc: kit.arc_grid(kit_library, arc) for arc in arcs}
    expectations = run_pool([(expect, (arc, corner, netlist, grids[arc], build / arc.family / "pilot", cores))
                             for arc in arcs], workers=len(arcs))

    # grid points at the chosen set and at the set before the step study
    planned = {arc: [expectation.point(arc.family, f"p{index}", x, y)
                     for index, (x, y) in enumerate((x, y) for x in grids[arc][0] for y in grids[arc][1])]
               for arc, expectation in zip(arcs, expectations)}
    before = {arc: [before_study(point, arc.family) for point in points] for arc, points in planned.items()}

    def split(points_by_arc, label):
        return [(arc, group, build / arc.family / label / f"deck{index}")
                for arc, points in points_by_arc.items()
                for index, group in enumerate(characterise.deck_groups(points, cores,
                                                                     characterise.DECK_FLOOR[arc.family]))]

    before_jobs, point_jobs = split(before, "before"), split(planned, "point")
    whole_jobs = [(arc, points, build / arc.family / "whole") for arc, points in planned.items()]
    before_runs, _ = run_phase(corner, netlist, before_jobs)
    point_runs, split_wall = run_phase(corner, netlist, point_jobs)
    whole_runs, whole_wall = run_phase(corner, netlist, whole_jobs)

    # loop against launch, on points spread over the drive grid
    drive = next(arc for arc in arcs if arc.family == "drive")
    by_load = sorted(planned[drive], key=lambda point: (point.load, point.slew))
    spread = np.linspace(0, len(by_load) - 1, LOOP_POINTS).round().astype(int)
    loop_points = [by_load[index] for index in spread]
    loop_jobs = [(drive, loop_points, build / "drive" / "loop")]
    loop_jobs += [(drive, [point], build / "drive" / f"single{index}") for index, point in enumerate(loop_points)]
    loop_runs, _ = run_phase(corner, netlist, loop_jobs)

    # figures
    rows = [("figure", "reference", "measured", "gain")]
    for family in [arc.family for arc in arcs] + [None]:
        transients = sum(len(points) for arc, points in planned.items() if family in (None, arc.family))
        before_rate = per_core_second(transients, cpu_seconds(before_jobs, before_runs, family))
        point_rate = per_core_second(transients, cpu_seconds(point_jobs, point_runs, family))
        rows.append((f"transients per core-second, {family or 'both'}", f"{before_rate:.3f} before the study",
                     f"{point_rate:.3f} at the chosen set", f"{point_rate / before_rate:.2f}x"))
    whole_use = core_use(cpu_seconds(whole_jobs, whole_runs), whole_wall, cores)
    split_use = core_use(cpu_seconds(point_jobs, point_runs), split_wall, cores)
    rows.append(("core use", f"{whole_use:.3f} one deck per family", f"{split_use:.3f} {len(point_jobs)} split decks",
                 f"{split_use / whole_use:.2f}x"))
    loop_cpu = loop_runs[0].cpu_seconds
    single_cpu = [result.cpu_seconds for result in loop_runs[1:]]
    overhead = launch_overhead(single_cpu, loop_cpu)
    rows.append(("loop against launch, CPU s", f"{float(np.sum(single_cpu)):.2f} in {LOOP_POINTS} single runs",
                 f"{loop_cpu:.2f} in one looped deck", f"{overhead:.3f} s per launch"))

    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = [f"bench: corner {corner.name}, {cores} cores, cache off, runs in {build}", ""]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += ["", f"loop points of {drive.name} (slew ns, load pF):",
              "  " + ", ".join(f"({point.slew * 1e9:.4g}, {point.load * 1e12:.4g})" for point in loop_points), ""]
    lines.append(f"launch overhead per run: {overhead:.3f} CPU s")
    for arc in arcs:
        decks_run = sum(1 for job_arc, _, _ in point_jobs if job_arc == arc)
        transient = (cpu_seconds(point_jobs, point_runs, arc.family) - decks_run * overhead) / len(planned[arc])
        floor = characterise.DECK_FLOOR[arc.family]
        lines.append(f"{arc.family}: mean {transient:.3f} CPU s per transient at the chosen set, one model load "
                     f"is {load_share(overhead, transient, floor):.1%} of a deck of {floor} points (the floor)")
    lines.append(f"bench wall time: {time.monotonic() - started:.0f} s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trips.bench")
    parser.add_argument("--cores", type=int, default=available_cores(), help="ngspice runs at once")
    parser.add_argument("--build", default=str(BUILD), help="folder of the bench runs")
    arguments = parser.parse_args(argv)
    if arguments.cores < 1:
        parser.error("--cores must be at least 1")
    try:
        lines = bench(arguments.cores, Path(arguments.build))
    except BenchFailure as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
