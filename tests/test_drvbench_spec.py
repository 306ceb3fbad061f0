"""The driver bench's conditions and limits against the specification's values (SPEC 2.5, 7.2, 7.5).

Each value is written here as the specification words it, and the words are looked up in the
specification's text, ../shared/SPECIFICATION.md beside the project (where the README names it; the CI
command copies it there), so a changed value in either place fails. A missing specification file fails.
"""
from __future__ import annotations

import re

import pytest

from shwing import ROOT, spice
from shwing import drvbench as db
from shwing.gates import drvbench as gate

SPEC = ROOT.parent / "shared" / "SPECIFICATION.md"


def spec_item(number: str) -> str:
    """The text of one numbered item (with its continuation lines), spaces folded."""
    assert SPEC.is_file(), f"the specification is not at {SPEC} (the README names ../shared/SPECIFICATION.md)"
    text = SPEC.read_text()
    m = re.search(rf"^{re.escape(number)} (.*?)(?=^\d+\.\d+[a-z]? |^## |\Z)", text, re.M | re.S)
    assert m, f"SPEC {number} not found in {SPEC}"
    return " ".join(m.group(1).split())


@pytest.mark.parametrize("words,value,expected", [
    ("500 MHz square wave", 1 / db.PERIOD, 500e6),
    ("100 ps linear edges", db.EDGE, 100e-12),
    ("loads of 1 pF and 5 pF", db.LOADS, (1e-12, 5e-12)),
    ("Wp 10 µm, Wn 5 µm, L 0.13 µm", (db.IN_INV["wp"], db.IN_INV["wn"], db.IN_INV["l"]), (10.0, 5.0, 0.13)),
])
def test_spec_2_5_conditions(words, value, expected):
    assert words in spec_item("2.5"), words
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("words,value,expected", [
    ("worst-edge delay at most 217 ps", gate.DELAY_MAX, 217e-12),
    ("power at most 0.6 × that of the two-inverter chain", gate.POWER_RATIO_MAX, 0.6),
    ("swing at 1 pF and at 5 pF within 5 % of each other", gate.SWING_MATCH, 0.05),
    ("swing at least 0.5 V at slow", gate.SWING_MIN_SLOW, 0.5),
])
def test_spec_7_5_limits(words, value, expected):
    assert words in spec_item("7.5"), words
    assert value == pytest.approx(expected, rel=1e-12)


def test_spec_7_5_judged_at_typ_5pf_and_slow():
    """The delay, power and swing-match terms are judged at typ (SPEC 7.5's condition), the swing floor at
    slow; the corners are SPEC 2's."""
    assert "(extracted, typ, 5 pF, under 2.5)" in spec_item("7.5")
    assert (gate.TYP5.corner, gate.TYP5.load, gate.TYP5.supply) == ("typ", 5e-12, spice.CORNERS["typ"].vdd)
    assert {gate.SLOW1.corner, gate.SLOW5.corner} == {"slow"}
    assert {c.corner for c in db.CONDITIONS} == {"typ", "slow"} and {c.load for c in db.CONDITIONS} == set(db.LOADS)


def test_spec_7_2_second_supply_is_the_papers_ratio():
    """SPEC 7.2's no-re-sizing claim is checked at 1.2 V x 0.8 / 1.0 (the paper's two supplies)."""
    assert "no re-sizing across supplies" in spec_item("7.2")
    assert gate.LOW_VDD == pytest.approx(0.96)
    assert gate.LOW5.supply == pytest.approx(0.96) and gate.LOW5.corner == "typ"


def test_missing_specification_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(__import__(__name__), "SPEC", tmp_path / "absent.md")
    with pytest.raises(AssertionError, match="the specification is not at"):
        spec_item("2.5")
