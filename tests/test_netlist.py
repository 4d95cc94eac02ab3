import os
import re
from pathlib import Path

import pytest

from trips import netlist

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_NETLIST = KIT / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
MODELS = KIT / "libs.tech" / "ngspice" / "models"


MODEL_CARD = re.compile(r"^\s*\.model\s+(\S+)\s+d\s*\((.*)\)", re.IGNORECASE | re.MULTILINE)
MODEL_NAME = re.compile(r"^\s*\.model\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s()]+)")


def parameters(text):
    return {name.lower(): value for name, value in PARAMETER.findall(text)}


def model_cards(text):
    return {name.lower(): parameters(body) for name, body in MODEL_CARD.findall(text)}


def same_number(left, right):
    return float(left) == pytest.approx(float(right), rel=1e-12)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = netlist.build_netlist(KIT_NETLIST, tmp_path_factory.mktemp("netlist") / "sg13g2_io.sp")
    return out.read_text()


@pytest.fixture(scope="module")
def diodes():
    return (MODELS / "diodes.lib").read_text()


def test_only_antenna_instances_and_substrate_differ(built):
    kit_lines = KIT_NETLIST.read_text().splitlines()
    lines = built.splitlines()
    start = lines.index(kit_lines[0])
    body = lines[start:start + len(kit_lines)]
    renamed = {name: name + netlist.SUFFIX for name in netlist.SUBCKTS}

    changed = 0
    for kit_line, line in zip(kit_lines, body, strict=True):
        if kit_line == line:
            continue
        kit_words, words = kit_line.split(), line.split()
        assert len(kit_words) == len(words), line
        swaps = [(old, new) for old, new in zip(kit_words, words) if old != new]
        assert swaps and all(renamed.get(old) == new or (old, new) == ("sub!", "0") for old, new in swaps), line
        changed += 1
    assert changed > 0

    assert all(line.startswith("*") for line in lines[:start] if line)
    extra = "\n".join(lines[start + len(kit_lines):])
    assert "dantenna" not in "\n".join(body).replace("dantenna_errata", "")
    assert " sub! " not in "\n".join(body)
    assert ".subckt dantenna_errata" in extra


def test_cards_differ_only_in_listed_parameters(built, diodes):
    kit_cards = model_cards(diodes)
    written = model_cards(built)
    for card in netlist.kit_cards(diodes):
        kit = kit_cards[card.model]
        assert {name: value for name, value in card.parameters}.keys() == kit.keys()
        for name, value in card.parameters:
            assert same_number(value, kit[name]), f"{card.model} {name}"
        for change in card.changes:
            assert same_number(change.original, kit[change.name]), f"{card.model} {change.name}"

        ours = written[card.name]
        listed = {change.name for change in card.changes}
        for name in kit.keys() | ours.keys():
            if name in listed:
                change = next(change for change in card.changes if change.name == name)
                if change.new is None:
                    assert name not in ours
                else:
                    assert same_number(ours[name], change.new)
            else:
                assert same_number(ours[name], kit[name]), f"{card.name} {name}"


def test_subckt_copy_matches_kit(built, diodes):
    renamed = {card.name: card.model for card in netlist.kit_cards(diodes)}
    for name in netlist.SUBCKTS:
        kit = netlist.kit_subckt(diodes, name)
        ours = netlist.kit_subckt(built, name + netlist.SUFFIX)
        assert ours[0][2:] == kit[0][2:]
        assert parameters(" ".join(ours[1][1:])) == parameters(" ".join(kit[1][1:]))
        kit_devices = [words for words in kit[2:-1]]
        our_devices = [[renamed.get(word, word) for word in words] for words in ours[2:-1]]
        assert our_devices == kit_devices


def test_a_kit_card_that_moved_fails(diodes):
    changes = {"darea": (netlist.Change("nbv", "40", "1"),)}
    with pytest.raises(ValueError, match="needs a new measurement"):
        netlist.kit_cards(diodes, changes)
    with pytest.raises(KeyError, match="nokit_diode"):
        netlist.kit_cards(diodes, {"nokit_diode": ()})


