import pytest

from trips import cells as cell_table
from trips import cli, kit
from trips.capacitance import PinCapacitance


def case(mean):
    return PinCapacitance(mean, mean, mean)


@pytest.mark.parametrize("first, second, chosen", [(100e-15, 120e-15, "c2p_high"), (120e-15, 100e-15, "c2p_low")])
def test_larger_pad_capacitance_is_written_in_either_order(first, second, chosen):
    label, value = cli.larger({"c2p_low": case(first), "c2p_high": case(second)})
    assert label == chosen
    assert value.mean == max(first, second)


def test_equal_pad_capacitances_keep_the_first():
    assert cli.larger({"c2p_low": case(100e-15), "c2p_high": case(100e-15)})[0] == "c2p_low"


def test_no_case_to_choose_from_fails():
    with pytest.raises(ValueError):
        cli.larger({})


def test_three_state_pad_is_measured_with_the_driver_off_at_both_levels(corner):
    cases = cli.side_levels("sg13g2_IOPadTriOut30mA", "pad", corner)
    assert cases == {"c2p_low": {"c2p_en": 0, "c2p": 0}, "c2p_high": {"c2p_en": 0, "c2p": corner.vdd}}


@pytest.mark.parametrize("cell, pin, levels", [
    ("sg13g2_IOPadTriOut30mA", "c2p", {"c2p_en": 0}),
    ("sg13g2_IOPadTriOut30mA", "c2p_en", {"c2p": 0}),
    ("sg13g2_IOPadOut16mA", "c2p", {}),
    ("sg13g2_IOPadIn", "pad", {}),
])
def test_other_pins_have_one_case(corner, cell, pin, levels):
    assert cli.side_levels(cell, pin, corner) == {"": levels}


def test_capacitance_pins_take_inputs_and_three_state_outputs(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    assert sorted(cli.capacitance_pins(library, "sg13g2_IOPadTriOut4mA")) == ["c2p", "c2p_en", "pad"]
    assert cli.capacitance_pins(library, "sg13g2_IOPadOut16mA") == ["c2p"]
    assert cli.capacitance_pins(library, "sg13g2_IOPadIn") == ["pad"]


def test_inout_pad_is_measured_with_the_driver_off_and_p2c_has_no_capacitance(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    assert sorted(cli.capacitance_pins(library, "sg13g2_IOPadInOut16mA")) == ["c2p", "c2p_en", "pad"]
    assert cli.side_levels("sg13g2_IOPadInOut30mA", "pad", corner) == cli.pad_levels(corner)


def test_readback_drives_the_smallest_grid_loads_at_the_fastest_slew(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    arc = cell_table.make_arc("sg13g2_IOPadInOut30mA", "receive")
    grid = kit.arc_grid(library, arc)
    point = cli.readback_point(library, arc, grid)
    slews, loads = kit.arc_grid(library, cell_table.make_arc("sg13g2_IOPadInOut30mA", "drive"))
    assert (point.slew, point.pad_load, point.p2c_load) == (min(slews), min(loads), min(grid[1]))
    assert point.pad_load == pytest.approx(1e-12) and point.p2c_load == pytest.approx(24e-15)
