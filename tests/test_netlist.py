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
