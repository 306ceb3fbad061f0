"""The LVS gate (SPEC 8.3, 8.8): both engines on ls_inv, and the damaged copies each must catch.

ls_inv is built from source into a temporary folder once for the module; every case runs on copies.
Full gate runs (Magic + netgen, then the kit's KLayout deck) are shared through module-scoped fixtures.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import without_tool
from shwing import CELLS_DIR, ROOT, layout
from shwing.gates import lvs

CELL = "ls_inv"
CASES = ROOT / "tests" / "cases"


def apply_patch(patch_text: str, src: str) -> str:
    """Apply a one-file unified diff (text before '---' is its description) to src; exact context.
    The patch's first line must head it as a deliberate test bug."""
    lines = src.splitlines()
    plines = patch_text.splitlines()
    assert plines and plines[0].startswith("Deliberate test bug:"), "patch not headed 'Deliberate test bug:'"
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


@pytest.fixture(scope="module")
def gds(work) -> Path:
    """ls_inv built from source (cells/ls_inv) by the project's generator into the module's folder."""
    return layout.build_gds(CELLS_DIR / CELL, work / "build")


def copy_case(work: Path, gds: Path, name: str, patch: str | None = None) -> tuple[Path, Path]:
    d = work / name
    d.mkdir()
    g = d / f"{CELL}.gds"
    shutil.copyfile(gds, g)
    s = d / f"{CELL}.spice"
    text = (CELLS_DIR / CELL / f"{CELL}.spice").read_text()
    if patch:
        text = apply_patch((CASES / patch).read_text(), text)
    s.write_text(text)
    return g, s


@pytest.fixture(scope="module")
def good(work, gds):
    g, s = copy_case(work, gds, "good")
    return lvs.check(g, s, top=CELL, run_dir=work / "good" / "run")


@pytest.fixture(scope="module")
def w_over(work, gds):
    g, s = copy_case(work, gds, "w_over", "lvs_w_over.patch")
    return lvs.check(g, s, top=CELL, run_dir=work / "w_over" / "run")


@pytest.fixture(scope="module")
def swapped(work, gds):
    g, s = copy_case(work, gds, "swap", "lvs_port_swap.patch")
    return lvs.check(g, s, top=CELL, run_dir=work / "swap" / "run")


@pytest.fixture(scope="module")
def rails_swapped(work, gds):
    g, s = copy_case(work, gds, "rail_swap", "lvs_rail_swap.patch")
    return lvs.check(g, s, top=CELL, run_dir=work / "rail_swap" / "run")


@pytest.fixture(scope="module")
def no_polycont_gds(work) -> Path:
    """ls_inv built from a copy of its generator with lvs_no_polycont.patch applied."""
    cell = work / "no_polycont" / "cells" / CELL
    shutil.copytree(CELLS_DIR / CELL, cell)
    src = (cell / "layout.py").read_text()
    (cell / "layout.py").write_text(apply_patch((CASES / "lvs_no_polycont.patch").read_text(), src))
    return layout.build_gds(cell, work / "no_polycont" / "build")


@pytest.fixture(scope="module")
def no_polycont(work, no_polycont_gds):
    s = work / "no_polycont" / f"{CELL}.spice"
    shutil.copyfile(CELLS_DIR / CELL / f"{CELL}.spice", s)
    return lvs.check(no_polycont_gds, s, top=CELL, run_dir=work / "no_polycont" / "run")


def _report(v) -> tuple[str, str]:
    rep = Path(v.data["netgen"]["report"])
    return rep.read_text(), rep.with_suffix(".json").read_text()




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
# value past the tolerance, the value one 0.0001 µm step back towards the layout's, which is within).
TOLERANCE_CASES = [
    ("lvs_w_over.patch", "XMN", "sg13_lv_nmos", "w", "0.6061", "0.6060"),
    ("lvs_w_under.patch", "XMN", "sg13_lv_nmos", "w", "0.5940", "0.5941"),
    ("lvs_l_over.patch", "XMP", "sg13_lv_pmos", "l", "0.1314", "0.1313"),
    ("lvs_l_under.patch", "XMP", "sg13_lv_pmos", "l", "0.1287", "0.1288"),
]
TOLERANCE_IDS = [c[0].removeprefix("lvs_").removesuffix(".patch") for c in TOLERANCE_CASES]


