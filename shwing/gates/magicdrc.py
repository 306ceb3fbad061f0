"""Magic's DRC with the kit's Magic technology file: the DRC gate's second engine (SPEC 8.2).

Run as `magic -dnull -noconsole -rcfile <kit ihp-sg13g2.magicrc> magic_drc.tcl` with the kit's environment
(shwing.pdk.env, PDK=ihp-sg13g2), in a run folder of its own. The script (templates/magic_drc.tcl.j2) reads
the GDS, loads the top cell, selects it and runs `drc euclidean on`, `drc style drc(full)`, `drc check`,
`drc catchup`; then it prints each entry of `drc listall why` (the rule text, Magic's "why" string, and its
error boxes, in µm: the kit's magicrc sets `units microns`), the per-cell error counts of
`drc listall count`, and a done marker. Each step runs under Tcl `catch` and prints SHWING-OK or
SHWING-ERROR.

The output is read strictly: every line is one of the script's own lines or one of the lines Magic is
known to print (KNOWN below); the list of types Magic does not extract is read only in the lines right
after its heading (TYPES_HEAD). Any other line is a miss and is named. A step without its OK marker, a
missing done or end marker, a rule whose box lines do not add up, a top-cell count that says errors where
the list has none (or the other way), an exit code other than 0, a crash or a time-out fail the verdict
(a run that could not be read is marked as not run).

Magic's why-strings end with the rule name in brackets, e.g. "... (M1.e)"; they are reported as given,
with the names pulled out (rule_names). The verdict reads the errors Magic lists for the top cell. In a
run of 2026-12-17 (`shwing drc --array` on the short_x copy of tests/cases/drc_cnt_resize.py) that list
took in the short contact of each of the 12 copies in the array, while the per-cell counts also held one
error for ls_inv checked on its own; such counts of other cells are shown but not counted. Boxes are
shown as Magic gives them and only counted, not placed: a run not recorded gave one at negative
coordinates for an instance at x = 10 µm (runs of 2026-12-17, magicdrc.check on a top cell holding that
short_x copy at x = 10 µm as R0, MY, MX and R180, gave every box in place).
A GDS read that meets a layer Magic's reader does not know is a finding that fails the verdict; one that
rescales Magic's grid is shown as a note (see RESCALED).

What this engine misses. Contacts larger than Cnt.a pass, and its M1.e (widespacing) passed a wide
Metal1 line holding a contact beside a narrow line; the kit's deck flagged both (`pytest
tests/test_drc.py`, 2026-12-17: test_long_contact_fails_on_kit_not_magic,
test_m1e_wide_pad_with_contact_fails_on_kit_only). Its DRC flags no forbidden layer (SG13G2 Layout Rules,
section 3.2): in a run of 2026-12-17 (magicdrc.check on the built ls_inv with one box added on each
forbidden layer the kit's layer map names) its reader called 3/0, 13/0, 35/0, 62/0 and 139/0 unknown
(findings here, so the verdict fails) and read 55/0 (EmPoly) with no message and no error. `drc check`
looks only inside the selected cell's bounding box (the project's tool notes, section DRC; a run not
recorded). In a run not recorded, a narrow line with a jog on its far side beside a wide one passed its
M1.e where the kit's deck flagged it. The gate (shwing.gates.drc) runs it beside the kit's deck and the
exact cut-size check and takes the stricter verdict.
"""
from __future__ import annotations

import argparse
import dataclasses
import re
import shutil
import time
from collections import Counter
from pathlib import Path

import jinja2

from shwing import BUILD_DIR, extract, tools
from shwing.verdict import Verdict, timed

NAME = "drc-magic"
HELP = "Magic's DRC (drc(full), euclidean) with the kit's Magic technology reports zero errors"

TIMEOUT = 1800.0
SCRIPT, LOG = "magic_drc.tcl", "magic_drc.out"
SHOWN = 12             # rules listed with their first box in the verdict's lines

