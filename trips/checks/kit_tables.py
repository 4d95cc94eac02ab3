import argparse
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from trips import kit
from trips.corners import get_corner
from trips.ngspice import file_hash
from trips.tables import interpolator

CLASSES = {
    "delay": ("cell_rise", "cell_fall"),
    "slew": ("rise_transition", "fall_transition"),
}


NETLIST_HASH = re.compile(r"SHA-256 ([0-9a-f]{64})")
INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


class KitCompareError(RuntimeError):
    pass


def same_circuit(library_text, netlist_text):
    """The library must have been characterised on a netlist that the sign-off's cells file includes."""
    recorded = NETLIST_HASH.search(library_text)
    if recorded is None:
        raise KitCompareError("the library records no netlist hash")
    included = INCLUDE.findall(netlist_text)
    if not included:
        raise KitCompareError("the sign-off netlist includes no file")
    hashes = {file_hash(path) for path in included}
    if recorded.group(1) not in hashes:
        raise KitCompareError("the library was characterised on another netlist than the sign-off simulates")


def family(timing_type, related_pin, pin):
    if timing_type == "three_state_enable":
        return "enable"
    if timing_type == "three_state_disable":
        return "disable"
    if timing_type == "combinational" and pin == "pad":
        return "drive"
    if timing_type == "combinational" and related_pin == "pad":
        return "receive"
    raise KitCompareError(f"no arc class for {timing_type} from {related_pin} to {pin}")


def text(value):
    return str(value).strip('"')


def table(group, name, place):
    groups = group.get_groups(name)
    if len(groups) != 1:
        raise KitCompareError(f"{place} has no {name}" if not groups else f"{place} has {len(groups)} {name}")
    found = groups[0]
    try:
        index_1 = [float(value) for value in found.get_array("index_1")[0]]
        index_2 = [float(value) for value in found.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in found.get_array("values")]
    except (TypeError, ValueError, IndexError) as error:
        raise KitCompareError(f"{place} {name} does not read as a table: {error}") from None
    if not index_1 or not index_2 or [len(row) for row in values] != [len(index_2)] * len(index_1):
        raise KitCompareError(f"{place} {name} has values that do not match its indices")
    return index_1, index_2, np.array(values)


def timings(library, place):
    """{(cell, related_pin, pin, timing_type): timing group} of a parsed library."""
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (text(cell.args[0]), text(timing["related_pin"]), text(pin.args[0]),
                       text(timing["timing_type"]))
                if key in found:
                    raise KitCompareError(f"{place} holds two timing groups for {key}")
                found[key] = timing
    return found


def relative_errors(ours, theirs, place):
    """Our table, interpolated at each of the kit's points, against the kit's value there."""
    index_1, index_2, values = ours
    kit_1, kit_2, kit_values = theirs
    zeros = np.argwhere(kit_values == 0)
    if zeros.size:
        i, j = zeros[0]
        raise KitCompareError(f"{place} has a kit value of zero at ({kit_1[i]}, {kit_2[j]})")
    points = np.stack(np.meshgrid(kit_1, kit_2, indexing="ij"), axis=-1)
    interpolated = interpolator(index_1, index_2, values)(points)
    return (np.abs(interpolated - kit_values) / np.abs(kit_values)).ravel()


NOT_COMPARED = ("disable_slew: not compared, because the kit's disable transition tables equal its disable "
                "delay tables value for value")


def kit_copies_delays(timing, place):
    """The reason the disable slew class is not compared must hold for every kit arc."""
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        delays = table(timing, delay, f"kit {place}")
        transitions = table(timing, transition, f"kit {place}")
        if not all(np.array_equal(np.asarray(a), np.asarray(b)) for a, b in zip(delays, transitions)):
            raise KitCompareError(f"kit {place} has a {transition} table that differs from its {delay}, "
                                  f"so its disable slews must be compared")


def compare(library_text, kit_text, per_table=False):
    """Median relative error in percent per arc class, such as drive_delay.

    With per_table, each table gets its own median as well (drive_cell_rise), for the report only:
    the bound is the specification's per arc class.
    """
    ours = timings(parse_liberty(library_text), "the library")
    theirs = timings(parse_liberty(kit_text), "the kit library")
    if not ours:
        raise KitCompareError("the library holds no timing group")
    errors = {}
    for key, timing in ours.items():
        if key not in theirs:
            raise KitCompareError(f"the kit library has no arc {key}")
        arc_class = family(key[3], key[1], key[2])
        place = "/".join(key[:3])
        for kind, names in CLASSES.items():
            if arc_class == "disable" and kind == "slew":
                kit_copies_delays(theirs[key], place)
                continue
            for name in names:
                found = relative_errors(table(timing, name, place), table(theirs[key], name, f"kit {place}"), place)
                errors.setdefault(f"{arc_class}_{kind}", []).append(found)
                if per_table:
                    errors.setdefault(f"{arc_class}_{name}", []).append(found)
    return {name: 100 * float(np.median(np.concatenate(parts))) for name, parts in sorted(errors.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-kit-tables")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="the sign-off's cells file ($SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    corner = get_corner(arguments.corner)
    located = kit.kit_library_path(corner)
    if not located.exact:
        print(f"corner {corner.name} has no kit library of the same process, supplies and temperature",
              file=sys.stderr)
        return 1
    library_text = Path(arguments.lib).read_text()
    same_circuit(library_text, Path(arguments.netlist).read_text())
    medians = compare(library_text, located.path.read_text(), per_table=True)
    for name, value in medians.items():
        print(f"{name}_median_pct = {value:.3f}")
    if any(name.startswith("disable_") for name in medians):
        print(NOT_COMPARED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
