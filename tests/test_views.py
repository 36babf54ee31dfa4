import re

import pytest

from conftest import ROOT


LEF = ROOT / "views" / "opamp33.lef"
DIRECTIONS = {
    "INP": "INPUT", "INN": "INPUT", "IBIAS": "INPUT",
    "TRIM0": "INPUT", "TRIM1": "INPUT", "TRIM2": "INPUT", "TRIM3": "INPUT", "TRIM4": "INPUT",
    "OUT": "OUTPUT",
    "VDDH": "INOUT", "VDDL": "INOUT", "VSS": "INOUT",
}
USES = {"VDDH": "POWER", "VDDL": "POWER", "VSS": "GROUND"}


def pin_statements(text):
    """Each pin's own statements (those ahead of its first PORT), by pin name."""
    pins = {}
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        name, body = match.groups()
        if name in pins:
            raise ValueError(f"pin {name} is written twice")
        head = body.split("PORT", 1)[0]
        pins[name] = dict(re.findall(r"^\s*(DIRECTION|USE) (\S+) ;", head, re.M))
    if not pins:
        raise ValueError("no PIN block")
    return pins


@pytest.fixture(scope="module")
def pins():
    return pin_statements(LEF.read_text())


def test_the_view_holds_the_twelve_pins(pins):
    assert sorted(pins) == sorted(DIRECTIONS)


def test_every_pin_has_its_direction(pins):
    found = {name: statements.get("DIRECTION") for name, statements in pins.items()}
    assert found == DIRECTIONS


def test_the_supplies_are_marked_power_and_ground(pins):
    found = {name: pins[name].get("USE") for name in USES}
    assert found == USES


def test_a_view_without_pins_is_refused():
    with pytest.raises(ValueError):
        pin_statements("MACRO opamp33\n  CLASS BLOCK ;\nEND opamp33\n")
