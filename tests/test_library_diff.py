from pathlib import Path

import pytest

from trips import kit, options
from trips.characterise import Expectation
from trips.checks import library_diff
from trips.checks.library_diff import Difference, Judged, closer, main, reference_summary
from trips.step_study import SetRun

# the nominal library of commit c739c21, kept here so that a rebuild of liberty/ leaves these cases alone
LIBRARY = (Path(__file__).parent / "cases" / "library_diff_nominal.lib").read_text()
DRIVE = "sg13g2_IOPadTriOut4mA c2p->pad combinational cell_rise"
RECEIVE = "sg13g2_IOPadIn pad->p2c combinational cell_rise"

# drive cell_rise at the kit points (0.02 ns, 1 pF) and (0.1 ns, 2 pF)
FIRST = '"1.3737, 1.81003'
SECOND = '"1.39283, 1.82917'
RAISED = {
    (FIRST, 3): '"1.3767, 1.81003',
    (FIRST, 2): '"1.3757, 1.81003',
    (SECOND, 3): '"1.39283, 1.83217',
    (SECOND, 2): '"1.39283, 1.83117',
}


def edited(*changes):
    text = LIBRARY
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


def run(tmp_path, capsys, old_text, new_text, *extra):
    old, new = tmp_path / "old.lib", tmp_path / "new.lib"
    old.write_text(old_text)
    new.write_text(new_text)
    code = main(["--old", str(old), "--new", str(new), "--corner", "nominal", *extra])
    out, err = capsys.readouterr()
    return code, {line.split(" = ")[0]: line.split(" = ")[1] for line in out.splitlines() if " = " in line}, err


def test_identical_libraries_give_zero(tmp_path, capsys):
    code, found, _ = run(tmp_path, capsys, LIBRARY, LIBRARY)
    assert code == 0
    assert found["worst_ps"].startswith("0.000 at ")
    assert found["worst_pct"].startswith("0.000 at ")
    assert found["worst_cap_ff"].startswith("0.0000 at ")
    assert found["over_bound"].startswith("0 of 2688 ")


@pytest.mark.parametrize("swapped", [False, True])
def test_one_raised_value_is_the_worst(tmp_path, capsys, swapped):
    changed = edited((FIRST, RAISED[(FIRST, 3)]))
    old, new = (changed, LIBRARY) if swapped else (LIBRARY, changed)
    code, found, _ = run(tmp_path, capsys, old, new)
    assert code == 0
    sign = "-" if swapped else ""
    assert found["worst_ps"] == f"{sign}3.000 at {DRIVE} (0.02 ns, 1 pF)"


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("first, second, point", [(3, 2, "(0.02 ns, 1 pF)"), (2, 3, "(0.1 ns, 2 pF)")])
def test_the_larger_of_two_changes_is_the_worst(tmp_path, capsys, swapped, first, second, point):
    changed = edited((FIRST, RAISED[(FIRST, first)]), (SECOND, RAISED[(SECOND, second)]))
    old, new = (changed, LIBRARY) if swapped else (LIBRARY, changed)
    code, found, _ = run(tmp_path, capsys, old, new)
    assert code == 0
    assert found["worst_ps"] == f"{'-' if swapped else ''}3.000 at {DRIVE} {point}"
    assert found["over_bound"].startswith("2 of ")


def test_a_change_off_the_kit_grid_is_not_counted(tmp_path, capsys):
    # 0.36 ns is a row that refinement inserted
    code, found, _ = run(tmp_path, capsys, LIBRARY, edited(('"0.0433699, ', '"0.0533699, ')))
    assert code == 0
    assert found["worst_ps"].startswith("0.000 at ")


@pytest.mark.parametrize("change, counted", [
    (('"0.0738658, ', '"0.0743768, '), True),
    (('"0.0738658, ', '"0.0743548, '), False),
    ((FIRST, '"1.3751, 1.81003'), True),
    ((FIRST, '"1.3750, 1.81003'), False),
])
def test_the_step_noise_bound(tmp_path, capsys, change, counted):
    code, found, _ = run(tmp_path, capsys, LIBRARY, edited(change))
    assert code == 0
    assert found["over_bound"].startswith(f"{int(counted)} of ")


def without_disable_arc(text):
    start = text.index('related_pin : "c2p_en";\n        timing_type : three_state_disable;')
    start = text.rindex("      timing () {", 0, start)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:start] + text[end:]


def receive_index(text, slew):
    line = 'index_1 ("0.12, 0.24, 0.36'
    # the first one belongs to the template, the second to the receive cell_rise table
    at = text.index(line, text.index(line) + 1)
    return text[:at] + line.replace("0.12", slew) + text[at + len(line):]