def test_missing_kit_netlist(tmp_path):
    missing = tmp_path / "absent.spi"
    with pytest.raises(FileNotFoundError, match=re.escape(str(missing))):
        netlist.build_netlist(missing, tmp_path / "out.sp")


def test_no_kit_names_reused(built):
    kit_subckts, kit_models = set(), set()
    for path in MODELS.iterdir():
        if path.is_file() and path.suffix == ".lib":
            text = path.read_text(errors="replace")
            kit_subckts |= {name.lower() for name in netlist.subckt_names(text)}
            kit_models |= {name.lower() for name in MODEL_NAME.findall(text)}
    ours = {name.lower() for name in netlist.subckt_names(built)}
    assert not ours & kit_subckts
    assert not {name.lower() for name in MODEL_NAME.findall(built)} & kit_models


# merged fingers

CLAMP = """\
.subckt clamp iovss pad gate
Xa iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xb pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
Xc iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xd pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
Xe iovss gate pad iovss sg13_hv_nmos w=4.4um l=0.6um
.ends clamp
"""


def merged_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_equal_fingers_merge_by_orientation():
    text, groups = netlist.merge_fingers(CLAMP)
    assert merged_lines(text) == [
        "Xa iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=3",
        "Xb pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um m=2",
    ]
    assert groups == [("clamp", ("Xa", "Xc", "Xe"), "sg13_hv_nmos"), ("clamp", ("Xb", "Xd"), "sg13_hv_nmos")]


@pytest.mark.parametrize("old, new", [
    ("Xc iovss gate pad iovss", "Xc iovss gate pad2 iovss"),
    ("Xc iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um", "Xc iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.5um"),
    ("Xc iovss gate pad iovss sg13_hv_nmos", "Xc iovss gate pad iovss sg13_lv_nmos"),
    ("Xc iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um", "Xc iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=1"),
])
def test_an_instance_that_differs_stays_as_it_is(old, new):
    edited = CLAMP.replace(old, new)
    text, _ = netlist.merge_fingers(edited)
    line = next(line for line in edited.splitlines() if line.startswith("Xc "))
    assert line in text.splitlines()
    assert "Xa iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=2" in text.splitlines()


def test_cell_level_instances_are_never_merged():
    cell = CLAMP + ".subckt pair iovss pad gate\nX1 iovss pad gate clamp\nX2 iovss pad gate clamp\n.ends pair\n"
    text, groups = netlist.merge_fingers(cell)
    assert "X1 iovss pad gate clamp" in text.splitlines() and "X2 iovss pad gate clamp" in text.splitlines()
    assert all(subckt == "clamp" for subckt, _, _ in groups)


def test_diode_copy_with_device_lines_only_is_merged():
    diode = ".subckt diode_errata 1 2\nD1 1 2 darea_errata area=1\n.ends diode_errata\n"
    cell = diode + ".subckt cell a k\nX1 a k diode_errata l=1u w=2u\nX2 a k diode_errata l=1u w=2u\n.ends cell\n"
    text, _ = netlist.merge_fingers(cell)
    assert "X1 a k diode_errata l=1u w=2u m=2" in text.splitlines()


def test_a_subckt_with_an_inner_m_is_not_a_device():
    inner = ".subckt twin 1 2\nD1 1 2 darea m=8\n.ends twin\n"
    cell = inner + ".subckt cell a k\nX1 a k twin\nX2 a k twin\n.ends cell\n"
    text, groups = netlist.merge_fingers(cell)
    assert not groups and "m=2" not in text


