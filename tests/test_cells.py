from pathlib import Path

import pytest

from trips import decks, kit
from trips.cells import CELL_FAMILIES, ThreeStateError, built_arcs, capacitance_pins, make_arc, subckt_ports_cached, three_state_sense

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("three_state", ["c2p_en'", "!c2p_en", " c2p_en ' "])
def test_active_high_enable(three_state):
    assert three_state_sense("enable", three_state, "c2p_en") == "positive_unate"
    assert three_state_sense("disable", three_state, "c2p_en") == "negative_unate"


def test_active_low_enable():
    assert three_state_sense("enable", "c2p_en", "c2p_en") == "negative_unate"
    assert three_state_sense("disable", "c2p_en", "c2p_en") == "positive_unate"


def test_active_low_case_file_inverts_both_senses():
    library = kit.read_kit_library(CASES / "kit_active_low_enable.lib")
    three_state = library.cells["active_low_pad"].pins["pad"].three_state
    enable = make_arc("sg13g2_IOPadTriOut4mA", "enable", three_state)
    disable = make_arc("sg13g2_IOPadTriOut4mA", "disable", three_state)
    assert (enable.timing_type, enable.timing_sense) == ("three_state_enable", "negative_unate")
    assert (disable.timing_type, disable.timing_sense) == ("three_state_disable", "positive_unate")


@pytest.mark.parametrize("three_state, message", [
    (None, "no three_state"),
    ("c2p_en & c2p", "not a single pin"),
    ("!c2p_en'", "not a single pin"),
    ("", "not a single pin"),
    ("c2p'", "does not depend on c2p_en"),
])
def test_three_state_that_gives_no_sense(three_state, message):
    with pytest.raises(ThreeStateError, match=message):
        make_arc("sg13g2_IOPadTriOut30mA", "enable", three_state)


def test_kit_three_state_cells_are_active_high(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    senses = {(arc.cell, arc.family): arc.timing_sense for arc in built_arcs(library)}
    for cell in ("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut30mA"):
        assert senses[(cell, "drive")] == "positive_unate"
        assert senses[(cell, "enable")] == "positive_unate"
        assert senses[(cell, "disable")] == "negative_unate"


@pytest.mark.parametrize("family", ["enable", "disable"])
def test_no_deck_is_written_for_an_active_low_enable(corner, tmp_path, family):
    arc = make_arc("sg13g2_IOPadTriOut30mA", family, "c2p_en")
    point = decks.Point("p0", 0.1e-9, 1e-12, 5e-12, hold=4e-9)
    with pytest.raises(ValueError, match="active-high enable"):
        decks.transition_deck(arc, corner, tmp_path / "sg13g2_io.sp", subckt_ports_cached(arc.cell), [point])


def test_inout_cells_have_four_families_and_no_when(corner):
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    arcs = {(arc.cell, arc.family): arc for arc in built_arcs(library)}
    for cell in ("sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"):
        assert {family for name, family in arcs if name == cell} == {"drive", "enable", "disable", "receive"}
        receive = arcs[(cell, "receive")]
        assert (receive.related_pin, receive.pin, receive.timing_type) == ("pad", "p2c", "combinational")
        assert not hasattr(receive, "when")
        assert arcs[(cell, "enable")].timing_sense == "positive_unate"
        assert arcs[(cell, "disable")].timing_sense == "negative_unate"


def test_capacitance_pins_follow_the_kit_directions(corner):
    from trips.cli import capacitance_pins as kit_pins
    library = kit.read_kit_library(kit.kit_library_path(corner).path)
    for cell in CELL_FAMILIES:
        assert sorted(capacitance_pins(cell)) == sorted(kit_pins(library, cell)), cell
    directions = {"pad_input": "input", "three_state_pad": "output", "bidirectional_pad": "inout"}
    for cell in ("sg13g2_IOPadIn", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA"):
        assert library.cells[cell].pins["pad"].direction == directions[capacitance_pins(cell)["pad"]]


def test_capacitance_pins_of_an_unknown_cell_fail():
    with pytest.raises(KeyError, match="nocell"):
        capacitance_pins("nocell")