def _device_value(text: str, dev: str, prop: str) -> float:
    return float(re.search(rf"^{dev} .* {prop}=([0-9.]+)u", text, flags=re.M).group(1))


def within_copy(work: Path, gds: Path, case) -> tuple[Path, Path]:
    """A copy with the patch applied and its value moved one step back inside the tolerance."""
    patch, dev, _model, prop, past, inside = case
    g, s = copy_case(work, gds, f"{patch.removesuffix('.patch')}_within", patch)
    text = s.read_text()
    assert text.count(f" {prop}={past}u ") == 1
    s.write_text(text.replace(f" {prop}={past}u ", f" {prop}={inside}u "))
    assert _device_value(s.read_text(), dev, prop) == float(inside)
    return g, s


@pytest.mark.parametrize("case", TOLERANCE_CASES, ids=TOLERANCE_IDS)
def test_patch_is_just_past_netgen_tolerance(case):
    """Each patch's value is just past the setup's tolerance with netgen's measure (difference over the
    mean), and the value one 0.0001 µm step back is within it."""
    patch, dev, model, prop, past, inside = case
    tol = lvs.netgen_tolerance(model)[prop]
    orig = (CELLS_DIR / CELL / f"{CELL}.spice").read_text()
    patched = apply_patch((CASES / patch).read_text(), orig)
    a, b = _device_value(orig, dev, prop), _device_value(patched, dev, prop)
    assert b == float(past)
    assert round(abs(float(inside) - b), 6) == 0.0001 and abs(float(inside) - a) < abs(b - a)
    rel = lambda x: 2 * abs(x - a) / (x + a)     # netgen's measure: difference over the mean
    assert rel(b) > tol
    assert rel(float(inside)) <= tol


@pytest.fixture(scope="module", params=TOLERANCE_CASES[1:], ids=TOLERANCE_IDS[1:])
def past_tolerance(request, work, gds):
    """The full gate on each patched copy but lvs_w_over (the w_over fixture runs that one)."""
    case = request.param
    name = case[0].removesuffix(".patch")
    g, s = copy_case(work, gds, name, case[0])
    return case, lvs.check(g, s, top=CELL, run_dir=work / name / "run")


@pytest.fixture(scope="module", params=TOLERANCE_CASES, ids=TOLERANCE_IDS)
def within_tolerance(request, work, gds):
    """The full gate on each patched copy moved one step back inside netgen's tolerance."""
    case = request.param
    g, s = within_copy(work, gds, case)
    return case, lvs.check(g, s, top=CELL, run_dir=s.parent / "run")


def test_past_tolerance_fails(past_tolerance):
    """W below, L above, L below just past the tolerance: both engines fail and name the property."""
    (_patch, _dev, _model, prop, past, _inside), v = past_tolerance
    print(v.report())
    assert not v.passed
    ng = v.data["netgen"]
    assert not ng["passed"]
    assert any(x.startswith(f"property {prop}:") for x in ng["reasons"]), ng["reasons"]
    assert not any(x.startswith("property ") and not x.startswith(f"property {prop}:") for x in ng["reasons"])
    assert ng["final"] == "Final result: Circuits match uniquely."   # only the property errors catch it
    kl = v.data["klayout"]
    assert not kl["passed"]
    assert any(f"{prop.upper()}={float(past):.5g}" in x for x in kl["reasons"]), kl["reasons"]


def test_within_tolerance_passes_netgen(within_tolerance):
    """One step inside the tolerance, netgen passes; the KLayout deck compares W and L exactly, so it
    fails and names the value, and with it the gate."""
    (_patch, _dev, _model, prop, _past, inside), v = within_tolerance
    print(v.report())
    ng = v.data["netgen"]
    assert ng["passed"], ng["reasons"]
    kl = v.data["klayout"]
    assert not kl["passed"]
    assert any(f"{prop.upper()}={float(inside):.5g}" in x for x in kl["reasons"]), kl["reasons"]
    assert not v.passed


