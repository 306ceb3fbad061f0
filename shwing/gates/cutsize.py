"""Cut-size gate: every contact and via cut of a layout has its exact size, wherever it lies.

Neither the kit's DRC deck nor Magic checks every cut's exact size (a non-square contact a few nm short
of Cnt.a passes the kit's deck, which takes it for a contact bar). This gate runs the KLayout script
shwing/decks/cutsize.py with `klayout -b` on the top cell, flattened, and reads its report.

What is checked, per "SG13G2 Layout Rules" sections 5.14, 5.15, 5.19, 5.20, 5.21 and 5.24:
- Cont (5.14 Cnt.a, "Min. and max. Cont width"): a square cut exactly Cnt.a on each side;
- a contact bar (5.15: "Any Cont shape not being a square shape is considered a ContBar"; it is drawn on
  Cont, with no marker): CntB.a (min. and max. width) read as the rectangle's short side, exactly CntB.a;
  CntB.a1 (min. length) read as its long side, at least CntB.a1. A non-square Cont cut shorter than
  CntB.a1 is neither a Cnt.a square nor a bar, and is reported under Cnt.a and CntB.a1. A Cont shape that
  is not a rectangle is reported under CntB.a (its width is not read). The other CntB rules (spaces,
  enclosures) are not checked here. The Schottky diode's bars (section 6.7, where CntB.a does not apply)
  and seal-ring cut rings (Seal.c) are not recognised: such shapes fail here;
- Via1 (5.19 V1.a), Via2, Via3, Via4 (5.20 Vn.a), TopVia1 (5.21 TV1.a), TopVia2 (5.24 TV2.a): a square
  cut exactly the rule's width on each side.
Only the drawing purpose of each layer is read. Shapes are merged before they are measured, so
overlapping or abutting cuts are measured as the one shape they make on the mask.

Rule values come from the kit's rule table (shwing.pdk.rule) and layer numbers from its layer map
(shwing.pdk.layer); the gate writes them into a JSON file that the script reads, so nothing is retyped.

The gate passes only when klayout exits 0, the report parses, lists every cut layer asked for (in order,
with the layer numbers and sizes it was given) with its count of cuts, holds a well-formed entry for each
bad cut and the layer counts agree with those entries, ends with its end marker, at least one cut was
checked, and no cut is bad. A missing tool, a crash, a time-out or a missing or garbled report makes a
verdict that could not run.

Run on the kit's standard cells (2026-12-17: check() on each of the 84 top cells of
libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, one klayout run per cell): all 84 passed, with 4796 Cont
cuts (all 0.16 x 0.16 squares, no contact bar) and 3 Via1 cuts (in sg13g2_sdfbbp_1) checked.
"""
from __future__ import annotations

import argparse
import json
import math
from collections import Counter
from pathlib import Path

from shwing import pdk, tools
from shwing.verdict import Verdict, timed

NAME = "cutsize"
HELP = "every contact and via cut has its exact size (Cnt.a, CntB.a/a1, V1.a, Vn.a, TV1.a (TopVia1, Vmim), TV2.a), by a KLayout script"

SCRIPT = Path(__file__).resolve().parent.parent / "decks" / "cutsize.py"
TIMEOUT = 600.0
RULES_FORMAT = "shwing-cutsize-rules 1"
REPORT_FORMAT = "shwing-cutsize-report 1"
END = "shwing cutsize report end"
RULES_FILE, REPORT_FILE, LOG_FILE = "cutsize_rules.json", "cutsize_report.json", "cutsize_klayout.log"

# (kit layer name, kit rule-table key of its exact-size rule, whether the contact-bar rules apply)
CUT_LAYERS = [
    ("Cont", "Cnt_a", True),
    ("Via1", "V1_a", False),
    ("Via2", "Vn_a", False),
    ("Via3", "Vn_a", False),
    ("Via4", "Vn_a", False),
    ("TopVia1", "TV1_a", False),
    # "SG13G2 Layout Rules", MIM section: within a MIM capacitor Vmim stands in for TopVia1, so its
    # cuts are TopVia1's size
    ("Vmim", "TV1_a", False),
    ("TopVia2", "TV2_a", False),
]
BAR_WIDTH, BAR_LENGTH = "CntB_a", "CntB_a1"
SHOWN = 40          # bad cuts listed one a line in the verdict; the rest are counted


class ReportError(ValueError):
    """A cut-size report that is missing or not as the script writes it."""


def _rule_name(key: str) -> str:
    """The layout rules' name of a rule-table key: Cnt_a -> Cnt.a, CntB_a1 -> CntB.a1."""
    head, _, tail = key.rpartition("_")
    return f"{head}.{tail}"


