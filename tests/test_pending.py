import pytest

from trips.checks.pending import PendingError, accuracy_rows, main, read_rows, unlisted_misses

CONFIG = """
kind = "models"
[[spec]]
name = "kit_drive_delay"
figure = "kit.drive_delay_median_pct"
max = 25
[[spec]]
name = "z_state_distance"
figure = "z_state.worst_distance"
max = 0.1
[[spec]]
name = "net_load_worst"
figure = "net_load.worst_ratio"
max = 1
"""


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "trips.toml"
    path.write_text(CONFIG)
    return path


def write(tmp_path, text, name="pending"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_rows_are_read(tmp_path):
    rows = read_rows(write(tmp_path, "corner:burn-in   not built yet\n\n# note\n"))
    assert rows == {"corner:burn-in": "not built yet"}


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_rows(tmp_path / "pending")


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match="no reason"):
        read_rows(write(tmp_path, "corner:burn-in\n"))


def test_repeated_row_fails(tmp_path):
    with pytest.raises(PendingError, match="repeats"):
        read_rows(write(tmp_path, "a:b  one\na:b  two\n"))


def test_sign_off_accuracy_rows_are_refused(config):
    rows = {"trips:arcs:sg13g2_IOPadIn/nominal/delay/pad-p2c/rise": "x", "trips:reference": "x",
            "trips:liberty:sg13g2_IOPadTriOut4mA/nominal/present": "not built yet"}
    assert sorted(accuracy_rows(rows, [config])) == ["trips:arcs:sg13g2_IOPadIn/nominal/delay/pad-p2c/rise",
                                                     "trips:reference"]


def test_a_spec_row_that_exists_is_refused(config):
    assert accuracy_rows({"trips:spec:kit_drive_delay": "x"}, [config]) == ["trips:spec:kit_drive_delay"]
    assert accuracy_rows({"trips:spec:kit_*": "x"}, [config]) == ["trips:spec:kit_*"]
    assert accuracy_rows({"check:timed_path": "not built yet"}, [config]) == []


def test_every_spec_row_is_refused(config):
    assert accuracy_rows({"trips:spec:z_state_distance": "misses by 0.0002"}, [config]) == [
        "trips:spec:z_state_distance"]
    assert accuracy_rows({"trips:spec:*": "x"}, [config]) == ["trips:spec:*"]


def test_rows_of_another_configuration_are_not_judged_here(config):
    assert accuracy_rows({"other:arcs": "x"}, [config]) == []


def test_a_miss_must_be_listed(tmp_path):
    misses = write(tmp_path, "sg13g2_IOPadIn/pad->p2c/nominal  cell_rise misses interpolation\n", "misses.txt")
    assert unlisted_misses({}, [misses]) == ["sg13g2_IOPadIn/pad->p2c/nominal  cell_rise misses interpolation"]
    assert unlisted_misses({"sg13g2_IOPadIn/pad->p2c/nominal": "misses by 3 ps"}, [misses]) == []
    assert unlisted_misses({"sg13g2_IOPadIn/*": "left out"}, [misses]) == []


def test_command_fails_on_an_accuracy_row(tmp_path, config, capsys):
    pending = write(tmp_path, "trips:spec:kit_drive_delay   median above 25 %\n")
    assert main(["--pending", str(pending), "--config", str(config)]) == 1
    assert "accuracy check trips:spec:kit_drive_delay" in capsys.readouterr().out


def test_command_passes_and_prints_the_list(tmp_path, config, capsys):
    pending = write(tmp_path, "report:drift   not built yet\n")
    assert main(["--pending", str(pending), "--config", str(config)]) == 0
    assert "report:drift  not built yet" in capsys.readouterr().out


ITEM = "trips:arcs:sg13g2_IOPadInOut30mA/nominal/slew/c2p-pad/rise"
TOOL = "tool: the arcs check places index_2 outside the cell; the own check net_load_worst stands in"


def test_a_tool_row_of_one_arcs_item_with_an_own_check_standing_in_is_kept(config):
    assert accuracy_rows({ITEM: TOOL}, [config]) == []


@pytest.mark.parametrize("key, reason", [
    (ITEM, TOOL.replace("tool: ", "")),
    (ITEM, TOOL.replace("net_load_worst", "net_load_best")),
    (ITEM, "tool: the arcs check places index_2 outside the cell"),
    ("trips:arcs:sg13g2_IOPadInOut30mA/nominal/slew/*", TOOL),
    ("trips:arcs", TOOL),
    ("trips:reference", TOOL),
    ("trips:spec:kit_drive_delay", TOOL),
])
def test_other_tool_rows_under_an_accuracy_check_are_refused(config, key, reason):
    assert accuracy_rows({key: reason}, [config]) == [key]
