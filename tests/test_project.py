"""The project's own rules of the specification that no gate covers: what it runs on (SPEC 1.2), what is
committed (SPEC 1.3), its two commands and CI (SPEC 1.4), the packages it installs (SPEC 1.1), and where
test inputs live (SPEC 8.10). Each reads the repository as committed; git missing is a failure."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from shwing import CELLS_DIR, ROOT, bench, pdk, spice

TESTS = ROOT / "tests"


def tracked() -> list[str]:
    git = shutil.which("git")
    assert git, "git not on PATH"
    cp = subprocess.run([git, "ls-files"], cwd=ROOT, text=True, capture_output=True)
    assert cp.returncode == 0 and cp.stdout.strip(), cp.stderr
    return cp.stdout.split("\n")[:-1]


def test_spec_1_2_devices_and_models_are_the_kits():
    """Every cell's schematic uses only sg13_lv_nmos, sg13_lv_pmos and (for loads) rppd, and the model
    file every deck loads lies in the kit under $PDK_ROOT."""
    allowed = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
    cells = [p for p in CELLS_DIR.iterdir() if (p / "cell.toml").is_file()]
    assert cells
    for d in cells:
        text = (d / f"{d.name}.spice").read_text()
        models = [[t for t in ln.split() if "=" not in t][-1]
                  for ln in text.splitlines() if ln.strip() and ln[0].upper() in "XMR"]
        assert models and set(models) <= allowed, (d.name, models)
    kit = pdk.kit().resolve()
    for lib in (spice.models_lib(), bench.models_lib()):
        assert Path(lib).resolve().is_relative_to(kit), lib


def test_spec_1_3_nothing_forbidden_is_committed():
    """No GDS, extraction output, waveform, routed result or log is tracked, and .gitignore hides each."""
    ignored = (".gds", ".gds.gz", ".oas", ".spef", ".def", ".raw", ".vcd", ".ext", ".mag", ".lyrdb",
               ".lvsdb", ".log")
    only_in_build = (".pex.spice", ".odb")          # written only under build/, which .gitignore hides
    bad = [f for f in tracked() if f.endswith(ignored + only_in_build)]
    assert not bad, bad
    ignore = (ROOT / ".gitignore").read_text().split()
    for suffix in ignored:
        assert f"*{suffix}" in ignore, suffix
    assert "build/" in ignore


def test_spec_1_4_two_commands_and_ci():
    """The README gives the main command and the test command; .ci/run installs what it uses and runs
    the README's test command; the Makefile's test target runs pytest from the venv it makes."""
    readme = (ROOT / "README.md").read_text()
    assert re.search(r"^\s+make build\s+#", readme, re.M) and re.search(r"^\s+make test\s+#", readme, re.M)
    ci = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^make setup$", ci, re.M) and re.search(r"^make test$", ci, re.M)
    assert re.search(r"^make build$", ci, re.M)
    assert "apt-get install" in ci
    make = (ROOT / "Makefile").read_text()
    assert re.search(r"^test: setup\n\t\$\(PY\) -m pytest", make, re.M)
    assert "pip install --quiet -r requirements.txt" in make


def test_spec_1_1_requirements_are_what_is_imported():
    """Each package installed from PyPI is imported by the project (pytest-xdist is pytest's -n in the
    Makefile); nothing is installed that nothing uses (the registry is asked only for what is imported)."""
    reqs = [re.split(r"[=<>]", ln.strip())[0] for ln in (ROOT / "requirements.txt").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    code = "\n".join(p.read_text() for p in list((ROOT / "shwing").rglob("*.py")) + list(TESTS.rglob("*.py")))
    for r in reqs:
        if r == "pytest-xdist":
            assert " -n " in (ROOT / "Makefile").read_text()
            continue
        assert re.search(rf"^\s*(import|from) {r}\b", code, re.M), f"{r} is installed but not imported"


def test_spec_8_10_test_inputs():
    """Every file in tests/cases is the project's own: a deliberate-test-bug patch or script, or a test
    case drawn or written here (a correct layout or netlist a gate must pass), headed so in its first
    lines, and named by a test (by its own name or its folder's); tests/fixtures (files taken from
    elsewhere) holds nothing unlisted."""
    tests = "\n".join(p.read_text() for p in TESTS.glob("test_*.py"))
    head = re.compile(r'^\W{0,4}\s*(Deliberate test bug|Test case):')
    for f in sorted((TESTS / "cases").rglob("*")):
        if f.is_dir() or "__pycache__" in f.parts:
            continue
        first = f.read_text().splitlines()[:3]
        assert any(head.match(ln) for ln in first), f"{f.relative_to(TESTS)} is not headed as a test bug or case"
        top = f.relative_to(TESTS / "cases").parts[0]
        assert f.name in tests or f.stem in tests or top in tests, f"{f.name} is used by no test"
    fixtures = TESTS / "fixtures"
    if fixtures.exists():
        listing = (fixtures / "README.md").read_text()
        for f in fixtures.iterdir():
            assert f.name == "README.md" or f.name in listing, f"{f.name} has no source in fixtures/README.md"


def test_build_prints_a_line_as_each_gate_ends(capsys):
    """make build says at once when each gate ends (SPEC 2.8's CI runs for minutes), with the verdict's
    word, and a check that could not run says so."""
    from shwing import build
    from shwing.verdict import Verdict, could_not_run
    build.ended(Verdict("drc", "ls_inv", True, [], 12.3))
    build.ended(could_not_run("lvs", "ls_inv", "netgen not found"))
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2
    assert out[0].endswith("ls_inv drc: PASS in 12 s")
    assert out[1].endswith("ls_inv lvs: FAIL (could not run) in 0 s")


def test_an_expected_failure_outside_the_unmet_list_stops_the_run():
    """The collection guard (tests/conftest.py) refuses an xfail that is not strict, one whose reason names
    no UNMET.md row, and any skip mark; a strict xfail naming a listed row passes it."""
    import pytest

    from conftest import pytest_collection_modifyitems

    class Item:
        def __init__(self, name, marks):
            self.nodeid, self.marks = name, marks

        def iter_markers(self, name):
            return iter([m for m in self.marks if m.name == name])

    ok = Item("ok", [pytest.mark.xfail(strict=True, reason="listed miss (UNMET.md, SPEC 2.2): x").mark])
    pytest_collection_modifyitems(None, [ok])
    for bad in (pytest.mark.xfail(strict=False, reason="listed miss (UNMET.md, SPEC 2.2): x").mark,
                pytest.mark.xfail(strict=True, reason="listed miss (UNMET.md, SPEC 99.9): x").mark,
                pytest.mark.xfail(strict=True, reason="flaky").mark,
                pytest.mark.skip(reason="no magic").mark):
        with pytest.raises(pytest.UsageError, match="bad"):
            pytest_collection_modifyitems(None, [ok, Item("bad", [bad])])