def test_w_over_fails(w_over):
    print(w_over.report())
    assert not w_over.passed
    ng = w_over.data["netgen"]
    assert not ng["passed"]
    assert any(x.startswith("property w:") for x in ng["reasons"]), ng["reasons"]
    # netgen's final line still reads as a match: only reading the property errors catches it
    assert ng["final"] == "Final result: Circuits match uniquely."
    kl = w_over.data["klayout"]
    assert not kl["passed"]           # the KLayout deck compares W exactly, so it catches this too
    assert any("W=0.6061" in x for x in kl["reasons"]), kl["reasons"]


def test_port_swap_fails(swapped):
    print(swapped.report())
    assert not swapped.passed
    ng = swapped.data["netgen"]
    assert ng["final"] == "Final result: Circuits match uniquely."     # netgen alone would pass it
    assert ng["reasons"][0].startswith("port order:"), ng["reasons"]
    kl = swapped.data["klayout"]
    assert not kl["passed"]
    assert any(x.startswith("port order:") for x in kl["reasons"]), kl["reasons"]
    assert not any("Netlists don't match" in x for x in kl["reasons"])  # the deck itself matched


def test_empty_schematic_fails(work, gds):
    g, s = copy_case(work, gds, "empty")
    s.write_text("")
    v = lvs.check(g, s, top=CELL, run_dir=work / "empty" / "run")
    assert not v.passed
    assert not v.data["netgen"]["passed"] and not v.data["klayout"]["passed"]
    assert "empty" in v.report()


def test_truncated_gds_fails(work, gds):
    g, s = copy_case(work, gds, "trunc")
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])
    v = lvs.check(g, s, top=CELL, run_dir=work / "trunc" / "run")
    print(v.report())
    assert not v.passed
    assert not v.data["netgen"]["passed"] and not v.data["klayout"]["passed"]


def test_netgen_missing_fails(work, gds, monkeypatch, tmp_path):
    g, s = copy_case(work, gds, "no_netgen")
    without_tool(monkeypatch, tmp_path, "netgen")
    v = lvs.check(g, s, top=CELL, run_dir=work / "no_netgen" / "run")
    print(v.report())
    assert not v.passed
    assert "tool not found on PATH: netgen" in " ".join(v.data["netgen"]["reasons"])
    assert v.data["klayout"]["passed"]        # one engine passing is not enough


def test_magic_missing_fails(work, gds, monkeypatch, tmp_path):
    g, s = copy_case(work, gds, "no_magic")
    without_tool(monkeypatch, tmp_path, "magic")
    v = lvs.check(g, s, top=CELL, run_dir=work / "no_magic" / "run")
    print(v.report())
    assert not v.passed
    assert "tool not found on PATH: magic" in " ".join(v.data["netgen"]["reasons"])


def test_full_report_parses_clean(good):
    text, js = _report(good)
    problems, facts = lvs.parse_netgen_report(text, js, CELL)
    assert problems == []
    assert facts["top_summary"] == "Netlists match uniquely."