# Lines Magic 8.3.629 printed in runs of this script; anything else is a miss. All but the last were
# printed in `pytest tests/test_drc.py` (2026-12-17); the "Using technology" line was not, it comes from a
# run not recorded.
KNOWN = [re.compile(p) for p in (
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to (WIRING|NETLIST|PICK|BOX) tool\.",
    r"Sourcing design \.magicrc for technology ihp-sg13g2 \.\.\.",
    r"\d+ Magic internal units = \d+ Lambda",
    r"Input style sg13g2\(\): scaleFactor=\d+, multiplier=\d+",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading ihp-sg13g2 Device Generator Menu \.\.\.",
    r'Loading "[^"]+" from command line\.',
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release [\d.]+",
    r"Library name: \S+",
    r'Reading "[^"]+"\.',
    r'DRC style is now "drc\(full\)"',
    r"Loading DRC CIF style\.",
    r"No errors found\.",
    r'Using technology "ihp-sg13g2", version [\d.]+',
)]
# The heading of the list of types that Magic's extraction does not handle, and the list's lines: such a
# line is read only right after the heading or after another line of the list.
TYPES_HEAD = "The following types are not handled by extraction and will be treated as non-electrical types:"
TYPES_LINE = re.compile(r" {4}(?:[a-z0-9]+ )+")
# GDS read messages that are read, not missed. A rescale (a coordinate off Magic's grid, such as a label
# at the centre of a pin an odd number of grid steps wide; in a run of 2026-12-17, magicdrc.check on the
# built ls_inv with a Metal1 label added at (0.001, 0.001) µm, Magic rescaled by 5 / 1) is a note: Magic
# rescales its rules with its grid and checks on; shapes off the 0.005 µm grid are the kit deck's
# Offgrid rules' business.
# A layer the reader does not know is a finding that fails the verdict: Magic did not check its shapes.
RESCALED = re.compile(r"CIF file read warning: CIF style \S+: units rescaled by factor of (\d+) / (\d+)")
UNKNOWN_LAYER = re.compile(r'Error while reading cell "([^"]+)" \(byte position \d+\): '
                           r"Unknown layer/datatype in (\w+), layer=(\d+) type=(\d+)")
STEPS = ["load", "select top cell", "drc euclidean on", "drc style drc(full)", "drc check", "drc catchup"]
RULE_NAME = re.compile(r"\(([^()]*)\)\s*$")
NAME_TOKEN = re.compile(r"[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9.]+")


class ReportError(ValueError):
    """Magic's output is missing or not as the script prints it."""


@dataclasses.dataclass
class MagicRun:
    run_dir: Path
    gds: Path
    top: str
    returncode: int
    seconds: float

    @property
    def log(self) -> Path:
        return self.run_dir / LOG


def script(gds: Path, top: str) -> str:
    """The DRC script for gds/top; the path and the name pass shwing.extract.tcl_quote."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent.parent / "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("magic_drc.tcl.j2").render(gds=extract.tcl_quote(str(gds)),
                                                       top=extract.tcl_quote(top))


def run_magic(gds: Path | str, top: str, run_dir: Path | str) -> MagicRun:
    """Run the script on gds/top in run_dir (new or empty) with shwing.extract.run_magic; raises ToolError
    when Magic or the kit's magicrc is missing or Magic times out. Magic's exit code is kept in the run."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise ReportError(f"run folder {run_dir} is not empty (an old output would be read)")
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise ReportError(f"layout not found: {gds}")
    (run_dir / SCRIPT).write_text(script(gds, top))
    t0 = time.monotonic()
    cp = extract.run_magic(run_dir / SCRIPT, run_dir, LOG, TIMEOUT)
    return MagicRun(run_dir, gds, top, cp.returncode, time.monotonic() - t0)


