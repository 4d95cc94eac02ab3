import argparse
import json
import resource
import sys
import threading
import time
from pathlib import Path

from trips import cells as cell_table
from trips import corners as corner_table
from trips import decks, kit, ngspice
from trips.capacitance import CapacitanceError, OppositeCharges, measure_pin_capacitance
from trips.characterise import LOADED_FAMILIES, ArcResult, characterise_arc, table_record, Counter
from trips.corners import CornerError
from trips.liberty import library_name, write_library
from trips.netlist import build_netlists, diodes_library
from trips.readback import ReadbackPoint
from trips.ngspice import available_cores, file_hash, processes_launched, run_pool, set_slots

BUILD = Path("build")


class Refusal(Exception):
    """A wrong argument or setup, reported on one line before any netlist is built."""


def chosen_corner(name):
    try:
        corners = corner_table.load_corners()
    except CornerError as error:
        raise Refusal(f"{error} (correct the corner file)") from error
    if name not in corners:
        raise Refusal(f"{corner_table.CORNERS_FILE} has no corner {name} "
                      f"(give --corner one of {', '.join(corners)})")
    return corners[name]


def check_cells(cells, option):
    unknown = sorted(set(cells) - set(cell_table.CELL_FAMILIES))
    if not unknown:
        return
    subject = f"{unknown[0]} is not a cell" if len(unknown) == 1 else f"{', '.join(unknown)} are not cells"
    choice = "one or more of" if option == "--cells" else "one of"
    known = ", ".join(cell_table.CELL_FAMILIES)
    raise Refusal(f"{subject} that TRIPS characterises (give {option} {choice} {known})")


def check_pin(cell, pin):
    pins = list(cell_table.capacitance_pins(cell))
    if pin in pins:
        return
    choice = pins[0] if len(pins) == 1 else f"one of {', '.join(pins)}"
    raise Refusal(f"{pin} is not a pin of {cell} that TRIPS measures (give --pin {choice})")


RESULT_FILES = ("arcs.json", "capacitance.json", "netlist.json")


def check_results(corner, build):
    """The characterisation results that trips liberty writes a library from."""
    folder = Path(build).resolve() / "trips" / corner.name
    for name in RESULT_FILES:
        path = folder / name
        try:
            json.loads(path.read_text())
        except FileNotFoundError:
            raise Refusal(f"{path} is missing (run trips characterise --corner {corner.name} first)") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise Refusal(f"{path} cannot be read: {error} (run trips characterise --corner {corner.name} "
                          f"again)") from None


def check_kit(corner, command):
    """Every kit file the command reads, before any netlist is built."""
    simulated = command in ("characterise", "capacitance")
    try:
        kit.io_root()
        if simulated:
            kit.netlist_path()
            diodes_library()
        if command in ("characterise", "liberty"):
            kit.read_kit_library(kit.kit_library_path(corner).path)
            kit.read_lef_areas(kit.lef_path())
        if simulated:
            check_models(corner)
    except kit.KitError as error:
        raise Refusal(str(error)) from error


def check_models(corner):
    order = ngspice.search_order()
    names = ngspice.line_names("\n".join(decks.model_lines(corner)), ngspice.INCLUDE_LINE)
    for path in (*(ngspice.expand(name, order) for name in names), ngspice.spiceinit_path()):
        if not Path(path).is_file():
            raise kit.KitError(f"kit {kit.KIT} has no file {path}")

    # includes and OSDI files, looked up as the deck cache looks them up
    try:
        ngspice.follow(names, str(kit.kit_root()), order, {}, set())
        ngspice.osdi_files(order)
    except OSError as error:
        raise kit.KitError(f"kit {kit.KIT}: {error}") from error


def refused(problem):
    print("trips: " + " ".join(str(problem).splitlines()), file=sys.stderr)
    return 2


def capacitance_pins(kit_library, cell):
    """Pins that carry a capacitance: inputs, inouts and three-state outputs."""
    pins = kit_library.cells[cell].pins
    return [pin.name for pin in pins.values()
            if pin.direction in ("input", "inout") or (pin.direction == "output" and pin.three_state)]