def rule_table() -> dict:
    """The rule values and layer numbers the script checks against, read from the kit."""
    layers = []
    for name, key, bar in CUT_LAYERS:
        layers.append({"name": name, "gds": list(pdk.layer(f"{name}.drawing")), "rule": _rule_name(key),
                       "size": pdk.rule(key), "bar": bar})
    return {"format": RULES_FORMAT, "layers": layers,
            "bar": {"width_rule": _rule_name(BAR_WIDTH), "width": pdk.rule(BAR_WIDTH),
                    "length_rule": _rule_name(BAR_LENGTH), "length": pdk.rule(BAR_LENGTH)}}


def _num(v, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ReportError(f"{what} is not a number: {v!r}")
    return float(v)


def _count(v, what: str) -> int:
    if isinstance(v, bool) or not isinstance(v, int) or v < 0:
        raise ReportError(f"{what} is not a count: {v!r}")
    return v


def read_report(path: Path | str, table: dict, gds: str, top: str) -> dict:
    """The report as {"cuts": {layer: n}, "bad": [...], "dbu": f}, read strictly; ReportError otherwise."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report {path.name} not written")
    text = path.read_text(errors="replace")
    try:
        doc = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ReportError(f"report {path.name} is not JSON: {exc}") from exc
    if not isinstance(doc, dict):
        raise ReportError(f"report {path.name} is not a JSON object")
    keys = ["format", "input", "topcell", "dbu", "layers", "bad", "end"]
    if "end" not in doc or doc["end"] != END or list(doc)[-1] != "end":
        raise ReportError(f"report {path.name} has no end marker '{END}' as its last entry: the script did not finish")
    if list(doc) != keys:
        raise ReportError(f"report {path.name} has entries {list(doc)}, not {keys}")
    if doc["format"] != REPORT_FORMAT:
        raise ReportError(f"report {path.name} is of format {doc['format']!r}, not {REPORT_FORMAT!r}")
    if doc["input"] != gds or doc["topcell"] != top:
        raise ReportError(f"report {path.name} is for {doc['topcell']!r} in {doc['input']!r}, not {top!r} in {gds!r}")
    dbu = _num(doc["dbu"], "dbu")
    if dbu <= 0:
        raise ReportError(f"report {path.name}: database unit {dbu}")

    want = table["layers"]
    got = doc["layers"]
    if not isinstance(got, list):
        raise ReportError(f"report {path.name}: layers is not a list")
    names = [w["name"] for w in want]
    got_names = [g.get("name") if isinstance(g, dict) else None for g in got]
    if got_names != names:
        missing = [n for n in names if n not in got_names]
        raise ReportError(f"report {path.name} lists cut layers {got_names}, not {names}"
                          f"{'; missing: ' + ', '.join(missing) if missing else ''}")
    cuts, nbad = {}, {}
    for w, g in zip(want, got):
        if set(g) != {"name", "gds", "rule", "size", "cuts", "bad"}:
            raise ReportError(f"report {path.name}: layer {w['name']} has entries {sorted(g)}")
        if g["gds"] != w["gds"] or g["rule"] != w["rule"] or g["size"] != w["size"]:
            raise ReportError(f"report {path.name}: layer {w['name']} is {g['gds']} {g['rule']} {g['size']}, "
                              f"asked {w['gds']} {w['rule']} {w['size']}")
        cuts[w["name"]] = _count(g["cuts"], f"{w['name']} cuts")
        nbad[w["name"]] = _count(g["bad"], f"{w['name']} bad cuts")
        if nbad[w["name"]] > cuts[w["name"]]:
            raise ReportError(f"report {path.name}: {w['name']} has more bad cuts than cuts")

    bar = table["bar"]
    allowed = {w["name"]: {w["rule"]} | ({bar["width_rule"], bar["length_rule"]} if w["bar"] else set())
               for w in want}
    if not isinstance(doc["bad"], list):
        raise ReportError(f"report {path.name}: bad is not a list")
    bad = []
    for i, b in enumerate(doc["bad"]):
        if not isinstance(b, dict) or set(b) != {"layer", "rules", "w", "h", "x", "y", "rectangle"}:
            raise ReportError(f"report {path.name}: bad cut {i} is malformed: {b!r}")
        if b["layer"] not in allowed:
            raise ReportError(f"report {path.name}: bad cut {i} on unknown layer {b['layer']!r}")
        rules = b["rules"]
        if (not isinstance(rules, list) or not rules or len(set(rules)) != len(rules)
                or not set(rules) <= allowed[b["layer"]]):
            raise ReportError(f"report {path.name}: bad cut {i} on {b['layer']} names rules {rules!r}")
        if not isinstance(b["rectangle"], bool):
            raise ReportError(f"report {path.name}: bad cut {i}: rectangle is {b['rectangle']!r}")
        bad.append({"layer": b["layer"], "rules": list(rules), "rectangle": b["rectangle"],
                    **{k: _num(b[k], f"bad cut {i} {k}") for k in ("w", "h", "x", "y")}})
    per_layer = Counter(b["layer"] for b in bad)
    for name in names:
        if per_layer.get(name, 0) != nbad[name]:
            raise ReportError(f"report {path.name}: {name} counts {nbad[name]} bad cuts but lists {per_layer.get(name, 0)}")
    return {"cuts": cuts, "bad": bad, "dbu": dbu}


def _describe(b: dict, table: dict) -> str:
    spec = {w["name"]: w for w in table["layers"]}[b["layer"]]
    bar = table["bar"]
    why = []
    for r in b["rules"]:
        if r == spec["rule"]:
            why.append(f"{r} (a {b['layer']} cut is {spec['size']:.3f} x {spec['size']:.3f})")
        elif r == bar["width_rule"]:
            why.append(f"{r} (a contact bar is {bar['width']:.3f} wide)" if b["rectangle"]
                       else f"{r} (not a rectangle: no bar width read)")
        elif r == bar["length_rule"]:
            why.append(f"{r} (a contact bar is at least {bar['length']:.3f} long)")
    return (f"{b['layer']} cut {b['w']:.3f} x {b['h']:.3f} µm at ({b['x']:.3f}, {b['y']:.3f}): "
            + "; ".join(why))


def evaluate(report: Path | str, table: dict, gds: str, top: str, subject: str,
             returncode: int = 0, log: str = "") -> Verdict:
    """The verdict on a finished run of the script: its exit code, then its report read strictly."""
    with timed(NAME, subject) as box:
        if returncode != 0:
            tail = " | ".join(ln.strip() for ln in log.strip().splitlines()[-4:])
            raise tools.ToolError(f"klayout exited {returncode}: {tail or 'no output'}")
        rep = read_report(report, table, gds, top)
        total = sum(rep["cuts"].values())
        if total == 0:
            raise ReportError(f"no cut on any of the layers {', '.join(rep['cuts'])}: nothing was checked")
        items = Counter(r for b in rep["bad"] for r in b["rules"])
        lines = []
        for w in table["layers"]:
            n = rep["cuts"][w["name"]]
            nb = sum(1 for b in rep["bad"] if b["layer"] == w["name"])
            bar = table["bar"]
            rules = f"{w['rule']} {w['size']:.3f}" + (
                f", bars {bar['width_rule']} {bar['width']:.3f} and {bar['length_rule']} >= {bar['length']:.3f}"
                if w["bar"] else "")
            lines.append(f"{w['name']} {tuple(w['gds'])}: {n} cuts checked ({rules}), {nb} bad")
        for b in rep["bad"][:SHOWN]:
            lines.append(_describe(b, table))
        if len(rep["bad"]) > SHOWN:
            lines.append(f"... and {len(rep['bad']) - SHOWN} more bad cuts")
        if items:
            lines.append("bad cuts by rule: " + ", ".join(f"{r}×{c}" for r, c in sorted(items.items())))
        box.verdict = Verdict(NAME, subject, not rep["bad"], lines,
                              data={"items": dict(items), "cuts": rep["cuts"], "bad": rep["bad"],
                                    "n_bad": len(rep["bad"]), "report": str(report)})
    return box.verdict


def check(gds: Path | str, top: str, run_dir: Path | str) -> Verdict:
    gds = Path(gds).resolve()
    subject = f"{top} ({gds.name})"
    with timed(NAME, subject) as box:
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        rules_json, report, log = run_dir / RULES_FILE, run_dir / REPORT_FILE, run_dir / LOG_FILE
        for f in (rules_json, report, log):      # never read a report left by an earlier run
            f.unlink(missing_ok=True)
        if not gds.is_file():
            raise FileNotFoundError(f"layout not found: {gds}")
        table = rule_table()
        rules_json.write_text(json.dumps(table, indent=1) + "\n")
        cp = tools.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"input={gds}", "-rd", f"topcell={top}",
                        "-rd", f"rules={rules_json.resolve()}", "-rd", f"report={report.resolve()}"],
                       cwd=run_dir, timeout=TIMEOUT, log=LOG_FILE)
        box.verdict = evaluate(report, table, str(gds), top, subject, cp.returncode, cp.stdout or "")
    return box.verdict


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("gds", help="layout file (GDS)")
    p.add_argument("--top", required=True, help="top cell to check")
    p.add_argument("--run-dir", default=None, help="folder for the rule file, report and log "
                   "(default: build/cutsize/<stem>_<top>)")


def run(args) -> Verdict:
    from shwing import BUILD_DIR
    run_dir = args.run_dir or BUILD_DIR / "cutsize" / f"{Path(args.gds).stem}_{args.top}"
    return check(args.gds, args.top, run_dir)
