"""The LVS gate (SPEC 8.3, 8.8): both engines on ls_inv and on cases with interchangeable devices, and
the damaged copies each must catch.

ls_inv is conftest's ls_inv_gds (built once a session); the differential pair (tests/cases/lvs_pair) and
the two-finger NMOS (tests/cases/lvs_fingers) are built from their generators into a temporary folder once
for the module; every case runs on copies (case_copy). Full gate runs (Magic + netgen, then the kit's
KLayout deck) are shared through module-scoped fixtures. Every must-fail test checks that the report
names the planted fault (property and device, port, pin, line). Every fault is planted in a copy by a
deliberate-test-bug file of tests/cases/: a schematic, netlist or generator patch (lvs_*.patch, applied to
a copy by conftest's apply_patch), netgen's report, its JSON or a schematic damaged by lvs_file_damage.py,
a GDS cut by truncate_half.py (both run by conftest's run_case). Only the tolerance tests read patched
text that is never written (patched_text, which checks the patch's header with conftest's check_head).
"""
from __future__ import annotations

import itertools
import re
import shutil
from pathlib import Path

import pytest

from conftest import apply_patch, check_head, run_case, without_tool
from shwing import CELLS_DIR, ROOT, cli, layout, pdk
from shwing.gates import lvs
from shwing.spice import subckt_ports
from shwing.views import cdl as cdlview

CELL = "ls_inv"
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CELLS_DIR / CELL / f"{CELL}.spice"