def side_levels(cell, pin, corner):
    """Levels of the other inputs while a pin's capacitance is measured, one set per case."""
    ports = cell_table.subckt_ports_cached(cell)
    if pin == "pad" and "c2p_en" in ports:
        return pad_levels(corner)
    others = [name for name in ("c2p_en", "c2p") if name in ports and name != pin]
    if pin in ("c2p", "c2p_en") and others:
        return core_levels(others[0], corner)
    return {"": {name: 0 for name in others}}


def core_levels(other, corner):
    """The other core input at both levels, because the latch it sets changes the load: c2p of the
    TriOut cells is about a third larger with c2p_en high, where the drive arcs are timed."""
    return {f"{other}_low": {other: 0}, f"{other}_high": {other: corner.vdd}}


def pad_levels(corner):
    """Driver off, with c2p at both levels."""
    return {"c2p_low": {"c2p_en": 0, "c2p": 0}, "c2p_high": {"c2p_en": 0, "c2p": corner.vdd}}


def larger(cases):
    """The case with the larger mean capacitance, the first of equal ones."""
    return max(cases.items(), key=lambda item: item[1].mean)


def case_folder(build, corner, cell, pin, label):
    return build / "runs" / corner.name / cell / "_".join(filter(None, ("capacitance", pin, label)))


def case_name(pin, label):
    return pin + (f" with {label.replace('_', ' ')}" if label else "")


def measured_case(cell, pin, corner, netlist, folder, levels, cache):
    """A pin's capacitance in one side state, or the refusal of its run."""
    try:
        return measure_pin_capacitance(cell, pin, corner, netlist, folder, levels, cache)
    except CapacitanceError as error:
        return error


def collect_capacitances(cases, results, corner):
    """Measured cases per pin, the cells left out and one miss line per refused run.

    Opposite edge charges stop the corner, because they mean a driver is on.
    """
    for (cell, pin, label, _), result in zip(cases, results):
        if isinstance(result, OppositeCharges):
            raise OppositeCharges(f"{cell}/{case_name(pin, label)}: {result}, so a driver is on and "
                                  f"corner {corner.name} is not written")
    pins, misses, out = {}, [], set()
    for (cell, pin, label, _), result in zip(cases, results):
        if isinstance(result, CapacitanceError):
            reason = " ".join(str(result).splitlines())
            misses.append(f"{cell}/capacitance/{corner.name}  {case_name(pin, label)}: {reason}")
            out.add(cell)
        else:
            pins.setdefault((cell, pin), {})[label] = result
    return {key: found for key, found in pins.items() if key[0] not in out}, out, misses


class PinCapacitances:
    """Each pin's measured cases, run once however many jobs ask for them.

    The drive and enable arcs of a cell wait for the capacitance of its pad, because each of their points
    is simulated with index_2 less that capacitance.
    """

    def __init__(self, corner, netlist, build, cache):
        self.corner, self.netlist, self.build, self.cache = corner, netlist, build, cache
        self.lock = threading.Lock()
        self.pins = {}

    def case(self, cell, pin, label, levels):
        return self.cases(cell, pin)[label]

    def cases(self, cell, pin):
        with self.lock:
            entry = self.pins.setdefault((cell, pin), {"lock": threading.Lock(), "found": None})
        with entry["lock"]:
            if entry["found"] is None:
                entry["found"] = {label: measured_case(cell, pin, self.corner, self.netlist,
                                                       case_folder(self.build, self.corner, cell, pin, label),
                                                       levels, self.cache)
                                  for label, levels in side_levels(cell, pin, self.corner).items()}
            return entry["found"]

    def written(self, cell, pin):
        """The capacitance the library writes on the pin, in farads, or None where a case was refused."""
        found = self.cases(cell, pin)
        if any(isinstance(value, CapacitanceError) for value in found.values()):
            return None
        return larger(found)[1].mean


def loaded_arc(capacitances, arc, *arguments):
    """An arc whose index_2 counts the output pin's own capacitance, once the pin is measured."""
    capacitance = capacitances.written(arc.cell, arc.pin)
    if capacitance is None:
        return ArcResult(arc, None, miss=f"no capacitance of {arc.pin}, which index_2 counts")
    return characterise_arc(arc, *arguments, pin_capacitance=capacitance)


