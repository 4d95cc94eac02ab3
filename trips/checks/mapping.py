import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from trips.checks.kit_tables import KitCompareError, same_circuit, text

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "synth" / "iopadmap.tcl"
DESIGN = ROOT / "tests" / "cases" / "pad_ring.v"
TOP = "pad_ring"
DEFAULT_OUT = Path("build/checks/mapping")
YOSYS_SECONDS = 120

PAD_PIN = "pad"
ENABLE_PIN = "c2p_en"
# the script maps three-state drivers with c2p_en active high
PAD_OFF = "c2p_en'"
KIND_ATTRIBUTE = "pad"
KINDS = {
    "input": {"sg13g2_IOPadIn"},
    "output": {"sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut30mA"},
    "inout": {"sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"},
}
# yosys writes "Warning:" and "ERROR:", the slang frontend "warning:" and "error:"
COMPLAINT = re.compile(r"\b(warning|error):", re.IGNORECASE)


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    kind: str
    # instance of the expected kind on each bit, None where the bit is not on its pad pin alone
    pads: tuple

    @property
    def mapped(self):
        return bool(self.pads) and all(self.pads)


# library

def library_pins(library_text):
    """{cell: {pin: its three_state, empty where it has none}} of every cell in a library."""
    try:
        library = parse_liberty(library_text)
    except LibertyParserError as error:
        raise MappingError(f"the library does not read: {error}") from None
    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        if name in cells:
            raise MappingError(f"the library holds {name} twice")
        cells[name] = {text(pin_name): text(pin["three_state"]) if "three_state" in pin else ""
                       for pin in cell.get_groups("pin") for pin_name in pin.args}
    if not cells:
        raise MappingError("the library has no cell")
    return cells


# yosys

def run_yosys(library, design, top, folder, script=SCRIPT):
    for path in (library, design, script):
        if not Path(path).is_file():
            raise MappingError(f"{path} is missing")
    if shutil.which("yosys") is None:
        raise MappingError("Yosys (yosys) is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log, netlist = folder / "yosys.log", folder / "mapped.json"
    for stale in (log, netlist):
        stale.unlink(missing_ok=True)
    command = ["yosys", "-q", "-l", str(log), "-c", str(Path(script).resolve()), "--",
               str(Path(library).resolve()), str(Path(design).resolve()), top, str(netlist)]
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=YOSYS_SECONDS)
    except subprocess.TimeoutExpired:
        raise MappingError(f"Yosys did not finish in {YOSYS_SECONDS} s in {folder}") from None
    if not log.is_file():
        raise MappingError(f"Yosys exited with {done.returncode} and wrote no log: {done.stdout.strip()}")
    complaints = [line.strip() for line in log.read_text().splitlines() if COMPLAINT.search(line)]
    if done.returncode != 0 or complaints:
        first = complaints[0] if complaints else "no warning or error in the log"
        raise MappingError(f"Yosys exited with {done.returncode} and logged {len(complaints)} warnings or errors, "
                           f"the first: {first} (see {log})")
    try:
        return json.loads(netlist.read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"the mapped netlist {netlist} does not read: {error}") from None


# mapped netlist

def top_module(netlist, top):
    try:
        module = netlist["modules"][top]
        module["ports"], module["cells"], module["netnames"]
    except (KeyError, TypeError):
        raise MappingError(f"the mapped netlist has no module {top} with ports, cells and nets") from None
    return module


def check_cells(module, library):
    """Every cell that is not a yosys primitive is a library cell, on pins the library gives it."""
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind.startswith("$"):
            continue
        if kind not in library:
            raise MappingError(f"{name} is a {kind}, which the library does not hold")
        missing = sorted(set(cell["connections"]) - set(library[kind]))
        if missing:
            raise MappingError(f"{name} ({kind}) connects {', '.join(missing)}, which the library's cell lacks")
        if ENABLE_PIN in cell["connections"] and library[kind].get(PAD_PIN) != PAD_OFF:
            raise MappingError(f"{name} ({kind}) is driven with {ENABLE_PIN} active high, but the library's "
                               f"{PAD_PIN} has three_state \"{library[kind].get(PAD_PIN)}\"")


def expected_kind(module, name, direction, library):
    attributes = module["netnames"].get(name, {}).get("attributes", {})
    if KIND_ATTRIBUTE not in attributes:
        raise MappingError(f"port {name} has no {KIND_ATTRIBUTE} attribute naming its pad cell")
    kind = str(attributes[KIND_ATTRIBUTE]).strip()
    if direction not in KINDS:
        raise MappingError(f"port {name} has direction {direction}")
    if kind not in KINDS[direction]:
        raise MappingError(f"port {name} is an {direction} but asks for {kind}")
    if kind not in library:
        raise MappingError(f"port {name} asks for {kind}, which the library does not hold")
    return kind


def port_pads(module, library):
    """Each top port with the pad of its expected kind on every bit."""
    users = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            users.setdefault(bit, []).append(("port", name, None))
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                users.setdefault(bit, []).append((cell["type"], name, pin))

    found = []
    for name, port in module["ports"].items():
        kind = expected_kind(module, name, port["direction"], library)
        pads = []
        for bit in port["bits"]:
            others = [user for user in users[bit] if user != ("port", name, None)]
            # a constant bit is a string, and the pad must be the bit's only other user
            alone = isinstance(bit, int) and len(others) == 1
            pads.append(others[0][1] if alone and others[0][0] == kind and others[0][2] == PAD_PIN else None)
        found.append(Port(name, port["direction"], kind, tuple(pads)))
    if not found:
        raise MappingError("the top module has no port")
    return found


def check(library, design, top, folder, script=SCRIPT):
    cells = library_pins(Path(library).read_text())
    module = top_module(run_yosys(library, design, top, folder, script), top)
    try:
        check_cells(module, cells)
        return port_pads(module, cells)
    except (KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"the mapped netlist is not laid out as Yosys writes it ({error!r})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-mapping")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--netlist", type=Path,
                        help="the sign-off's cells file, which must include the netlist the library was characterised on")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", DEFAULT_OUT)))
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist is not None:
            same_circuit(Path(arguments.lib).read_text(), arguments.netlist.read_text())
        ports = check(arguments.lib, arguments.design, arguments.top, arguments.out)
    except (MappingError, KitCompareError, OSError) as error:
        print(f"mapping check failed: {error}", file=sys.stderr)
        return 1

    for port in ports:
        where = f"{port.kind} {' '.join(port.pads)}" if port.mapped else f"not on the pad pin of one {port.kind}"
        print(f"{port.name} ({port.direction}): {where}")
    unmapped = [port.name for port in ports if not port.mapped]
    print(f"ports = {len(ports)}")
    print(f"unmapped_ports = {len(unmapped)}")
    if unmapped:
        print(f"mapping check failed: not on their pads: {', '.join(unmapped)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