def rule_names(why: str) -> list[str]:
    """The rule names a why-string ends with: '... (LU.d, LU.d1)' -> ['LU.d', 'LU.d1']; [] if none."""
    m = RULE_NAME.search(why)
    return NAME_TOKEN.findall(m.group(1)) if m else []


def read_output(text: str, top: str) -> dict:
    """{'rules': {why: [boxes]}, 'counts': {cell: n}, 'units': str, 'findings': [...], 'notes': [...]}
    from the script's output (findings and notes: GDS read messages, see RESCALED); raises
    ReportError on any line it does not know, a step without its OK marker, or a missing marker."""
    lines = text.splitlines()
    problems = []
    rules: dict[str, list[list[float]]] = {}
    counts: dict[str, int] = {}
    oks, units, n_rules, end, done, findings, notes = [], None, None, False, False, [], []
    current, left = None, 0
    in_types = False            # the line before was TYPES_HEAD or a line of its list
    for i, ln in enumerate(lines, 1):
        if left and not ln.startswith("SHWING-DRC-BOX "):
            raise ReportError(f"line {i}: {left} error boxes of '{current}' missing")
        after_types, in_types = in_types, False
        if ln == TYPES_HEAD or (after_types and TYPES_LINE.fullmatch(ln)):
            in_types = True
        elif ln.startswith("SHWING-OK: "):
            oks.append(ln[len("SHWING-OK: "):])
        elif ln.startswith("SHWING-ERROR"):
            problems.append(ln.strip())
        elif ln.startswith("SHWING-DRC-UNITS "):
            units = ln.split(None, 1)[1]
        elif ln.startswith("SHWING-DRC-RULES "):
            n_rules = int(ln.split()[1])
        elif ln.startswith("SHWING-DRC-RULE "):
            m = re.fullmatch(r"SHWING-DRC-RULE (\d+) (.+)", ln)
            if not m:
                raise ReportError(f"line {i}: malformed rule line: {ln!r}")
            current, left = m.group(2).strip(), int(m.group(1))
            if current in rules:
                raise ReportError(f"line {i}: rule text listed twice: {current}")
            rules[current] = []
            if left == 0:
                raise ReportError(f"line {i}: rule '{current}' listed with no error box")
        elif ln.startswith("SHWING-DRC-BOX "):
            nums = ln.split()[1:]
            if not left or len(nums) != 4:
                raise ReportError(f"line {i}: error box out of place or malformed: {ln!r}")
            try:
                rules[current].append([float(v) for v in nums])
            except ValueError as exc:
                raise ReportError(f"line {i}: malformed error box: {ln!r}") from exc
            left -= 1
        elif ln.startswith("SHWING-DRC-COUNT "):
            m = re.fullmatch(r"SHWING-DRC-COUNT (\S+) (\d+)", ln)
            if not m:
                raise ReportError(f"line {i}: malformed count line: {ln!r}")
            counts[m.group(1)] = int(m.group(2))
        elif ln == "SHWING-DRC-END":
            end = True
        elif ln == "SHWING-DONE":
            done = True
        elif m := RESCALED.fullmatch(ln):
            notes.append(f"note: Magic rescaled its grid by {m.group(1)} / {m.group(2)} to read the GDS "
                         "(a coordinate off its grid, such as a label's) and checked on that grid")
        elif m := UNKNOWN_LAYER.fullmatch(ln):
            findings.append(f"Magic's GDS reader does not know layer {m.group(3)}/{m.group(4)} "
                            f"({m.group(2)} in cell {m.group(1)}): Magic did not check that shape")
        elif not any(p.fullmatch(ln) for p in KNOWN):
            raise ReportError(f"line {i}: unread Magic output: {ln.strip()[:200]!r}")
    if left:
        raise ReportError(f"output ends with {left} error boxes of '{current}' missing")
    if not done:
        raise ReportError("Magic's output has no done marker: the script did not reach its end")
    if problems:
        raise ReportError("Magic: " + " | ".join(problems[:4]))
    want = ["gds read"] + STEPS
    for step in want:
        if not any(ok == step or ok.startswith(step + " ") for ok in oks):
            raise ReportError(f"Magic step not completed: {step}")
    if not end or n_rules is None:
        raise ReportError("Magic's output has no end of its DRC report")
    if n_rules != len(rules):
        raise ReportError(f"Magic listed {len(rules)} rules, its total says {n_rules}")
    if units is None or not units.startswith("microns"):
        raise ReportError(f"Magic's units are {units!r}, not microns: the error boxes cannot be read")
    if bool(counts.get(top, 0)) != bool(rules):
        raise ReportError(f"Magic counts {counts.get(top, 0)} errors in {top}, its list holds {len(rules)} rules")
    return {"rules": rules, "counts": counts, "units": units, "findings": list(dict.fromkeys(findings)),
            "notes": list(dict.fromkeys(notes))}