def test_an_instance_with_m_that_reaches_merged_lines_fails():
    nesting = CLAMP + ".subckt top iovss pad gate\nXclamps iovss pad gate clamp m=2\n.ends top\n"
    with pytest.raises(netlist.MergeError, match="Xclamps carries m"):
        netlist.merge_fingers(nesting)
    deeper = CLAMP + (".subckt middle iovss pad gate\nXc iovss pad gate clamp\n.ends middle\n"
                      ".subckt top iovss pad gate\nXm iovss pad gate middle m=2\n.ends top\n")
    with pytest.raises(netlist.MergeError, match="Xm carries m"):
        netlist.merge_fingers(deeper)


def test_an_instance_with_m_above_unmerged_lines_is_kept():
    plain = ".subckt one iovss pad gate\nXa iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um\n.ends one\n"
    text, groups = netlist.merge_fingers(plain + ".subckt top iovss pad gate\nXo iovss pad gate one m=2\n.ends top\n")
    assert not groups and "Xo iovss pad gate one m=2" in text.splitlines()


def test_a_garbled_instance_fails():
    with pytest.raises(netlist.MergeError, match="does not read"):
        netlist.merge_fingers(".subckt c a b\nX1 a b sg13_hv_nmos w=\n.ends c\n")
    with pytest.raises(netlist.MergeError, match="nodes after parameters"):
        netlist.merge_fingers(".subckt c a b\nX1 a b sg13_hv_nmos w=1u c\n.ends c\n")


def device_counts(text):
    """Fingers per subcircuit, target, nodes and parameters, m counted."""
    counts, current = {}, None
    for line in netlist.logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0][:1] in "xX" and current:
            instance = netlist.Instance.parse(line)
            parameters = dict(instance.parameters)
            fingers = int(parameters.pop("m", "1"))
            key = (current, instance.nodes, instance.target, tuple(sorted(parameters.items())))
            counts[key] = counts.get(key, 0) + fingers
    return counts


def test_merged_kit_netlist_keeps_every_finger(built):
    text, groups = netlist.merge_fingers(built)
    assert device_counts(text) == device_counts(built)
    assert len(text.splitlines()) < len(built.splitlines())
    # the 30 mA clamps: 15 fingers in two orientations, and 30 p fingers likewise
    assert [len(names) for subckt, names, _ in groups if subckt == "sg13g2_Clamp_N15N15D"] == [8, 7]
    assert [len(names) for subckt, names, _ in groups if subckt == "sg13g2_Clamp_P15N15D"] == [16, 14]
    # one finger per orientation: nothing to merge
    assert not [names for subckt, names, _ in groups if subckt == "sg13g2_Clamp_N2N2D"]


def test_merged_groups_per_cell(built):
    groups = netlist.merged_groups(built, "sg13g2_IOPadTriOut30mA")
    assert sorted(fingers for _, _, fingers, _ in groups) == [2, 2, 7, 8, 14, 16]
    assert sorted(fingers for _, _, fingers, _ in netlist.merged_groups(built, "sg13g2_IOPadIn")) == [2, 2]
    with pytest.raises(netlist.MergeError, match="nokit_cell"):
        netlist.merged_groups(built, "nokit_cell")


def test_merged_netlist_does_not_depend_on_the_build_folder(built, tmp_path):
    first, second = tmp_path / "one" / "sg13g2_io.sp", tmp_path / "two" / "sg13g2_io.sp"
    for path in (first, second):
        path.parent.mkdir()
        path.write_text(built)
    one = netlist.build_merged_netlist(first, first.parent / netlist.MERGED_NAME)
    two = netlist.build_merged_netlist(second, second.parent / netlist.MERGED_NAME)
    assert one.read_bytes() == two.read_bytes()


