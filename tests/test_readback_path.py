import re
import subprocess
from pathlib import Path

import pytest

from trips.checks.timed_path import stdcell_file

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "trips_nominal.lib"
VERILOG = ROOT / "tests" / "cases" / "readback_path.v"
SCRIPT = ROOT / "sta" / "readback_path.tcl"
SECTION = re.compile(r"readback begin (\w+)\n(.*?)readback end \1", re.DOTALL)
ARRIVAL = re.compile(r"^\s*([-\d.]+)\s+data arrival time", re.MULTILINE)


def sections(corner, library, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text("\n".join([f"set pad_library {library}", f"set cell_library {stdcell_file(corner, 'lib')}",
                                 f"set verilog {VERILOG}", f"source {SCRIPT}", ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(SECTION.findall(done.stdout))
    assert set(found) == {"from_port", "from_launch"}, done.stdout
    return found


def arrival(section):
    times = ARRIVAL.findall(section)
    return float(times[0]) if times else None


@pytest.fixture(scope="module")
def library():
    if "cell (sg13g2_IOPadInOut30mA)" not in LIBRARY.read_text():
        pytest.fail(f"{LIBRARY} holds no sg13g2_IOPadInOut30mA")
    return LIBRARY


def test_pad_read_back_is_timed_while_the_driver_is_on(corner, library, tmp_path):
    found = sections(corner, library, tmp_path)
    assert "io/p2c (sg13g2_IOPadInOut30mA)" in found["from_port"]
    # input delay of 1 ns plus a receive delay of some hundred picoseconds
    assert 1.05 < arrival(found["from_port"]) < 3


def test_a_when_condition_would_drop_that_path(corner, library, tmp_path):
    text = library.read_text()
    cell = text.index("cell (sg13g2_IOPadInOut30mA)")
    receive = text.index('related_pin : "pad";', cell)
    conditioned = tmp_path / "conditioned.lib"
    conditioned.write_text(text[:receive] + 'related_pin : "pad";\n        when : "!c2p_en";' +
                           text[receive + len('related_pin : "pad";'):])
    found = sections(corner, conditioned, tmp_path / "run")
    assert "No paths found" in found["from_port"]


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending arc:inout_readback): OpenSTA does not "
                   "chain the driver side of an inout pin to its own receiver, and the library has no c2p to p2c arc")
def test_internal_read_back_from_the_launching_flop_is_timed(corner, library, tmp_path):
    found = sections(corner, library, tmp_path)
    assert arrival(found["from_launch"]) is not None, found["from_launch"]
