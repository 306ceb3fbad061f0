"""ls_drv's node states (cells/ls_drv/states.py) against "Adaptive Low/High Voltage Swing CMOS Driver for
On-Chip Interconnects", Section III: one ngspice run of the schematic as it is now (whatever its widths),
one test per state the paper states (its message names the node or device and quotes the sentence),
and the pulses of ou2 and od2. A copy with MU11's gate moved to of1 (tests/cases/ls_drv_states_mu11_gate.py,
a deliberate-test-bug script run by conftest's run_case: a script, not a diff, because the widths on
the line change with each sizing run) must fail the check, naming the device or node.
"""
from __future__ import annotations

import shutil

import pytest

from cells.ls_drv import states
from conftest import CASES, run_case

KEYS = list(states.PAPER) + [("pulse", n) for n in states.PULSES]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """One run of the project's schematic."""
    return states.simulate(states.NETLIST, tmp_path_factory.mktemp("ls_drv_states"))


@pytest.fixture(scope="module")
def result(run) -> dict:
    return states.checks(run)


def test_notes_table_is_this_runs(run):
    """The node-state table in cells/ls_drv/notes.md is the one this run prints, row for row, so it is not
    left behind when the schematic's widths change."""
    notes = (states.CELLS_DIR / "ls_drv" / "notes.md").read_text().split("## Node states", 1)[1]
    committed = [ln for ln in notes.splitlines() if ln.startswith("| ")]
    fresh = [ln for ln in states.report(run).splitlines() if ln.startswith("| ")]
    assert fresh and committed == fresh, "notes.md's node-state table differs from a fresh run of states.py"


def test_every_stated_state_is_checked(result):
    assert sorted(result) == sorted(KEYS)


@pytest.mark.parametrize("key", KEYS, ids=[f"{a}-{b}" for a, b in KEYS])
def test_section_iii_state(result, key):
    ok, message = result[key]
    assert ok, message


def test_mu11_gate_on_of1_fails(tmp_path):
    """MU11's gate on of1 instead of ou1: MU11 is off while X crosses the middle of its rising swing,
    where Section III has it on; the check fails there and says which device."""
    copy = tmp_path / "ls_drv.spice"
    shutil.copy(states.NETLIST, copy)
    cp = run_case(CASES / "ls_drv_states_mu11_gate.py", copy)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    pairs = zip(states.NETLIST.read_text().splitlines(), copy.read_text().splitlines())
    changed = [(a, b) for a, b in pairs if a != b]
    assert len(changed) == 1 and changed[0][1].split()[:3] == ["XMU11", "gu", "of1"], changed
    res = states.checks(states.simulate(copy, tmp_path / "run"))
    bad = {k: m for k, (ok, m) in res.items() if not ok}
    assert ("l2h", "MU11") in bad, f"MU11 at the low-to-high transition passes on the copy; misses: {list(bad)}"
    assert bad["l2h", "MU11"].startswith("MU11 at low-to-high") and "will remain on" in bad["l2h", "MU11"]
    for (inst, name), message in bad.items():
        assert message.startswith(f"{name} "), message
