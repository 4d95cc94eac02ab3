import hashlib

import pytest

from trips.checks.kit_tables import KitCompareError, compare, same_circuit

KIT_VALUES = {
    "cell_rise": [[1.0, 2.0], [3.0, 4.0]],
    "cell_fall": [[1.5, 2.5], [3.5, 4.5]],
    "rise_transition": [[0.5, 1.0], [1.5, 2.0]],
    "fall_transition": [[0.6, 1.1], [1.6, 2.1]],
}


def library(values, index_1="0.02, 2.5", index_2="1, 15", header="", cell="sg13g2_IOPadOut16mA",
            related_pin="c2p", timing_type="combinational"):
    tables = []
    for name, rows in values.items():
        body = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
        tables.append(f'{name} (t) {{ index_1 ("{index_1}"); index_2 ("{index_2}"); values ({body}); }}')
    return (f"/* {header} */ library (test) {{ time_unit : \"1ns\"; cell ({cell}) {{ pin (pad) {{ "
            f"direction : output; timing () {{ related_pin : \"{related_pin}\"; timing_type : {timing_type}; "
            f"{' '.join(tables)} }} }} }} }}")


def scaled(factors):
    """KIT_VALUES with cell_rise scaled point by point, other tables unchanged."""
    values = {name: [row[:] for row in rows] for name, rows in KIT_VALUES.items()}
    values["cell_rise"] = [[value * factor for value, factor in zip(row, row_factors)]
                           for row, row_factors in zip(KIT_VALUES["cell_rise"], factors)]
    return values


def test_equal_tables_give_zero():
    medians = compare(library(KIT_VALUES), library(KIT_VALUES))
    assert medians == {"drive_delay": 0.0, "drive_slew": 0.0}


def test_median_of_a_hand_worked_case():
    # cell_rise errors 10, 20, 30, 40 %; cell_fall errors 0: the median of the eight is 5 %
    medians = compare(library(scaled([[1.1, 1.2], [1.3, 1.4]])), library(KIT_VALUES))
    assert medians["drive_delay"] == pytest.approx(5.0)


def test_median_does_not_depend_on_the_order():
    one = compare(library(scaled([[1.1, 1.4], [1.2, 1.3]])), library(KIT_VALUES))
    other = compare(library(scaled([[1.4, 1.1], [1.3, 1.2]])), library(KIT_VALUES))
    assert one == other


def test_a_library_just_past_and_just_inside_twenty_five_percent():
    every = {name: [[value * 1.2501 for value in row] for row in rows] for name, rows in KIT_VALUES.items()}
    assert compare(library(every), library(KIT_VALUES))["drive_delay"] > 25
    every = {name: [[value * 1.2499 for value in row] for row in rows] for name, rows in KIT_VALUES.items()}
    assert compare(library(every), library(KIT_VALUES))["drive_delay"] < 25


def test_ours_is_interpolated_at_the_kit_points():
    # our grid has an extra point between the kit's; at the kit's own points the tables agree
    values = {name: [row, [(a + b) / 2 for a, b in zip(row, rows[1])], rows[1]]
              for name, rows in KIT_VALUES.items() for row in [rows[0]]}
    medians = compare(library(values, index_1="0.02, 1.26, 2.5"), library(KIT_VALUES))
    assert medians["drive_delay"] == pytest.approx(0.0, abs=1e-9)


def test_a_missing_table_fails():
    values = {name: rows for name, rows in KIT_VALUES.items() if name != "cell_fall"}
    with pytest.raises(KitCompareError, match="no cell_fall"):
        compare(library(values), library(KIT_VALUES))


def test_an_arc_the_kit_lacks_fails():
    with pytest.raises(KitCompareError, match="no arc"):
        compare(library(KIT_VALUES, cell="sg13g2_IOPadTriOut4mA"), library(KIT_VALUES))


def test_a_garbled_library_fails():
    with pytest.raises(Exception):
        compare("library (x) { cell (", library(KIT_VALUES))


def test_a_kit_value_of_zero_fails():
    values = {name: [row[:] for row in rows] for name, rows in KIT_VALUES.items()}
    values["cell_rise"][0][0] = 0
    with pytest.raises(KitCompareError, match="zero"):
        compare(library(KIT_VALUES), library(values))


def test_the_library_must_come_from_the_simulated_netlist(tmp_path):
    netlist = tmp_path / "sg13g2_io.sp"
    netlist.write_text("* errata netlist\n")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    cells = f'* cells\n.include "{netlist}"\n'
    same_circuit(library(KIT_VALUES, header=f"SHA-256 {digest}"), cells)
    with pytest.raises(KitCompareError, match="another netlist"):
        same_circuit(library(KIT_VALUES, header="SHA-256 " + "1" * 64), cells)
    with pytest.raises(KitCompareError, match="no netlist hash"):
        same_circuit(library(KIT_VALUES), cells)
    with pytest.raises(KitCompareError, match="includes no file"):
        same_circuit(library(KIT_VALUES, header=f"SHA-256 {digest}"), "* nothing\n")