def test_cells_file_includes_a_merged_copy(built, tmp_path):
    source = tmp_path / "sg13g2_io.sp"
    source.write_text(built)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{source}"\n')
    copy = netlist.merged_cells_file(cells, tmp_path / "bench")
    included = re.findall(r'^\.include "(.+)"$', copy.read_text(), re.MULTILINE)
    assert len(included) == 1 and Path(included[0]).parent == (tmp_path / "bench" / "netlist").resolve()
    assert Path(included[0]).read_text().endswith(netlist.merge_fingers(built)[0])
    cells.write_text("* cells\n")
    with pytest.raises(netlist.MergeError, match="includes 0 files"):
        netlist.merged_cells_file(cells, tmp_path / "bench")


# cases from the review of the merge

PAIR = ".subckt clamp a b\nX1 a b sg13_hv_nmos w=4.4u l=0.6u\nX2 a b sg13_hv_nmos w=4.4u l=0.6u\n.ends clamp\n"


def merged_subckts(text):
    return [subckt for subckt, _, _ in netlist.merge_fingers(text)[1]]


def test_a_cell_named_in_another_case_is_still_a_cell():
    assert merged_subckts(PAIR + ".subckt pad a b\nXA a b CLAMP\nXB a b CLAMP\n.ends pad\n") == ["clamp"]
    with pytest.raises(netlist.MergeError, match="XA carries m"):
        netlist.merge_fingers(PAIR + ".subckt pad a b\nXA a b CLAMP m=2\n.ends pad\n")


def test_a_top_level_instance_with_m_that_reaches_merged_lines_fails():
    with pytest.raises(netlist.MergeError, match="XTOP carries m"):
        netlist.merge_fingers(PAIR + "XTOP p q clamp m=2\n")


def test_an_indented_continuation_belongs_to_its_instance():
    text = (".subckt clamp a b\nX1 a b sg13_hv_nmos l=0.6u\n  + w=4.4u\n"
            "X2 a b sg13_hv_nmos l=0.6u\n  + w=8.8u\n.ends clamp\n")
    assert merged_subckts(text) == []


def test_an_inline_comment_neither_hides_m_nor_names_the_target():
    text, _ = netlist.merge_fingers(".subckt fing a b\nX1 a b 0 rppd ; finger\nX2 a b 0 rppd ; finger\n.ends fing\n")
    assert "X1 a b 0 rppd m=2" in text.splitlines()
    assert merged_subckts(PAIR + ".subckt pad a b\nXA a b clamp $ north\nXB a b clamp $ north\n.ends pad\n") \
        == ["clamp"]


def test_an_instance_with_a_params_word_is_not_merged():
    pad = ".subckt pad a b\nXA a b clamp params: w=4.4u\nXB a b clamp params: w=4.4u\n.ends pad\n"
    assert merged_subckts(PAIR + pad) == ["clamp"]


def test_a_subckt_of_lines_that_m_does_not_scale_is_not_a_device():
    own = ".subckt own d g s b\nN1 d g s b sg13g2_hv_nmos_psp w=4.4u l=0.6u\n.ends own\n"
    assert merged_subckts(own + ".subckt cell d g s b\nX1 d g s b own\nX2 d g s b own\n.ends cell\n") == []


def test_a_netlist_that_reads_another_file_is_refused():
    with pytest.raises(netlist.MergeError, match="reads another file"):
        netlist.merge_fingers('.include "clamps.sp"\n.subckt pad a b\nXA a b clamp\nXB a b clamp\n.ends pad\n')


def test_a_cells_file_with_two_includes_or_a_relative_one_is_refused(tmp_path):
    (tmp_path / "clamps.sp").write_text(PAIR)
    (tmp_path / "pads.sp").write_text(".subckt pad a b\nXA a b clamp\nXB a b clamp\n.ends pad\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{tmp_path / "clamps.sp"}"\n.include "{tmp_path / "pads.sp"}"\n')
    with pytest.raises(netlist.MergeError, match="includes 2 files"):
        netlist.merged_cells_file(cells, tmp_path / "bench")
    cells.write_text('.include "clamps.sp"\n')
    with pytest.raises(netlist.MergeError, match="relative path"):
        netlist.merged_cells_file(cells, tmp_path / "bench")