def evaluate(run: MagicRun, subject: str | None = None) -> Verdict:
    """The verdict on a finished run, from its output file only."""
    subject = subject or f"{run.top} ({run.gds.name})"
    with timed(NAME, subject) as box:
        if not run.log.is_file():
            raise ReportError(f"Magic's output not found: {run.log.name}")
        if run.returncode != 0:
            raise tools.ToolError(f"magic exited {run.returncode}")
        out = read_output(run.log.read_text(errors="replace"), run.top)
        items = {why: len(b) for why, b in out["rules"].items()}
        names = {why: rule_names(why) for why in items}
        by_rule: Counter = Counter()
        for why, n in items.items():
            for name in names[why] or [why]:
                by_rule[name] += n
        lines = []
        for why, n in sorted(items.items(), key=lambda kv: -kv[1])[:SHOWN]:
            b = out["rules"][why][0]
            lines.append(f"{why} ×{n}, first at ({b[0]:g} {b[1]:g}; {b[2]:g} {b[3]:g}) µm")
        if len(items) > SHOWN:
            lines.append(f"... and {len(items) - SHOWN} more rules")
        n_items = sum(items.values())
        lines += out["findings"] + out["notes"]
        alone = {c: n for c, n in out["counts"].items() if c != run.top and n}
        if alone:
            lines.append(f"Magic counts errors in {len(alone)} cells checked on their own, beside the "
                         f"{n_items} it lists for {run.top}: "
                         + ", ".join(f"{c} {n}" for c, n in sorted(alone.items())))
        lines.append(f"Magic DRC: {n_items} error boxes in {len(items)} rules"
                     + (f" ({', '.join(f'{k}×{v}' for k, v in sorted(by_rule.items()))})" if by_rule else "")
                     + f"; run {run.seconds:.1f} s; output in {run.log}")
        box.verdict = Verdict(NAME, subject, not items and not out["findings"], lines,
                              data={"items": items, "findings": out["findings"], "notes": out["notes"],
                                    "rules": names, "by_rule": dict(by_rule),
                                    "boxes": out["rules"], "counts": out["counts"], "n_items": n_items,
                                    "run_dir": str(run.run_dir), "log": str(run.log),
                                    "returncode": run.returncode, "magic_seconds": run.seconds})
    return box.verdict


def check(gds: Path | str, top: str, run_dir: Path | str | None = None) -> Verdict:
    gds = Path(gds)
    subject = f"{top} ({gds.name})"
    with timed(NAME, subject) as box:
        if run_dir is None:
            run_dir = BUILD_DIR / "drc-magic" / f"{gds.stem}_{top}"
            if Path(run_dir).exists():
                shutil.rmtree(run_dir)
        box.verdict = evaluate(run_magic(gds, top, run_dir), subject)
    return box.verdict


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("gds", help="layout file (GDS)")
    p.add_argument("--top", required=True, help="top cell")
    p.add_argument("--run-dir", help="empty folder for the script and its output")


def run(args) -> Verdict:
    return check(args.gds, args.top, args.run_dir)
