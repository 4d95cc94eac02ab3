import argparse
import json
import resource
import sys
import time
from pathlib import Path

from trips import cells as cell_table
from trips import kit
from trips.capacitance import measure_pin_capacitance
from trips.characterise import characterise_arc, table_record, Counter
from trips.corners import get_corner
from trips.liberty import write_library
from trips.netlist import build_netlist
from trips.ngspice import available_cores, file_hash, processes_launched, run_pool, set_slots

BUILD = Path("build")


def input_pins(kit_library, cell):
    """Pins that carry a capacitance: inputs and inouts."""
    pins = kit_library.cells[cell].pins
    return [pin.name for pin in pins.values() if pin.direction in ("input", "inout")]


def side_levels(cell, pin, corner):
    """Levels of the other inputs while a pin's capacitance is measured."""
    ports = cell_table.subckt_ports_cached(cell)
    levels = {}
    if "c2p_en" in ports and pin != "c2p_en":
        levels["c2p_en"] = 0
    if "c2p" in ports and pin != "c2p":
        levels["c2p"] = 0
    return levels


def library_command(corner):
    return f"trips characterise --corner {corner.name}"


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(corner_name, cells, build=BUILD, require_cache=False, cores=None):
    started = time.monotonic()
    cpu_started = children_cpu_seconds()
    cores = cores or available_cores()
    set_slots(cores)
    corner = get_corner(corner_name)
    build = Path(build).resolve()
    cache = build / "cache"
    netlist = build_netlist(kit.netlist_path(), build / "netlist" / "sg13g2_io.sp")
    located = kit.kit_library_path(corner)
    kit_library = kit.read_kit_library(located.path)

    arcs = [arc for arc in cell_table.built_arcs() if arc.cell in cells]
    unknown = set(cells) - set(cell_table.BUILT)
    if unknown:
        raise SystemExit(f"not built yet: {', '.join(sorted(unknown))}")
    counter = Counter()
    launched = processes_launched()
    jobs = []
    for arc in arcs:
        grid = kit.arc_grid(kit_library, arc)
        jobs.append((characterise_arc, (arc, corner, netlist, cell_table.subckt_ports_cached(arc.cell), grid,
                                        build, cache, counter, cores)))
    pins = [(cell, pin) for cell in cells for pin in input_pins(kit_library, cell)]
    for cell, pin in pins:
        folder = build / "runs" / corner.name / cell / f"capacitance_{pin}"
        jobs.append((measure_pin_capacitance, (cell, pin, corner, netlist, folder,
                                               side_levels(cell, pin, corner), cache)))
    results = run_pool(jobs, workers=len(jobs))
    arc_results, capacitances = results[:len(arcs)], results[len(arcs):]

    out = build / "trips" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "arcs.json").write_text(json.dumps([table_record(result) for result in arc_results], indent=1))
    measured = {}
    for (cell, pin), value in zip(pins, capacitances):
        measured.setdefault(cell, {})[pin] = {"rise": value.rise, "fall": value.fall, "mean": value.mean}
    (out / "capacitance.json").write_text(json.dumps(measured, indent=1))
    (out / "netlist.json").write_text(json.dumps({"path": str(netlist), "sha256": file_hash(netlist)}, indent=1))
    misses = [f"{result.arc.name}/{corner.name}  {result.miss} (runs in {result.folder})"
              for result in arc_results if result.miss]
    (out / "misses.txt").write_text("".join(line + "\n" for line in misses))

    library = write_library(corner, build, library_command(corner))
    elapsed = time.monotonic() - started
    cpu = children_cpu_seconds() - cpu_started
    runs = processes_launched() - launched
    print(f"corner {corner.name}: {len(arcs)} arcs, {len(pins)} pin capacitances, "
          f"{counter.transients} transients, {runs} ngspice runs, {counter.cached_runs} arc decks from the cache, "
          f"{counter.first_try} of {counter.points} points on the first try, "
          f"{elapsed:.1f} s on {cores} cores, core use {cpu / (elapsed * cores):.2f} "
          f"({cpu:.0f} ngspice CPU seconds)")
    for line in misses:
        print(f"miss: {line}")
    print(f"wrote {library}")
    if require_cache and runs:
        print(f"{runs} ngspice runs were made where the cache should have served every deck")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="one corner, chosen cells")
    run.add_argument("--corner", required=True)
    run.add_argument("--cells", nargs="+", default=list(cell_table.BUILT))
    run.add_argument("--build", default=str(BUILD))
    run.add_argument("--require-cache", action="store_true", help="fail if any deck has to run ngspice")
    run.add_argument("--cores", type=int, default=available_cores(),
                     help="ngspice runs at once; the points of a step are split over this many decks")
    write = commands.add_parser("liberty", help="write the library of a corner from build/trips again")
    write.add_argument("--corner", required=True)
    write.add_argument("--build", default=str(BUILD))
    arguments = parser.parse_args(argv)
    if arguments.command == "characterise":
        if arguments.cores < 1:
            parser.error("--cores must be at least 1")
        return characterise(arguments.corner, arguments.cells, Path(arguments.build), arguments.require_cache,
                            arguments.cores)
    corner = get_corner(arguments.corner)
    print(f"wrote {write_library(corner, Path(arguments.build).resolve(), library_command(corner))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
