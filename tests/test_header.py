import pytest

from trips.checks.header import HeaderError, corner_header


def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_the_corner_header_gives_its_numbers(corner, tmp_path):
    found = corner_header(header(tmp_path, "* nominal\n.temp 25\n.param vdd=1.2\n.PARAM VDDIO = 3.3\n"), corner)
    assert found == {".temp": 25.0, "vdd": 1.2, "vddio": 3.3}


@pytest.mark.parametrize("text, message", [
    ("* nominal\n.temp 25\n.param vdd=1.2\n.param vddio=3.31\n", "sets vddio 3.31, corner nominal has 3.3"),
    ("* nominal\n.temp 125\n.param vdd=1.2\n.param vddio=3.3\n", "sets .temp 125"),
    ("* nominal\n.param vdd=1.2\n.param vddio=3.3\n", "sets no .temp"),
    ("* nominal\n.temp 25\n.param vdd=1.2V\n.param vddio=3.3\n", "vdd '1.2V' does not parse"),
])
def test_a_header_of_another_corner_or_garbled_fails(corner, tmp_path, text, message):
    with pytest.raises(HeaderError, match=message):
        corner_header(header(tmp_path, text), corner)


def test_a_missing_header_fails(corner, tmp_path):
    with pytest.raises(FileNotFoundError):
        corner_header(tmp_path / "none.spice", corner)