@pytest.mark.parametrize("new_text, extra, message", [
    (None, (), "new library"),
    (edited((FIRST, '"1.81003')), (), f"{DRIVE} does not read as a table"),
    (without_disable_arc(LIBRARY), (), "sg13g2_IOPadTriOut4mA c2p_en->pad three_state_disable is in the old library"),
    (receive_index(LIBRARY, "0.13"), (), f"{RECEIVE} has no kit point (0.12 ns, 0.024 pF)"),
    (LIBRARY, ("--kit", "nokit"), "kit nokit"),
])
def test_failures(tmp_path, capsys, new_text, extra, message):
    if new_text is None:
        (tmp_path / "old.lib").write_text(LIBRARY)
        code = main(["--old", str(tmp_path / "old.lib"), "--new", str(tmp_path / "absent.lib"), "--corner", "nominal"])
        err = capsys.readouterr().err
    else:
        code, _, err = run(tmp_path, capsys, LIBRARY, new_text, *extra)
    assert code == 1
    assert message in err
    assert len(err.splitlines()) == 1


# reference runs

EXPECTATION = Expectation((1e-12, 2e-12), (1.4e-9, 1.8e-9), (0.2e-9, 0.3e-9), (0.3e-9, 0.4e-9))


def judged(place, old, new, reference):
    return Judged(Difference(place, (2e-11, 1e-12), old * 1e-12, new * 1e-12), reference * 1e-12)


@pytest.mark.parametrize("old, new, verdict", [(1.0, 2.5, "new is closer"), (2.5, 1.0, "old is closer"),
                                                (1.0, 3.0, "equal")])
def test_the_closer_library(old, new, verdict):
    assert closer(old, new, 2.0) == verdict


@pytest.mark.parametrize("swapped", [False, True])
def test_the_summary_names_the_worst_new_distance(swapped):
    items = [judged("first", 15.0, 12.0, 11.0), judged("second", 10.0, 14.0, 11.0), judged("third", 11.5, 13.0, 11.0)]
    summary = reference_summary(items[::-1] if swapped else items)
    assert summary == ("reference: 3 points, new closer at 1, old closer at 2, equal at 0, "
                       "worst |new - reference| 3.000 ps at second (0.02 ns, 1 pF)")


def reference_run(monkeypatch, tmp_path, capsys, value=None, failure=None):
    calls = []

    def fake_run_set(arc, corner, netlist, ports, coordinates, expectation, option_set, folder, cache_dir):
        calls.append((arc.name, coordinates, option_set))
        if failure:
            return SetRun(option_set, 0.0, failures=dict.fromkeys(coordinates, failure))
        values = {coordinate: dict.fromkeys(kit.TABLES, value) for coordinate in coordinates}
        return SetRun(option_set, 0.0, values=values)

    monkeypatch.setattr(library_diff, "run_set", fake_run_set)
    monkeypatch.setattr(library_diff, "pilot", lambda *arguments: EXPECTATION)
    old, new = tmp_path / "old.lib", tmp_path / "new.lib"
    old.write_text(LIBRARY)
    new.write_text(edited((FIRST, RAISED[(FIRST, 3)])))
    code = main(["--old", str(old), "--new", str(new), "--corner", "nominal", "--reference",
                 "--build", str(tmp_path / "build"), "--cores", "1"])
    assert calls == [("sg13g2_IOPadTriOut4mA/c2p->pad", [pytest.approx((2e-11, 1e-12))], options.REFERENCE)]
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def test_the_reference_judges_each_point_over_the_bound(monkeypatch, tmp_path, capsys):
    code, out, _ = reference_run(monkeypatch, tmp_path, capsys, value=1.376e-9)
    assert code == 0
    assert out[-2] == (f"  {DRIVE} (0.02 ns, 1 pF): old 1373.700 ps, new 1376.700 ps, reference 1376.000 ps, "
                       "|old - reference| 2.300 ps, |new - reference| 0.700 ps, new is closer")
    assert out[-1] == (f"reference: 1 points, new closer at 1, old closer at 0, equal at 0, "
                       f"worst |new - reference| 0.700 ps at {DRIVE} (0.02 ns, 1 pF)")


def test_a_failed_reference_run_fails(monkeypatch, tmp_path, capsys):
    code, _, err = reference_run(monkeypatch, tmp_path, capsys, failure="timestep too small")
    assert code == 1
    assert err == f"library diff failed: the reference run failed at {DRIVE} (0.02 ns, 1 pF): timestep too small\n"