def test_the_sign_off_netlist_is_tied_by_the_unmerged_hash(tmp_path):
    fingers, merged = tmp_path / "sg13g2_io.sp", tmp_path / "sg13g2_io_merged.sp"
    fingers.write_text("* errata netlist\n")
    merged.write_text("* errata netlist, fingers merged\n")
    digests = [hashlib.sha256(path.read_bytes()).hexdigest() for path in (fingers, merged)]
    header = (f"Netlist sg13g2_io.sp, SHA-256 {digests[0]}, as the sign-off simulates it. "
              f"Characterised on sg13g2_io_merged.sp, SHA-256 {digests[1]}")
    same_circuit(library(KIT_VALUES, header=header), f'.include "{fingers}"\n')
    with pytest.raises(KitCompareError, match="another netlist"):
        same_circuit(library(KIT_VALUES, header=header), f'.include "{merged}"\n')


def test_each_table_can_be_reported_on_its_own():
    # cell_rise 20 % high everywhere, cell_fall exact: the class median pools both
    medians = compare(library(scaled([[1.2, 1.2], [1.2, 1.2]])), library(KIT_VALUES), per_table=True)
    assert medians["drive_cell_rise"] == pytest.approx(20.0)
    assert medians["drive_cell_fall"] == pytest.approx(0.0)
    assert medians["drive_delay"] == pytest.approx(10.0)
    assert "drive_cell_rise" not in compare(library(KIT_VALUES), library(KIT_VALUES))


def test_a_short_include_line_is_followed(tmp_path):
    netlist = tmp_path / "sg13g2_io.sp"
    netlist.write_text("* errata netlist\n")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    same_circuit(library(KIT_VALUES, header=f"SHA-256 {digest}"), f".inc {netlist}\n")


def test_ours_is_extrapolated_to_kit_points_beyond_its_grid():
    # our grid stops halfway; the kit's tables are linear, so extrapolation meets their last row
    values = {name: [rows[0], [(a + b) / 2 for a, b in zip(*rows)]] for name, rows in KIT_VALUES.items()}
    medians = compare(library(values, index_1="0.02, 1.26"), library(KIT_VALUES))
    assert medians["drive_delay"] == pytest.approx(0.0, abs=1e-9)
    assert medians["drive_slew"] == pytest.approx(0.0, abs=1e-9)


def test_a_kit_table_with_more_index_points_than_rows_fails():
    with pytest.raises(KitCompareError, match="do not match"):
        compare(library(KIT_VALUES), library(KIT_VALUES, index_1="0.02, 1.26, 2.5"))


def test_a_ragged_table_fails():
    values = {name: [row[:] for row in rows] for name, rows in KIT_VALUES.items()}
    values["cell_fall"][1] = values["cell_fall"][1][:1]
    with pytest.raises(KitCompareError, match="does not read as a table"):
        compare(library(values), library(KIT_VALUES))


def test_rows_shorter_than_index_2_fail():
    values = {name: [row[:1] for row in rows] for name, rows in KIT_VALUES.items()}
    with pytest.raises(KitCompareError, match="do not match"):
        compare(library(KIT_VALUES), library(values))


# three-state classes

DISABLE_VALUES = {
    "cell_rise": [[1.0, 1.0], [2.0, 2.0]],
    "cell_fall": [[1.5, 1.5], [2.5, 2.5]],
    "rise_transition": [[1.0, 1.0], [2.0, 2.0]],
    "fall_transition": [[1.5, 1.5], [2.5, 2.5]],
}


def three_state(values, timing_type):
    return library(values, cell="sg13g2_IOPadTriOut30mA", related_pin="c2p_en", timing_type=timing_type)


def test_enable_arcs_form_their_own_classes():
    medians = compare(three_state(scaled([[1.1, 1.2], [1.3, 1.4]]), "three_state_enable"),
                      three_state(KIT_VALUES, "three_state_enable"))
    assert medians == {"enable_delay": pytest.approx(5.0), "enable_slew": 0.0}


def test_disable_slews_are_not_compared():
    ours = {name: [[value * 1.1 for value in row] for row in rows] for name, rows in DISABLE_VALUES.items()}
    ours["rise_transition"] = [[9.0, 9.0], [9.0, 9.0]]
    medians = compare(three_state(ours, "three_state_disable"), three_state(DISABLE_VALUES, "three_state_disable"))
    assert medians == {"disable_delay": pytest.approx(10.0)}


def test_a_kit_disable_transition_unlike_its_delay_fails():
    kit_values = dict(DISABLE_VALUES, fall_transition=[[1.5, 1.5], [2.5, 2.6]])
    with pytest.raises(KitCompareError, match="fall_transition table that differs from its cell_fall"):
        compare(three_state(DISABLE_VALUES, "three_state_disable"), three_state(kit_values, "three_state_disable"))