def test_cut_netgen_report_fails(good):
    """Every cut of a real passing report, at each line and inside the last lines, fails."""
    text, js = _report(good)
    lines = text.splitlines(keepends=True)
    for k in range(len(lines)):
        cut = "".join(lines[:k])
        problems, _ = lvs.parse_netgen_report(cut, js, CELL)
        assert problems, f"report cut after {k} lines was accepted"
    final = text.rindex("Final result:")
    for k in (final + 5, final + 20, len(text.rstrip()) - 1):
        problems, _ = lvs.parse_netgen_report(text[:k], js, CELL)
        assert problems, f"report cut at byte {k} was accepted"
    problems, _ = lvs.parse_netgen_report(text, js[: len(js) // 2], CELL)
    assert any("JSON" in p for p in problems)
    problems, _ = lvs.parse_netgen_report(text, None, CELL)
    assert problems


def test_garbled_netgen_report_fails(good):
    text, js = _report(good)
    garbled = text.replace("Cell pin lists are equivalent.", "Cell pin lists are equivalent. ?!", 1)
    problems, _ = lvs.parse_netgen_report(garbled, js, CELL)
    assert problems


def test_property_errors_after_match_fail(w_over):
    """The report of the real run on the W-patched copy: 'Circuits match uniquely.' then property errors."""
    text, js = _report(w_over)
    assert "Final result: Circuits match uniquely." in text
    assert "Property errors were found." in text
    problems, _ = lvs.parse_netgen_report(text, js, CELL)
    assert any("property" in p.lower() for p in problems)
    # the text alone, without its JSON twin, still fails on the property line
    problems, _ = lvs.parse_netgen_report(text, None, CELL)
    assert any("property w" in p for p in problems)


def test_klayout_cdl_conversion():
    text = (CELLS_DIR / CELL / f"{CELL}.spice").read_text()
    cdl = lvs.to_klayout_cdl(text)
    mos = [ln for ln in cdl.splitlines() if ln.startswith("M")]
    assert [ln.split()[5] for ln in mos] == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert not [ln for ln in cdl.splitlines() if ln.startswith("X")]
    with pytest.raises(lvs.LvsError):
        lvs.to_klayout_cdl(".subckt t a b\nXR1 a b sub unknown_model w=1u\n.ends\n")
    with pytest.raises(lvs.LvsError):
        lvs.to_klayout_cdl(".subckt t a b\n.include other.spice\n.ends\n")


def test_magic_truncated_gds_caught_without_precheck(work, gds, monkeypatch):
    """Magic's `gds read` returns normally on a cut file and only prints 'Unexpected EOF'; the
    extraction's scan of Magic's output catches it even with the klayout.db pre-check out of the way."""
    from shwing import extract
    g, _ = copy_case(work, gds, "trunc_magic")
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])
    monkeypatch.setattr(extract, "check_gds", lambda gds, top: None)
    with pytest.raises(extract.ExtractError, match="Unexpected EOF"):
        extract.extract_lvs(g, CELL, work / "trunc_magic" / "out")


def test_extract_pex_has_r_and_c(work, gds):
    from shwing import extract
    g, _ = copy_case(work, gds, "pex")
    ex = extract.extract_pex(g, CELL, work / "pex" / "out")
    assert ex.netlist == work / "pex" / "out" / f"{CELL}.pex.spice"
    assert ex.resistance
    assert ex.ports == ["A", "Y", "VDD", "VSS"]
    cards = [ln.split()[0][0] for ln in ex.netlist.read_text().splitlines() if ln.strip() and ln[0] in "XRC"]
    assert cards.count("X") == 2 and cards.count("R") > 0 and cards.count("C") > 0
    lvs_net = extract.extract_lvs(g, CELL, work / "pex" / "out")
    assert not [ln for ln in lvs_net.netlist.read_text().splitlines() if ln[:1] in ("R", "C")]


def _gate_contacts(gds: Path) -> int:
    """Contacts (Cont 6/0) on GatPoly (5/0) in the GDS's top cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    cont = kdb.Region(top.begin_shapes_rec(ly.find_layer(6, 0)))
    poly = kdb.Region(top.begin_shapes_rec(ly.find_layer(5, 0)))
    return cont.interacting(poly).count()


def test_no_polycont_fails(gds, no_polycont_gds, no_polycont):
    """A's only contact left out: A reaches no device; both engines fail and name A."""
    print(no_polycont.report())
    assert _gate_contacts(gds) == 1 and _gate_contacts(no_polycont_gds) == 0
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


def test_rail_swap_fails(rails_swapped):
    """VDD and VSS swapped in the .subckt line: both engines' port-order checks name it."""
    print(rails_swapped.report())
    assert not rails_swapped.passed
    ng = rails_swapped.data["netgen"]
    assert ng["final"] == "Final result: Circuits match uniquely."     # netgen alone would pass it
    assert ng["reasons"][0] == "port order: layout A Y VDD VSS vs schematic A Y VSS VDD", ng["reasons"]
    kl = rails_swapped.data["klayout"]
    assert not kl["passed"]
    assert "port order: GDS labels A Y VDD VSS vs schematic A Y VSS VDD" in kl["reasons"], kl["reasons"]
    assert not any("Netlists don't match" in x for x in kl["reasons"])  # the deck itself matched
