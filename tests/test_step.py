from dataclasses import replace

import pytest

from trips import cells as cell_table
from trips import kit, options
from trips.characterise import Counter, pilot
from trips.corners import get_corner
from trips.step_study import SetRun, compare, run_set

# the cell of each family whose smallest slew into the smallest load is kept against the reference
FAMILY_CELLS = {
    "drive": "sg13g2_IOPadOut16mA",
    "receive": "sg13g2_IOPadIn",
    "enable": "sg13g2_IOPadTriOut30mA",
    "disable": "sg13g2_IOPadTriOut30mA",
}
CORNERS = ("nominal", "burn-in", "cold-start")


def fixed_point(family, corner_name, netlist, folder):
    corner = get_corner(corner_name)
    kit_library = kit.read_kit_library(kit.kit_library_path(corner).path)
    three_state = kit_library.cells[FAMILY_CELLS[family]].pins["pad"].three_state
    arc = cell_table.make_arc(FAMILY_CELLS[family], family, three_state)
    ports = cell_table.subckt_ports(netlist, arc.cell)
    grid = kit.arc_grid(kit_library, arc)
    expectation = pilot(arc, corner, netlist, ports, grid, folder / "pilot", None, Counter(), 1)
    coordinates = [(grid[0][0], grid[1][0])]

    def run(option_set):
        return run_set(arc, corner, netlist, ports, coordinates, expectation, option_set,
                       folder / option_set.name.replace(" ", "_").replace(",", ""), None)
    return run


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("family", sorted(FAMILY_CELLS))
def test_chosen_set_lies_within_the_bound_of_the_reference(family, corner_name, netlist, tmp_path):
    run = fixed_point(family, corner_name, netlist, tmp_path)
    reference = run(options.REFERENCE)
    chosen = run(options.chosen(family))
    difference = compare(chosen, reference)
    assert difference.within, (f"{family} at {corner_name}: {difference.seconds * 1e12:.3f} ps, "
                               f"{difference.ratio:.2f} of the bound, {difference.quantity} {difference.failure}")

    # the same values moved just past the bound at one quantity fail
    coordinate = next(iter(reference.values))
    value = reference.values[coordinate]["cell_fall"]
    moved = {coordinate: {**reference.values[coordinate], "cell_fall": value + 1.01 * options.bound(value)}}
    assert not compare(replace(reference, values=moved), reference).within
    inside = {coordinate: {**reference.values[coordinate], "cell_fall": value + 0.99 * options.bound(value)}}
    assert compare(SetRun(chosen.option_set, 0.0, inside), reference).within
