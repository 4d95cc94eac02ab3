from pathlib import Path

import pytest

from trips import corners
from trips.corners import Corner, CornerError, get_corner, load_corners

CASES = Path(__file__).parent / "cases"


def test_named_corners():
    corners = load_corners()
    assert list(corners) == ["nominal", "burn-in", "cold-start"]
    assert corners["nominal"] == Corner("nominal", "tt", 1.2, 3.3, 25)
    assert corners["burn-in"] == Corner("burn-in", "ss", 1.08, 3.0, 125)
    assert corners["cold-start"] == Corner("cold-start", "ff", 1.32, 3.6, -40)


@pytest.mark.parametrize("name, sections", [
    ("nominal", ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt")),
    ("burn-in", ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss")),
    ("cold-start", ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff")),
])
def test_sections(name, sections):
    corner = get_corner(name)
    assert (corner.mos_section, corner.res, corner.cap, corner.hbt, corner.dio) == sections


@pytest.mark.parametrize("temperature, flagged", [
    (125, False), (126, True), (-40, False), (-41, True), (25, False),
])
def test_model_extrapolation(temperature, flagged):
    assert Corner("probe", "tt", 1.2, 3.3, temperature).model_extrapolation is flagged


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="has no corner hot-soak"):
        get_corner("hot-soak")


def test_missing_key_fails():
    with pytest.raises(CornerError, match="corner nominal has no iovdd"):
        load_corners(CASES / "corners_missing_key.toml")


def test_unknown_mos_fails():
    with pytest.raises(CornerError, match="MOS corner 'sf' is not one of tt, ss, ff"):
        load_corners(CASES / "corners_unknown_mos.toml")


def test_text_voltage_fails():
    with pytest.raises(CornerError, match="vdd must be a number"):
        load_corners(CASES / "corners_text_voltage.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CornerError, match="corners.toml is missing"):
        load_corners(tmp_path / "corners.toml")


def test_wrong_key_names_both_keys():
    with pytest.raises(CornerError, match="corner nominal has no vdd and has unknown keys vcc"):
        load_corners(CASES / "corners_wrong_key.toml")


def test_corner_file_is_read_at_call_time(monkeypatch):
    monkeypatch.setattr(corners, "CORNERS_FILE", CASES / "corners_unknown_mos.toml")
    with pytest.raises(CornerError, match="corners_unknown_mos.toml: corner skewed: MOS corner 'sf'"):
        load_corners()
    with pytest.raises(CornerError, match="corners_unknown_mos.toml: corner skewed: MOS corner 'sf'"):
        get_corner("nominal")


@pytest.mark.parametrize("case, shown", [
    ("corners_list_mos.toml", "['tt']"),
    ("corners_table_mos.toml", "{'a': 1}"),
], ids=["list", "table"])
def test_mos_that_is_not_a_string_fails(case, shown):
    with pytest.raises(CornerError) as raised:
        load_corners(CASES / case)
    assert str(raised.value) == f"{CASES / case}: corner nominal: mos must be a string, not {shown}"


def test_corner_file_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "corners.toml"
    text = b'[nominal]\nmos = "t\xfft"\nvdd = 1.20\niovdd = 3.3\ntemperature = 25\n'
    path.write_bytes(text)
    with pytest.raises(CornerError) as raised:
        load_corners(path)
    assert str(raised.value) == f"{path} is not UTF-8 text (byte 0xff at offset {text.index(0xff)})"