def readback_point(kit_library, arc, grid):
    """The cell's own driver moves the pad at the fastest c2p slew into the smallest drive load."""
    slews, pad_loads = kit.arc_grid(kit_library, cell_table.make_arc(arc.cell, "drive"))
    return ReadbackPoint(slews[0], pad_loads[0], grid[1][0], decks.start_hold("drive", slews[0], pad_loads[0]))


def library_command(corner):
    return f"trips characterise --corner {corner.name}"


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def clear_outputs(corner, build):
    """Results and library of an earlier run of the corner, so that a run that stops leaves neither."""
    results = build / "trips" / corner.name
    for path in (*(results / name for name in (*RESULT_FILES, "misses.txt")),
                 build / "liberty" / f"{library_name(corner)}.lib"):
        path.unlink(missing_ok=True)


def characterise(corner, cells, build=BUILD, require_cache=False, cores=None):
    started = time.monotonic()
    cpu_started = children_cpu_seconds()
    cores = cores or available_cores()
    set_slots(cores)
    build = Path(build).resolve()
    cache = build / "cache"
    clear_outputs(corner, build)
    signed, netlist = build_netlists(kit.netlist_path(), build)
    located = kit.kit_library_path(corner)
    kit_library = kit.read_kit_library(located.path)

    arcs = [arc for arc in cell_table.built_arcs(kit_library) if arc.cell in cells]
    counter = Counter()
    launched = processes_launched()
    capacitances = PinCapacitances(corner, netlist, build, cache)
    jobs = []
    for arc in arcs:
        grid = kit.arc_grid(kit_library, arc)
        ports = cell_table.subckt_ports_cached(arc.cell)
        point = readback_point(kit_library, arc, grid) if arc.family == "receive" and "c2p_en" in ports else None
        arguments = (arc, corner, netlist, ports, grid, build, cache, counter, cores, point)
        if arc.family in LOADED_FAMILIES and arc.pin in capacitance_pins(kit_library, arc.cell):
            jobs.append((loaded_arc, (capacitances, *arguments)))
        else:
            jobs.append((characterise_arc, arguments))
    cases = [(cell, pin, label, levels) for cell in cells for pin in capacitance_pins(kit_library, cell)
             for label, levels in side_levels(cell, pin, corner).items()]
    for case in cases:
        jobs.append((capacitances.case, case))
    results = run_pool(jobs, workers=len(jobs))
    arc_results = results[:len(arcs)]
    pins, out_cells, capacitance_misses = collect_capacitances(cases, results[len(arcs):], corner)
    arc_results = [result for result in arc_results if result.arc.cell not in out_cells]

    out = build / "trips" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "arcs.json").write_text(json.dumps([table_record(result, counter.reruns.get(result.arc.name, []))
                                                for result in arc_results], indent=1))
    measured = {}
    for (cell, pin), found in pins.items():
        label, value = larger(found)
        record = {"rise": value.rise, "fall": value.fall, "mean": value.mean}
        if len(found) > 1:
            record["written"] = label
            record["cases"] = {name: {"rise": case.rise, "fall": case.fall, "mean": case.mean}
                               for name, case in found.items()}
        measured.setdefault(cell, {})[pin] = record
    (out / "capacitance.json").write_text(json.dumps(measured, indent=1))
    (out / "netlist.json").write_text(json.dumps({"path": str(signed), "sha256": file_hash(signed),
                                                  "merged_path": str(netlist), "merged_sha256": file_hash(netlist)},
                                                 indent=1))
    misses = [f"{result.arc.name}/{corner.name}  {result.miss} (runs in {result.folder})"
              for result in arc_results if result.miss]
    (out / "misses.txt").write_text("".join(line + "\n" for line in misses + capacitance_misses))

    library = write_library(corner, build, library_command(corner))
    elapsed = time.monotonic() - started
    cpu = children_cpu_seconds() - cpu_started
    runs = processes_launched() - launched
    print(f"corner {corner.name}: {len(arcs)} arcs, {len(pins)} pin capacitances, "
          f"{counter.transients} transients, {runs} ngspice runs, {counter.cached_runs} arc decks from the cache, "
          f"{counter.first_try} of {counter.points} points on the first try "
          f"({counter.window_retries} of the rest rerun for a longer hold or release), "
          f"{elapsed:.1f} s on {cores} cores, core use {cpu / (elapsed * cores):.2f} "
          f"({cpu:.0f} ngspice CPU seconds)")
    for cell, cell_pins in measured.items():
        for pin, record in cell_pins.items():
            if "cases" in record:
                shown = ", ".join(f"{case['mean'] * 1e15:.1f} fF with {name.replace('_', ' ')}"
                                  for name, case in record["cases"].items())
                print(f"{cell}/{pin} capacitance: {shown}; wrote {record['written'].replace('_', ' ')}")
    for result in arc_results:
        if result.comparison is not None:
            print(f"enable states: {result.comparison.summary()}")
            print(f"driven edge: {result.comparison.shape_summary()}")
    for line in misses:
        print(f"miss: {line}")
    for line in capacitance_misses:
        print(f"trips: miss: {line}", file=sys.stderr)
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
    run.add_argument("--cells", nargs="+", default=list(cell_table.CELL_FAMILIES))
    run.add_argument("--build", default=str(BUILD))
    run.add_argument("--require-cache", action="store_true", help="fail if any deck has to run ngspice")
    run.add_argument("--cores", type=int, default=available_cores(),
                     help="ngspice runs at once; the points of a step are split over this many decks")
    pin = commands.add_parser("capacitance", help="one pin's capacitance in each of its side states")
    pin.add_argument("--corner", required=True)
    pin.add_argument("--cell", required=True)
    pin.add_argument("--pin", required=True)
    pin.add_argument("--build", default=str(BUILD))
    write = commands.add_parser("liberty", help="write the library of a corner from build/trips again")
    write.add_argument("--corner", required=True)
    write.add_argument("--build", default=str(BUILD))
    arguments = parser.parse_args(argv)
    if arguments.command == "characterise" and arguments.cores < 1:
        parser.error("--cores must be at least 1")

    # corner, cells, pin and kit
    try:
        corner = chosen_corner(arguments.corner)
        if arguments.command == "characterise":
            check_cells(arguments.cells, "--cells")
        elif arguments.command == "capacitance":
            check_cells([arguments.cell], "--cell")
            check_pin(arguments.cell, arguments.pin)
        check_kit(corner, arguments.command)
        if arguments.command == "liberty":
            check_results(corner, arguments.build)
    except Refusal as refusal:
        return refused(refusal)

    # kit faults found during the work
    try:
        if arguments.command == "characterise":
            return characterise(corner, arguments.cells, Path(arguments.build), arguments.require_cache,
                                arguments.cores)
        if arguments.command == "capacitance":
            return pin_capacitance(corner, arguments.cell, arguments.pin, Path(arguments.build))
        print(f"wrote {write_library(corner, Path(arguments.build).resolve(), library_command(corner))}")
    except (kit.KitError, OppositeCharges) as error:
        return refused(error)
    return 0


def pin_capacitance(corner, cell, pin, build):
    build = build.resolve()
    signed, netlist = build_netlists(kit.netlist_path(), build)
    cases = side_levels(cell, pin, corner)
    jobs = [(measured_case, (cell, pin, corner, netlist, case_folder(build, corner, cell, pin, label), levels,
                             build / "cache"))
            for label, levels in cases.items()]
    found = dict(zip(cases, run_pool(jobs, workers=len(jobs))))
    refusals = [(label, error) for label, error in found.items() if isinstance(error, CapacitanceError)]
    if refusals:
        label, error = refusals[0]
        print(f"{cell}/{case_name(pin, label)}: {' '.join(str(error).splitlines())}", file=sys.stderr)
        return 1
    for label, value in found.items():
        print(f"{cell}/{pin} {label.replace('_', ' ') or 'capacitance'}: rise {value.rise * 1e15:.2f} fF, "
              f"fall {value.fall * 1e15:.2f} fF, mean {value.mean * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