def patched_text(patch: str, src: str) -> str:
    """src with the one-file unified diff tests/cases/<patch> applied in memory (text before '---' is its
    description; exact context), for text that is never written. conftest's check_head checks the
    patch's deliberate-test-bug header."""
    lines = src.splitlines()
    plines = check_head(CASES / patch).splitlines()
    start = next(i for i, ln in enumerate(plines) if ln.startswith("--- "))
    assert plines[start + 1].startswith("+++ ")
    out: list[str] = []
    pos = 0
    i = start + 2
    while i < len(plines):
        m = re.match(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@", plines[i])
        assert m, f"bad hunk header: {plines[i]!r}"
        old_start = int(m.group(1)) - 1
        out += lines[pos:old_start]
        pos = old_start
        i += 1
        while i < len(plines) and not plines[i].startswith("@@"):
            tag, body = plines[i][:1], plines[i][1:]
            if tag in (" ", "-"):
                assert lines[pos] == body, f"patch context differs at line {pos + 1}: {lines[pos]!r} != {body!r}"
                pos += 1
                if tag == " ":
                    out.append(body)
            elif tag == "+":
                out.append(body)
            else:
                raise AssertionError(f"bad patch line {plines[i]!r}")
            i += 1
    out += lines[pos:]
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("lvs")


def case_copy(work: Path, name: str, gds: Path | None = None, source: Path = SCHEMATIC,
              patch: str | None = None) -> tuple[Path | None, Path]:
    """(GDS copy, netlist copy) in the new folder work/name: the GDS (if given) under its own name, the
    netlist `source` at its path under the project, so that tests/cases/<patch> (if given) applies to the
    copy with conftest's apply_patch."""
    d = work / name
    d.mkdir()
    g = None
    if gds is not None:
        g = d / Path(gds).name
        shutil.copyfile(gds, g)
    s = d / Path(source).relative_to(ROOT)
    s.parent.mkdir(parents=True)
    shutil.copyfile(source, s)
    if patch:
        apply_patch(CASES / patch, d)
        assert s.read_text() != Path(source).read_text()
    return g, s


def gate_on_copy(work: Path, name: str, gds: Path, top: str = CELL, **kw):
    """The full gate on a case_copy in work/name (keywords as case_copy's), run in work/name/run."""
    g, s = case_copy(work, name, gds, **kw)
    return lvs.check(g, s, top=top, run_dir=work / name / "run")


@pytest.fixture(scope="module")
def good(work, ls_inv_gds):
    return gate_on_copy(work, "good", ls_inv_gds)


# (patch, the schematic's port order it plants): both swaps keep every device's nets, so both engines
# match the circuits and only the port-order checks can catch them.
SWAPS = [("lvs_port_swap.patch", "Y A VDD VSS"), ("lvs_rail_swap.patch", "A Y VSS VDD")]


@pytest.fixture(scope="module", params=SWAPS, ids=["port_swap", "rail_swap"])
def swapped(request, work, ls_inv_gds):
    patch, order = request.param
    return order, gate_on_copy(work, patch.removesuffix(".patch"), ls_inv_gds, patch=patch)


@pytest.fixture(scope="module")
def no_polycont_gds(work) -> Path:
    """ls_inv built from a copy of its generator with lvs_no_polycont.patch applied (conftest's
    apply_patch); the project's own cells/ls_inv is not touched."""
    root = work / "no_polycont_build"
    shutil.copytree(CELLS_DIR / CELL, root / "cells" / CELL)
    apply_patch(CASES / "lvs_no_polycont.patch", root)
    assert (root / "cells" / CELL / "layout.py").read_text() != (CELLS_DIR / CELL / "layout.py").read_text()
    return layout.build_gds(root / "cells" / CELL, root / "out")


@pytest.fixture(scope="module")
def no_polycont(work, no_polycont_gds):
    return gate_on_copy(work, "no_polycont", no_polycont_gds)


def _report(v) -> tuple[str, str]:
    rep = Path(v.data["netgen"]["report"])
    return rep.read_text(), rep.with_suffix(".json").read_text()


_copies = itertools.count()


def damaged(tmp: Path, src: Path, kind: str, *args: str) -> tuple[str, str]:
    """A copy of src in tmp damaged by tests/cases/lvs_file_damage.py KIND ARGS: (the copy's text, the
    script's output line: the damaged line, or what was cut)."""
    copy = tmp / f"{next(_copies)}_{Path(src).name}"
    shutil.copyfile(src, copy)
    cp = run_case(CASES / "lvs_file_damage.py", copy, kind, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return copy.read_text(), cp.stdout.strip()


def damaged_report(v, tmp: Path, kind: str, *args: str) -> tuple[str, str, str]:
    """(damaged report text, its untouched JSON twin, the script's line) for verdict v's netgen report."""
    rep = Path(v.data["netgen"]["report"])
    text, said = damaged(tmp, rep, kind, *args)
    return text, rep.with_suffix(".json").read_text(), said


# ---------------------------------------------------------------------------------------------------

def test_ls_inv_passes_both_engines(good):
    print(good.report())
    assert good.passed, good.report()
    assert good.data["netgen"]["passed"] and good.data["klayout"]["passed"]
    assert good.data["netgen"]["layout_ports"] == ["A", "Y", "VDD", "VSS"]
    assert good.data["netgen"]["final"] == "Final result: Circuits match uniquely."
    assert good.data["klayout"]["layout_label_order"] == ["A", "Y", "VDD", "VSS"]
    assert good.data["netgen_tolerance"] == {"w": 0.01, "l": 0.01}


# W or L of one device just past netgen's tolerance, above and below: (patch, device, model, property,
# value past the tolerance, the value one 0.0001 µm step back towards the layout's, which is within and
# is planted by the twin patch named by within_patch()).
TOLERANCE_CASES = [
    ("lvs_w_over.patch", "XMN", "sg13_lv_nmos", "w", "0.6061", "0.6060"),
    ("lvs_w_under.patch", "XMN", "sg13_lv_nmos", "w", "0.5940", "0.5941"),
    ("lvs_l_over.patch", "XMP", "sg13_lv_pmos", "l", "0.1314", "0.1313"),
    ("lvs_l_under.patch", "XMP", "sg13_lv_pmos", "l", "0.1287", "0.1288"),
]
TOLERANCE_IDS = [c[0].removeprefix("lvs_").removesuffix(".patch") for c in TOLERANCE_CASES]


def _device_value(text: str, dev: str, prop: str) -> float:
    return float(re.search(rf"^{dev} .* {prop}=([0-9.]+)u", text, flags=re.M).group(1))


# Each past-the-tolerance patch and its twin one step back inside the tolerance.
WITHIN = {"lvs_w_over.patch": "lvs_w_over_within.patch", "lvs_w_under.patch": "lvs_w_under_within.patch",
          "lvs_l_over.patch": "lvs_l_over_within.patch", "lvs_l_under.patch": "lvs_l_under_within.patch"}


def within_patch(patch: str) -> str:
    """lvs_w_over.patch -> lvs_w_over_within.patch: the twin patch one step back inside the tolerance."""
    return WITHIN[patch]


def within_copy(work: Path, gds: Path, case) -> tuple[Path, Path]:
    """A copy with the patch's twin applied: its value one step back inside the tolerance."""
    patch, dev, _model, prop, _past, inside = case
    g, s = case_copy(work, within_patch(patch).removesuffix(".patch"), gds, patch=within_patch(patch))
    assert _device_value(s.read_text(), dev, prop) == float(inside)
    return g, s


@pytest.mark.parametrize("case", TOLERANCE_CASES, ids=TOLERANCE_IDS)
def test_patch_is_just_past_netgen_tolerance(case):
    """Each patch's value is just past the setup's tolerance with netgen's measure (difference over the
    mean), and its twin's value, one 0.0001 µm step back, is within it; the two change the same line."""
    patch, dev, model, prop, past, inside = case
    tol = lvs.netgen_tolerance(model)[prop]
    orig = SCHEMATIC.read_text()
    patched = patched_text(patch, orig)
    twin = patched_text(within_patch(patch), orig)
    a, b, c = (_device_value(x, dev, prop) for x in (orig, patched, twin))
    assert b == float(past) and c == float(inside)
    assert [i for i, (x, y) in enumerate(zip(orig.splitlines(), patched.splitlines())) if x != y] == \
        [i for i, (x, y) in enumerate(zip(orig.splitlines(), twin.splitlines())) if x != y]
    assert round(abs(c - b), 6) == 0.0001 and abs(c - a) < abs(b - a)
    rel = lambda x: 2 * abs(x - a) / (x + a)     # netgen's measure: difference over the mean
    assert rel(b) > tol
    assert rel(c) <= tol


@pytest.fixture(scope="module")
def past_run(work, ls_inv_gds):
    """run(case) -> the full gate on a copy with the case's patch (past the tolerance), each case run once
    a module: the past_tolerance fixture and the report tests on lvs_w_over share them."""
    runs = {}

    def run(case):
        patch = case[0]
        if patch not in runs:
            runs[patch] = gate_on_copy(work, patch.removesuffix(".patch"), ls_inv_gds, patch=patch)
        return runs[patch]
    return run


@pytest.fixture(scope="module", params=TOLERANCE_CASES, ids=TOLERANCE_IDS)
def past_tolerance(request, past_run):
    """The full gate on each patched copy."""
    return request.param, past_run(request.param)


@pytest.fixture(scope="module")
def w_over(past_run):
    """The gate's run on the lvs_w_over.patch copy (NMOS W 0.6061u against 0.60 µm drawn)."""
    assert TOLERANCE_CASES[0][0] == "lvs_w_over.patch"
    return past_run(TOLERANCE_CASES[0])


@pytest.fixture(scope="module", params=TOLERANCE_CASES, ids=TOLERANCE_IDS)
def within_tolerance(request, work, ls_inv_gds):
    """The full gate on each copy with a twin patch, one step back inside netgen's tolerance."""
    case = request.param
    g, s = within_copy(work, ls_inv_gds, case)
    return case, lvs.check(g, s, top=CELL, run_dir=g.parent / "run")


def test_past_tolerance_fails(past_tolerance):
    """W above, W below, L above, L below just past the tolerance: both engines fail and name the
    property; netgen's final line still reads as a match, so only reading its property errors catches
    it, and the KLayout deck compares W and L exactly, so it catches it too. (For lvs_w_over: netgen
    names "vs schematic sg13_lv_nmos:MN 6.061e-07", the deck "W=0.6061" and "/ MN:".)"""
    (_patch, dev, model, prop, past, _inside), v = past_tolerance
    print(v.report())
    assert not v.passed
    ng = v.data["netgen"]
    assert not ng["passed"]
    # netgen names the schematic device without its X: XMN -> sg13_lv_nmos:MN
    assert any(x.startswith(f"property {prop}:") and f"vs schematic {model}:{dev[1:]} {float(past) * 1e-6:g}"
               in x for x in ng["reasons"]), ng["reasons"]
    assert not any(x.startswith("property ") and not x.startswith(f"property {prop}:") for x in ng["reasons"])
    assert ng["final"] == "Final result: Circuits match uniquely."   # only the property errors catch it
    kl = v.data["klayout"]
    assert not kl["passed"]
    assert any(f"{prop.upper()}={float(past):.5g}" in x and f"/ {dev[1:]}:" in x for x in kl["reasons"]), \
        kl["reasons"]


def test_within_tolerance_passes_netgen(within_tolerance):
    """One step inside the tolerance, netgen passes; the KLayout deck compares W and L exactly, so it
    fails and names the value, and with it the gate."""
    (_patch, dev, _model, prop, _past, inside), v = within_tolerance
    print(v.report())
    ng = v.data["netgen"]
    assert ng["passed"], ng["reasons"]
    kl = v.data["klayout"]
    assert not kl["passed"]
    assert any(f"{prop.upper()}={float(inside):.5g}" in x and f"/ {dev[1:]}:" in x for x in kl["reasons"]), \
        kl["reasons"]
    assert not v.passed


def test_swap_fails(swapped):
    """A and Y, or VDD and VSS, swapped in the .subckt line: both engines' port-order checks name the
    ports in both orders; netgen alone, and the KLayout deck's own comparison, would pass it."""
    order, v = swapped
    print(v.report())
    assert not v.passed
    ng = v.data["netgen"]
    assert ng["final"] == "Final result: Circuits match uniquely."     # netgen alone would pass it
    assert ng["reasons"][0] == f"port order: layout A Y VDD VSS vs schematic {order}", ng["reasons"]
    kl = v.data["klayout"]
    assert not kl["passed"]
    assert f"port order: GDS labels A Y VDD VSS vs schematic {order}" in kl["reasons"], kl["reasons"]
    assert not any("Netlists don't match" in x for x in kl["reasons"])  # the deck itself matched


def test_empty_schematic_fails(work, ls_inv_gds):
    g, s = case_copy(work, "empty", ls_inv_gds)
    cp = run_case(CASES / "lvs_file_damage.py", s, "empty")
    assert cp.returncode == 0 and s.read_text() == "", cp.stdout + cp.stderr
    v = lvs.check(g, s, top=CELL, run_dir=work / "empty" / "run")
    assert not v.passed
    for e in ("netgen", "klayout"):
        assert not v.data[e]["passed"]
        assert f"schematic is empty: {CELL}.spice" in " ".join(v.data[e]["reasons"]), v.data[e]["reasons"]


def test_truncated_gds_fails(work, ls_inv_gds):
    g, s = case_copy(work, "trunc", ls_inv_gds)
    cp = run_case(CASES / "truncate_half.py", g)
    assert cp.returncode == 0 and g.stat().st_size == ls_inv_gds.stat().st_size // 2, cp.stdout + cp.stderr
    v = lvs.check(g, s, top=CELL, run_dir=work / "trunc" / "run")
    print(v.report())
    assert not v.passed
    for e in ("netgen", "klayout"):
        assert not v.data[e]["passed"]
        assert f"GDS {CELL}.gds cannot be read: Unexpected end-of-file" in " ".join(v.data[e]["reasons"]), \
            v.data[e]["reasons"]


def test_netgen_missing_fails(work, ls_inv_gds, monkeypatch, tmp_path, capsys):
    """netgen off PATH: the netgen engine could not run, so the verdict is marked could-not-run and names
    netgen; the CLI on that verdict (lvs.check stood in for by it) exits 2 and prints the same engine
    line."""
    g, s = case_copy(work, "no_netgen", ls_inv_gds)
    without_tool(monkeypatch, tmp_path, "netgen")
    v = lvs.check(g, s, top=CELL, run_dir=work / "no_netgen" / "run")
    print(v.report())
    assert not v.passed and not v.ran
    assert not v.data["netgen"]["ran"] and v.data["klayout"]["ran"]
    assert v.lines[0].startswith("netgen: FAIL (could not run) ("), v.lines
    assert "tool not found on PATH: netgen" in v.lines[0], v.lines
    assert "tool not found on PATH: netgen" in " ".join(v.data["netgen"]["reasons"])
    assert v.data["klayout"]["passed"]        # one engine passing is not enough
    monkeypatch.setattr(lvs, "check", lambda *a, **k: v)
    capsys.readouterr()
    rc = cli.main(["lvs", str(g), str(s), "--run-dir", str(work / "no_netgen" / "cli_run")])
    out = capsys.readouterr().out
    assert rc == 2, out
    assert re.search(r"^  netgen: FAIL \(could not run\) \(.*tool not found on PATH: netgen", out, flags=re.M), out
    assert re.search(r"^lvs ls_inv: FAIL \(could not run\) ", out, flags=re.M), out


def test_magic_missing_fails(work, ls_inv_gds, monkeypatch, tmp_path):
    """Magic off PATH: the netgen engine (which extracts with Magic) could not run and names magic."""
    g, s = case_copy(work, "no_magic", ls_inv_gds)
    without_tool(monkeypatch, tmp_path, "magic")
    v = lvs.check(g, s, top=CELL, run_dir=work / "no_magic" / "run")
    print(v.report())
    assert not v.passed and not v.ran
    assert not v.data["netgen"]["ran"]
    assert v.lines[0].startswith("netgen: FAIL (could not run) ("), v.lines
    assert "tool not found on PATH: magic" in " ".join(v.data["netgen"]["reasons"])


def test_full_report_parses_clean(good):
    text, js = _report(good)
    problems, facts = lvs.parse_netgen_report(text, js, CELL)
    assert problems == []
    assert facts["top_summary"] == "Netlists match uniquely."


def test_cut_netgen_report_fails(good, tmp_path):
    """Copies of a real passing report cut after each line and inside the last lines, and of its JSON
    cut at half its length: each fails and the problem says the report is cut (or its JSON unreadable)."""
    text, js = _report(good)
    rep = Path(good.data["netgen"]["report"])
    named = re.compile(r"netgen report is empty|'Final result' lines \(cut or garbled report\)|"
                       r"the report is cut|^Final result: ")
    for k in range(len(text.splitlines())):
        cut, said = damaged(tmp_path, rep, "cut_lines", str(k))
        assert said.endswith(f"cut after {k} lines") and cut == "".join(text.splitlines(keepends=True)[:k])
        problems, _ = lvs.parse_netgen_report(cut, js, CELL)
        assert any(named.search(p) for p in problems), f"report cut after {k} lines: {problems}"
    final = text.rindex("Final result:")
    for k in (final + 5, final + 20, len(text.rstrip()) - 1):
        cut, _ = damaged(tmp_path, rep, "cut_chars", str(k))
        assert cut == text[:k]
        problems, _ = lvs.parse_netgen_report(cut, js, CELL)
        assert any(named.search(p) for p in problems), f"report cut at character {k}: {problems}"
    half, _ = damaged(tmp_path, rep.with_suffix(".json"), "half")
    assert half == js[: len(js) // 2]
    problems, _ = lvs.parse_netgen_report(text, half, CELL)
    assert any(p.startswith("netgen JSON unreadable") for p in problems), problems
    problems, _ = lvs.parse_netgen_report(text, None, CELL)
    assert "netgen wrote no JSON report" in problems


def test_garbled_netgen_report_fails(good, tmp_path):
    """A copy of the real report with " ?!" added to one line: the line is named as not understood."""
    garbled, js, said = damaged_report(good, tmp_path, "append",
                                       "Device classes ls_inv and ls_inv are equivalent.", "?!")
    assert said == "Device classes ls_inv and ls_inv are equivalent. ?!"
    problems, _ = lvs.parse_netgen_report(garbled, js, CELL)
    assert any(p.endswith(f"not understood: {said}") for p in problems), problems


def test_property_pair_without_value_fails(w_over, good, tmp_path):
    """A property error's "X vs. Y:" line with no value line under it is a problem naming both devices:
    in a copy of the W-patched run's report with its value line deleted, and in a copy of the passing
    report with a lone pair line put after its top summary."""
    text, js, said = damaged_report(w_over, tmp_path, "drop_values")
    assert said == "sg13_lv_nmos:1 vs. sg13_lv_nmos:MN:"
    assert not any(re.search(r"circuit1: .* circuit2: ", ln) for ln in text.splitlines())
    problems, _ = lvs.parse_netgen_report(text, js, CELL)
    n = text.splitlines().index(said) + 1
    assert f"line {n}: property error {said} has no value line after it" in problems, problems
    assert not any(p.startswith("property w:") for p in problems), problems
    text, js, said = damaged_report(good, tmp_path, "insert_after", "Netlists match uniquely.", "A:0 vs. B:1:")
    problems, _ = lvs.parse_netgen_report(text, js, CELL)
    n = text.splitlines().index(said) + 1
    assert f"line {n}: property error A:0 vs. B:1: has no value line after it" in problems, problems


def test_property_errors_after_match_fail(w_over):
    """The report of the real run on the W-patched copy: 'Circuits match uniquely.' then property errors."""
    text, js = _report(w_over)
    assert "Final result: Circuits match uniquely." in text
    assert "Property errors were found." in text
    problems, _ = lvs.parse_netgen_report(text, js, CELL)
    assert any(p.startswith("property w:") and "sg13_lv_nmos:MN" in p for p in problems), problems
    # the text alone, without its JSON twin, still fails on the property line
    problems, _ = lvs.parse_netgen_report(text, None, CELL)
    assert any(p.startswith("property w:") and "sg13_lv_nmos:MN" in p for p in problems), problems


def test_klayout_cdl_conversion():
    """The schematic in the kit's CDL form (shwing.views.cdl.convert, what the klayout engine reads)."""
    text = (CELLS_DIR / CELL / f"{CELL}.spice").read_text()
    cdl = cdlview.convert(text)
    mos = [ln for ln in cdl.splitlines() if ln.startswith("M")]
    assert [ln.split()[5] for ln in mos] == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert not [ln for ln in cdl.splitlines() if ln.startswith("X")]
    with pytest.raises(cdlview.CdlError, match="XR1: model unknown_model is neither"):
        cdlview.convert(".subckt t a b\nXR1 a b sub unknown_model w=1u\n.ends\n")
    with pytest.raises(cdlview.CdlError, match="card not converted .*include other.spice"):
        cdlview.convert(".subckt t a b\n.include other.spice\n.ends\n")


def test_magic_truncated_gds_caught_without_precheck(work, ls_inv_gds, monkeypatch):
    """Magic's `gds read` returns normally on a cut file (tests/cases/truncate_half.py) and only prints
    'Unexpected EOF'; the extraction's scan of Magic's output catches it even with the klayout.db
    pre-check out of the way."""
    from shwing import extract
    g, _ = case_copy(work, "trunc_magic", ls_inv_gds)
    cp = run_case(CASES / "truncate_half.py", g)
    assert cp.returncode == 0 and g.stat().st_size == ls_inv_gds.stat().st_size // 2, cp.stdout + cp.stderr
    monkeypatch.setattr(extract, "check_gds", lambda gds, top: None)
    with pytest.raises(extract.ExtractError, match="Unexpected EOF"):
        extract.extract_lvs(g, CELL, work / "trunc_magic" / "out")


def test_magic_exit_code_fails_extraction(work, ls_inv_gds, monkeypatch):
    """Magic's exit code is read: the real extraction run on ls_inv, its exit code replaced by 1 (the run's
    output and files kept; extract.run_magic is wrapped in this test only), fails the extraction and names
    the code; the same run with its own code (0) passes."""
    import subprocess

    from shwing import extract
    real = extract.run_magic
    ok = extract.extract_lvs(ls_inv_gds, CELL, work / "exit_code" / "real")
    assert ok.returncode == 0

    def exits_1(*a, **k):
        cp = real(*a, **k)
        return subprocess.CompletedProcess(cp.args, 1, cp.stdout, cp.stderr)
    monkeypatch.setattr(extract, "run_magic", exits_1)
    with pytest.raises(extract.ExtractError, match=r"Magic LVS extraction of ls_inv: magic exited 1"):
        extract.extract_lvs(ls_inv_gds, CELL, work / "exit_code" / "faked")


def test_extract_pex_has_r_and_c(work, ls_inv_gds, ls_inv_pex):
    """The session's parasitic netlist (conftest's ls_inv_pex, extract_pex beside ls_inv_gds) holds the
    extraction's resistance stamp, the ports in order, both devices, resistors and capacitors; the LVS
    netlist of the same GDS holds neither resistors nor capacitors."""
    from shwing import extract
    assert ls_inv_pex == ls_inv_gds.parent / f"{CELL}.pex.spice"
    text = ls_inv_pex.read_text()
    # extract_pex returns only with the resistors of extresist in the netlist, and stamps it so, after
    # the line naming its RC (tests/test_extract.py)
    assert text.splitlines()[0].startswith("* shwing.extract: interconnect RC typical (SPEC 2)")
    assert text.splitlines()[1] == ("* shwing.extract: Magic ext2spice, cthresh 0, resistance from extresist "
                                    "(tolerance 10)")
    assert subckt_ports(text, CELL) == ["A", "Y", "VDD", "VSS"]
    cards = [ln.split()[0][0] for ln in text.splitlines() if ln.strip() and ln[0] in "XRC"]
    assert cards.count("X") == 2 and cards.count("R") > 0 and cards.count("C") > 0
    lvs_net = extract.extract_lvs(ls_inv_gds, CELL, work / "pex" / "out")
    assert lvs_net.returncode == 0
    assert not [ln for ln in lvs_net.netlist.read_text().splitlines() if ln[:1] in ("R", "C")]


def _gate_contacts(gds: Path) -> int:
    """Contacts (Cont.drawing) on GatPoly (GatPoly.drawing) in the GDS's top cell, layers from the kit's
    layer map."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    cont = kdb.Region(top.begin_shapes_rec(ly.find_layer(*pdk.layer("Cont.drawing"))))
    poly = kdb.Region(top.begin_shapes_rec(ly.find_layer(*pdk.layer("GatPoly.drawing"))))
    return cont.interacting(poly).count()


def test_no_polycont_fails(ls_inv_gds, no_polycont_gds, no_polycont):
    """A's only contact left out: A reaches no device; both engines fail and name A."""
    print(no_polycont.report())
    assert _gate_contacts(ls_inv_gds) == 1 and _gate_contacts(no_polycont_gds) == 0
    assert not no_polycont.passed
    ng = no_polycont.data["netgen"]
    assert not ng["passed"]
    assert ng["final"] != "Final result: Circuits match uniquely."
    assert any(re.search(r"^report says: A\s+\|\(no matching pin\)$", x) for x in ng["reasons"]), ng["reasons"]
    kl = no_polycont.data["klayout"]
    assert not kl["passed"]
    assert "log says Netlists don't match" in kl["reasons"], kl["reasons"]
    assert kl["extracted_ports"] is not None and "A" not in kl["extracted_ports"]
    assert any(x.startswith("extracted pins") and "A Y VDD VSS" in x for x in kl["reasons"]), kl["reasons"]


# ---------------------------------------------------------------------------------------------------
# Interchangeable devices: a differential pair and parallel fingers drawn by the project
# (tests/cases/lvs_pair, tests/cases/lvs_fingers), and two series stacks compared as netlists
# (tests/cases/lvs_stack). netgen resolves the pair's symmetry by property value and pin name, merges
# the fingers, and breaks the stacks' symmetry arbitrarily; the gate must pass all three and still
# refuse a W past the tolerance, a swap, and a misspelt line.

PAIR, FINGERS, STACK = "lvs_pair", "lvs_fingers", "lvs_stack"
PAIR_SYMMETRY = ["Resolving symmetries by property value.", "Resolving symmetries by pin name."]


@pytest.fixture(scope="module")
def pair_gds(work) -> Path:
    return layout.build_gds(CASES / PAIR, work / "pair_build")


@pytest.fixture(scope="module")
def fingers_gds(work) -> Path:
    return layout.build_gds(CASES / FINGERS, work / "fingers_build")


PAIR_SCHEMATIC = CASES / PAIR / f"{PAIR}.spice"


@pytest.fixture(scope="module")
def pair_good(work, pair_gds):
    return gate_on_copy(work, "pair_good", pair_gds, PAIR, source=PAIR_SCHEMATIC)


@pytest.fixture(scope="module")
def pair_w_over(work, pair_gds):
    return gate_on_copy(work, "pair_w_over", pair_gds, PAIR, source=PAIR_SCHEMATIC,
                        patch="lvs_pair_w_over.patch")


@pytest.fixture(scope="module")
def pair_w_within(work, pair_gds):
    """XMN's W one 0.0001 µm step inside netgen's tolerance (lvs_pair_w_within.patch)."""
    return gate_on_copy(work, "pair_w_within", pair_gds, PAIR, source=PAIR_SCHEMATIC,
                        patch="lvs_pair_w_within.patch")


@pytest.fixture(scope="module", params=["lvs_fingers.spice", "lvs_fingers_split.spice"],
                ids=["one_device_ng2", "two_devices"])
def fingers_good(request, work, fingers_gds):
    name = "fingers_" + request.param.removesuffix(".spice")
    return request.param, gate_on_copy(work, name, fingers_gds, FINGERS, source=CASES / FINGERS / request.param)


def test_pair_passes_both_engines(pair_good):
    """The differential pair against its own schematic: netgen resolves the two devices by property
    value and by pin name, matches uniquely, and the gate passes; the KLayout deck passes too."""
    print(pair_good.report())
    assert pair_good.passed, pair_good.report()
    ng = pair_good.data["netgen"]
    assert ng["passed"] and pair_good.data["klayout"]["passed"]
    assert ng["symmetry_lines"] == PAIR_SYMMETRY
    assert ng["top_summary"] == "Netlists match uniquely."
    assert ng["final"] == "Final result: Circuits match uniquely."
    assert ng["layout_ports"] == ["inp", "inn", "outp", "outn", "tail", "VSS"]
    assert pair_good.data["klayout"]["layout_label_order"] == ["inp", "inn", "outp", "outn", "tail", "VSS"]


# (symmetry line of the pair's report, damage, its argument, the line the damage must leave)
MISSPELT = [(line, kind, arg, f(line)) for line in PAIR_SYMMETRY for kind, arg, f in (
    ("misspell", None, lambda s: s.replace("symmetries", "symetries")),
    ("no_stop", None, lambda s: s.removesuffix(".")),
    ("add_word", None, lambda s: s.replace("by ", "by the ")),
    ("append", "again", lambda s: s + " again"))]


def test_pair_report_parses_clean(pair_good):
    text, js = _report(pair_good)
    assert lvs.parse_netgen_report(text, js, PAIR)[0] == []
    for line in PAIR_SYMMETRY:
        assert text.splitlines().count(line) == 1


@pytest.mark.parametrize("line,kind,arg,bad", MISSPELT,
                         ids=[f"{k}-{ln.split()[-1].strip('.')}" for ln, k, _, _ in MISSPELT])
def test_pair_report_with_a_misspelt_symmetry_line_fails(pair_good, tmp_path, line, kind, arg, bad):
    """A copy of the real report with a symmetry line misspelt, its full stop dropped, or a word added
    in it or after it: the parser names the line as not understood."""
    text, js, said = damaged_report(pair_good, tmp_path, kind, line, *([arg] if arg else []))
    assert said == bad
    problems, _ = lvs.parse_netgen_report(text, js, PAIR)
    assert any(p.endswith(f"not understood: {bad}") for p in problems), (bad, problems)


@pytest.mark.parametrize("line", ["Netlists do not match.", "Netlists match uniquely with port errors.",
                                  "Netlists match uniquely with property errors.",
                                  "Netlists match with 1 symmetry with property errors.",
                                  "Circuit 1 parallel/series network does not match Circuit 2",
                                  "Port matching may fail to disambiguate symmetries.",
                                  "Symmetry group split by property (element 0)"])
def test_pair_report_with_a_trouble_line_fails(pair_good, tmp_path, line):
    """A line that means trouble (netgen's own forms), or one whose place in a report netgen's source
    does not show, put after the pair's symmetry lines in a copy of the report, fails and is named."""
    text, js, said = damaged_report(pair_good, tmp_path, "insert_after", PAIR_SYMMETRY[-1], line)
    assert said == line
    problems, _ = lvs.parse_netgen_report(text, js, PAIR)
    assert any(p == f"report says: {line}" or p.endswith(f"not understood: {line}") for p in problems), \
        problems


def test_pair_w_patch_is_just_past_netgen_tolerance():
    """0.7475u (lvs_pair_w_over.patch) against the layout's 0.74 µm is past the setup's tolerance with
    netgen's measure (difference over the mean); 0.7474u (lvs_pair_w_within.patch) is within."""
    tol = lvs.netgen_tolerance("sg13_lv_nmos")["w"]
    orig = PAIR_SCHEMATIC.read_text()
    patched = patched_text("lvs_pair_w_over.patch", orig)
    twin = patched_text("lvs_pair_w_within.patch", orig)
    assert _device_value(orig, "XMN", "w") == 0.74 and _device_value(patched, "XMN", "w") == 0.7475
    assert _device_value(twin, "XMN", "w") == 0.7474
    assert _device_value(patched, "XMP", "w") == 0.74 and _device_value(twin, "XMP", "w") == 0.74
    rel = lambda x: 2 * abs(x - 0.74) / (x + 0.74)
    assert rel(0.7475) > tol >= rel(0.7474)


def test_pair_w_over_fails(pair_w_over):
    """XMN's W 0.7475u against 0.74 µm drawn: netgen names the property w and the schematic device MN
    (netgen drops the X), the KLayout deck names device MN and its W."""
    print(pair_w_over.report())
    assert not pair_w_over.passed
    ng = pair_w_over.data["netgen"]
    assert not ng["passed"]
    props = [x for x in ng["reasons"] if x.startswith("property ")]
    assert len(props) == 1 and props[0].startswith("property w: layout "), ng["reasons"]
    assert "vs schematic sg13_lv_nmos:MN 7.475e-07 (delta=1.01%, cutoff=1%)" in props[0], props
    kl = pair_w_over.data["klayout"]
    assert not kl["passed"]
    assert any("MN" in x and "W=0.7475" in x for x in kl["reasons"]), kl["reasons"]


def test_pair_w_within_passes_netgen(pair_w_within):
    """One step inside the tolerance netgen passes the pair; the KLayout deck compares W exactly and
    fails naming device MN and W=0.7474, and so the gate fails."""
    print(pair_w_within.report())
    assert pair_w_within.data["netgen"]["passed"], pair_w_within.data["netgen"]["reasons"]
    kl = pair_w_within.data["klayout"]
    assert not kl["passed"]
    assert any("MN" in x and "W=0.7474" in x for x in kl["reasons"]), kl["reasons"]
    assert not pair_w_within.passed


def test_fingers_pass_both_engines(fingers_good):
    """Two fingers drawn, against the kit's CDL form (one device, w=1.48u ng=2) and against two
    devices of 0.74u: netgen merges the layout's parallel fingers (and the two schematic devices) and
    matches; the KLayout deck (its default simplify combines devices) matches too."""
    schematic, v = fingers_good
    print(v.report())
    assert v.passed, v.report()
    text, _ = _report(v)
    merged = [ln for ln in text.splitlines() if "Merged" in ln]
    expect = ["Class lvs_fingers (0):  Merged 1 parallel devices."]
    if schematic == "lvs_fingers_split.spice":
        expect.append("Class lvs_fingers (1):  Merged 1 parallel devices.")
    assert merged == expect
    assert v.data["netgen"]["layout_ports"] == ["A", "Y", "VSS"]


@pytest.fixture(scope="module")
def stack_netlists(work) -> tuple[Path, Path]:
    d = work / "stack"
    d.mkdir()
    for f in ("lvs_stack.layout.spice", "lvs_stack.spice"):
        shutil.copyfile(CASES / STACK / f, d / f)
    return d / "lvs_stack.layout.spice", d / "lvs_stack.spice"


def test_stack_symmetries_match(stack_netlists, work):
    """Two A-over-B stacks in parallel: no property or name breaks the symmetry, netgen breaks it
    arbitrarily and says "Netlists match with 3 symmetries." before a unique final result; that is a
    match, and the parser passes it."""
    lay, sch = stack_netlists
    problems, facts = lvs.netgen_compare(lay, sch, STACK, work / "stack" / "run")
    assert problems == [], problems
    assert facts["top_summary"] == "Netlists match with 3 symmetries."
    assert facts["symmetry_lines"] == PAIR_SYMMETRY + ["Resolving symmetries by net name."]
    assert facts["final"] == "Final result: Circuits match uniquely."
    rep = Path(facts["report"])
    bad, said = damaged(work / "stack", rep, "misspell", "Netlists match with 3 symmetries.")
    assert said == "Netlists match with 3 symetries."
    problems, _ = lvs.parse_netgen_report(bad, rep.with_suffix(".json").read_text(), STACK)
    assert any(p.endswith("not understood: Netlists match with 3 symetries.") for p in problems), problems


def test_stack_swap_fails(stack_netlists, work):
    """One stack's gates swapped in the layout-side netlist: the symmetry steps do not hide it; netgen
    says the netlists do not match and the pins A and B are named."""
    _lay, sch = stack_netlists
    _, bad = case_copy(work, "stack_swap", source=CASES / STACK / "lvs_stack.layout.spice",
                       patch="lvs_stack_swap.patch")
    problems, facts = lvs.netgen_compare(bad, sch, STACK, work / "stack" / "swap")
    print(problems)
    assert "report says: Netlists do not match." in problems
    assert any(re.fullmatch(r"report says: A\s+\|B \*\*Mismatch\*\*", p) for p in problems), problems
    assert any(re.fullmatch(r"report says: B\s+\|A \*\*Mismatch\*\*", p) for p in problems), problems
    assert facts["final"] == "Final result: Top level cell failed pin matching."


def test_netgen_forms_name_their_source():
    """Every known line form names where netgen prints it; no form of trouble is also a form of a
    matched report."""
    for form, where in lvs.NETGEN_OK_FORMS + lvs.NETGEN_TROUBLE_FORMS:
        re.compile(form)
        assert where.strip(), form
    ok = [re.compile(f + "$") for f, _ in lvs.NETGEN_OK_FORMS]
    for line in ("Netlists do not match.", "Netlists match uniquely with port errors.",
                 "Netlists match uniquely with property errors.", "Final result: Circuits match uniquely. x",
                 "Netlists match with 2 symmetries with property errors.", "Property errors were found."):
        assert not any(r.match(line) for r in ok), line


def test_unread_reports_mean_could_not_run():
    """A problem that says an engine did not finish or its report was not read makes the engine's run one
    that could not run (the CLI exits 2); a report read in full that says the circuits differ is a miss."""
    could_not = ["netgen exited 1", "netgen did not finish (no 'LVS Done.'): x", "netgen wrote no report",
                 "netgen report is empty", "netgen wrote no JSON report", "netgen JSON unreadable: x",
                 "line 12 not understood: Resolving symetries by pin name.",
                 "report has 0 'Final result' lines (cut or garbled report)", "run_lvs.py exited 2",
                 "the deck wrote no log", "the deck's log has no closing 'LVS Total Run time' line (run cut short)",
                 "the deck's log does not say flat mode", "run summary Status missing",
                 "no .SUBCKT ls_inv in the deck's extracted netlist"]
    misses = ["property w: layout sg13_lv_nmos:0 6.061e-07 vs schematic sg13_lv_nmos:MN 6e-07 (delta=1.01%)",
              "report says: Netlists do not match.", "port order: layout A Y VDD VSS vs schematic Y A VDD VSS",
              "run summary Status FAIL", "log says Netlists don't match"]
    assert lvs.unread(could_not + misses) == could_not
