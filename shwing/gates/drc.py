"""DRC gate (SPEC 8.2): three engines on the same layout, the cell or its abutment array; the gate passes
only when every one of them passes. Nothing is waived: the stricter verdict of the engines is taken.

1. The kit's KLayout DRC deck, run as
    $PYTHON_EXE run_drc.py --path=F --topcell=T --run_dir=D --no_density --mp=1 --density_thr=2
with the kit's environment (shwing.pdk.env). --mp=1 runs the main table deck and the sg13g2_maximal deck
one after the other (with --mp above 1 a crashed table can drop out of the merged report);
--disable_extra_rules is never passed (it drops the maximal deck's rules); --density_thr only sets the
KLayout thread count of both decks (the script's default is every core of the machine). The exit code of
the script is not trusted. This engine passes only when all of these hold:
- the merged report D/<stem>_<top>_full.lyrdb parses, holds exactly the rule categories listed in
  shwing/data/drc_categories.txt (the deck's full set; see generate_categories) and no item;
- the main deck's log and the maximal deck's log each end their run with the deck's "completed" line,
  and the script's own log gives its total run time;
- the maximal deck's printed total of errors is present and equals the items its rules put in the report.
Anything missing, unread or malformed fails. Known misses of this deck (tests/test_drc.py draws each):
M1.e between two lines that are both wider than M1_e_w; a contact a few nm short of Cnt.a in one
direction (the deck takes any non-square contact for a contact bar and checks no size rule on it unless
it breaks a bar rule such as CntB.h1).
2. Magic's DRC with the kit's Magic technology (shwing.gates.magicdrc: drc(full), euclidean). It catches
both of the deck's misses above. Known misses: its DRC flags no forbidden layer (SG13G2 Layout Rules 3.2;
its reader calls most of them unknown, which fails this engine, but reads EmPoly 55/0 without a word:
shwing.gates.magicdrc says which run showed it); it checks only
inside the cell's bounding box; it passes contacts larger than Cnt.a (the kit's deck refuses them); its M1.e
passed a wide line that holds a contact beside a narrow one (the kit's deck flags it; tests/test_drc.py
draws it). On the kit's own DRC unit structures Magic applies generic rules where the deck has relaxed
forms (the digital-boundary and SRAM forms of Cnt.c and NW.f1, some latch-up and buried-layer rules; as
the project's tool notes, section DRC, record): a layout that needs a relaxed form is redrawn to the
generic rule.
3. The exact cut-size check (shwing.gates.cutsize, a KLayout script): every contact and via cut has its
exact size wherever it lies. If that module cannot be imported, the gate fails ("cut-size check could not
run"); it is never skipped.

Both engines' rule names are reported, and every rule that one of the two DRC engines flags and the other
does not is listed with its rule ("engines differ on M1.e: Magic flags it (...), the kit's deck does
not"). The verdict's data keeps the kit
deck's keys as before (items, n_items, n_categories, missing, extra, returncode, run_dir, deck_seconds),
with problems holding the kit deck's problems (each a sign that the deck did not finish or its
reports were not read) and one line for each engine that could not run, and adds engines {klayout, magic, cutsize}, only {klayout, magic},
seconds per engine (and for building the array) and drc_seconds (the gate's wall time; Magic and the
cut-size script run beside the kit's deck).

`--array` checks an abutment array of the cell instead (shwing.array.build_array: columns R0, R0, MY
repeating, rows alternate R0 and MX, sharing rails), with all three engines.
"""
from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import re
import shutil
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from shwing import BUILD_DIR, pdk, tools
from shwing.array import build_array
from shwing.gates import magicdrc
from shwing.verdict import Verdict, could_not_run, state, timed

NAME = "drc"
HELP = ("the kit's KLayout DRC (run_drc.py --no_density), Magic's DRC and the exact cut-size check all "
        "report zero errors, read from their reports")

CATEGORIES_FILE = Path(__file__).resolve().parent.parent / "data" / "drc_categories.txt"
DECK_TIMEOUT = 1800.0
THREADS = 2

MAIN_DONE = re.compile(r"KLayout DRC run for tables 'main' completed in [\d.]+ seconds")
MAXIMAL_DONE = re.compile(r"KLayout DRC run for maximum ruleSet completed in [\d.]+ seconds")
SCRIPT_DONE = re.compile(r"Total DRC Run time: [\d.]+ seconds")
MAXIMAL_RULE = re.compile(r"^Rule (\S+): (\d+) error\(s\)\s*$", re.M)
MAXIMAL_TOTAL = re.compile(r"^Number of DRC errors for maximum rule set: (\d+)\s*$", re.M)


class ReportError(ValueError):
    """A report or log that cannot be read as the kit's DRC writes it."""


# ---------------------------------------------------------------- running the kit's script

@dataclasses.dataclass
class DeckRun:
    run_dir: Path        # the folder given to run_drc.py as --run_dir
    stem: str            # Path(layout).stem, as run_drc.py names its reports
    top: str
    returncode: int
    seconds: float

    @property
    def lyrdb(self) -> Path:
        return self.run_dir / f"{self.stem}_{self.top}_full.lyrdb"

    @property
    def stdout_file(self) -> Path:
        return self.run_dir / "run_drc.stdout.txt"


def top_cell(gds: Path, top: str | None) -> str:
    """The cell to check: `top` if the file holds it, else the file's only top cell."""
    ly = kdb.Layout()
    ly.read(str(gds))        # a damaged file raises here
    if top:
        if ly.cell(top) is None:
            raise ReportError(f"{gds.name} holds no cell {top}")
        return top
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ReportError(f"{gds.name} has {len(tops)} top cells; name one with --top")
    return tops[0].name


def run_deck(gds: Path, top: str, run_dir: Path) -> DeckRun:
    """Run the kit's run_drc.py on gds/top into run_dir, which must be new or empty."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise ReportError(f"run folder {run_dir} is not empty (old reports would be read)")
    run_dir.mkdir(parents=True, exist_ok=True)
    tools.require("klayout")            # run_drc.py calls `klayout -b` from PATH
    py = pdk.kit_python()
    if not Path(py).is_file():
        raise tools.ToolError(f"the kit's Python (PYTHON_EXE) not found: {py}")
    script = pdk.drc_dir() / "run_drc.py"
    if not script.is_file():
        raise tools.ToolError(f"the kit's DRC script not found: {script}")
    cmd = [py, str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density", "--mp=1", f"--density_thr={THREADS}"]
    t0 = time.monotonic()
    cp = tools.run(cmd, cwd=run_dir, timeout=DECK_TIMEOUT, log="run_drc.stdout.txt")
    return DeckRun(run_dir, gds.stem, top, cp.returncode, time.monotonic() - t0)


# ---------------------------------------------------------------- reading the reports

def _strip_quotes(text: str) -> str:
    return text.replace("'", "").strip()


def parse_lyrdb(path: Path) -> tuple[list[str], Counter]:
    """(category names in report order, item count per category) of a KLayout report database.

    Sub-categories are named parent.child. Raises ReportError on anything not in the expected form."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report not found: {path.name}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise ReportError(f"report {path.name} does not parse: {exc}") from exc
    if root.tag != "report-database":
        raise ReportError(f"report {path.name}: root element is {root.tag}, not report-database")
    cats_el, items_el = root.find("categories"), root.find("items")
    if cats_el is None or items_el is None or root.find("cells") is None:
        raise ReportError(f"report {path.name} lacks its categories, cells or items section")

    names: list[str] = []

    def walk(el: ET.Element, prefix: str) -> None:
        for cat in el.findall("category"):
            n = cat.find("name")
            if n is None or not (n.text or "").strip():
                raise ReportError(f"report {path.name}: a category without a name")
            full = prefix + _strip_quotes(n.text)
            names.append(full)
            sub = cat.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    walk(cats_el, "")
    dup = [n for n, c in Counter(names).items() if c > 1]
    if dup:
        raise ReportError(f"report {path.name}: categories listed twice: {', '.join(dup[:5])}")
    known = set(names)
    counts: Counter = Counter()
    for item in items_el.findall("item"):
        c = item.find("category")
        if c is None or not (c.text or "").strip():
            raise ReportError(f"report {path.name}: an item without a category")
        name = _strip_quotes(c.text)
        if name not in known:
            raise ReportError(f"report {path.name}: an item of unlisted category {name}")
        counts[name] += 1
    if len(items_el) != sum(counts.values()):
        raise ReportError(f"report {path.name}: the items section holds elements other than items")
    return names, counts


def read_categories(path: Path = CATEGORIES_FILE) -> list[str]:
    """The committed full set of rule categories (one a line, # comments)."""
    lines = [ln.strip() for ln in Path(path).read_text().splitlines()]
    names = [ln for ln in lines if ln and not ln.startswith("#")]
    if not names:
        raise ReportError(f"{path} lists no category")
    return names


def _find_log(run_dir: Path, name: str) -> str:
    p = run_dir / name
    if not p.is_file():
        raise ReportError(f"log not found: {name}")
    return p.read_text(errors="replace")


def evaluate(run: DeckRun, expected: list[str] | None = None, subject: str | None = None) -> Verdict:
    """The verdict on a finished run, from its files only; a file that cannot be read fails it."""
    with timed(NAME, subject or f"{run.stem}:{run.top}") as box:
        box.verdict = _evaluate(run, expected, subject)
    return box.verdict


def _evaluate(run: DeckRun, expected: list[str] | None, subject: str | None) -> Verdict:
    """As evaluate, but raises ReportError when a file is missing or unread."""
    expected = read_categories() if expected is None else expected
    subject = subject or f"{run.stem}:{run.top}"
    lines: list[str] = []
    problems: list[str] = []

    # The decks' own logs: each must have reached its last line.
    base = f"{run.stem}_{run.top}"
    if not MAIN_DONE.search(_find_log(run.run_dir, f"{base}_main.log")):
        problems.append("main deck log has no 'completed' line: the deck did not finish")
    if not MAXIMAL_DONE.search(_find_log(run.run_dir, f"{base}_sg13g2_maximal.log")):
        problems.append("sg13g2_maximal deck log has no 'completed' line: the deck did not finish")
    script_logs = sorted(run.run_dir.glob("drc_run_*.log"))
    if len(script_logs) != 1:
        problems.append(f"{len(script_logs)} run_drc.py logs in the run folder, not 1")
    elif not SCRIPT_DONE.search(script_logs[0].read_text(errors="replace")):
        problems.append("run_drc.py log has no total run time: the script did not finish")
    other = sorted(p.name for p in run.run_dir.glob("*.lyrdb") if p != run.lyrdb)
    if other:
        problems.append(f"unmerged reports left: {', '.join(other)} (a deck's report was not merged)")

    # The merged report.
    names, counts = parse_lyrdb(run.lyrdb)
    missing = [n for n in expected if n not in set(names)]
    extra = [n for n in names if n not in set(expected)]
    if missing:
        problems.append(f"{len(missing)} of the deck's {len(expected)} rule categories missing from "
                        f"the report: {', '.join(missing[:8])}{' ...' if len(missing) > 8 else ''}")
    if extra:
        problems.append(f"{len(extra)} categories not in the deck's list: "
                        f"{', '.join(extra[:8])}{' ...' if len(extra) > 8 else ''}")

    # The maximal deck prints its rules and its total; they must match what the report holds.
    if not run.stdout_file.is_file():
        raise ReportError("run_drc.py output not found")
    out = run.stdout_file.read_text(errors="replace")
    totals = MAXIMAL_TOTAL.findall(out)
    max_rules: Counter = Counter()       # a rule name can be output more than once (same category)
    for n, c in MAXIMAL_RULE.findall(out):
        max_rules[n] += int(c)
    if len(totals) != 1:
        problems.append(f"the maximal deck's error total was printed {len(totals)} times, not once")
    elif not max_rules:
        problems.append("the maximal deck printed no rule")
    else:
        in_report = sum(counts.get(n, 0) for n in max_rules)
        if int(totals[0]) != sum(max_rules.values()) or int(totals[0]) != in_report:
            problems.append(f"the maximal deck printed {totals[0]} errors, the report holds {in_report} "
                            "items of its rules")
        not_listed = [n for n in max_rules if n not in set(names)]
        if not_listed:
            problems.append(f"maximal deck rules absent from the report: {', '.join(not_listed[:8])}")

    n_items = sum(counts.values())
    if n_items:
        shown = ", ".join(f"{n}×{c}" for n, c in counts.most_common(12))
        lines.append(f"{n_items} DRC items in {len(counts)} rules: {shown}"
                     f"{' ...' if len(counts) > 12 else ''}")
    if run.returncode not in {0, 1}:
        problems.append(f"run_drc.py exited {run.returncode}")
    elif run.returncode == 1 and not n_items:
        problems.append("run_drc.py exited 1 with no item in the report (the run broke)")
    lines += problems
    passed = not n_items and not problems
    lines.append(f"{len(names)} rule categories read ({len(expected)} expected); "
                 f"deck run {run.seconds:.1f} s; reports in {run.run_dir}")
    return Verdict(NAME, subject, passed, lines,
                   data={"items": dict(counts), "n_items": n_items, "n_categories": len(names),
                         "missing": missing, "extra": extra, "problems": problems,
                         "returncode": run.returncode, "run_dir": str(run.run_dir),
                         "deck_seconds": run.seconds},
                   ran=not problems)      # every problem above says the deck did not finish or was not read


# ---------------------------------------------------------------- the gate

def _fresh(folder: Path, owned: bool) -> Path:
    """An empty folder: one under build/drc is cleared; a folder named by the caller must be new or empty."""
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        if not owned:
            raise ReportError(f"run folder {folder} is not empty")
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


ENGINE_TITLES = {"klayout": "the kit's deck (KLayout run_drc.py)", "magic": "Magic (kit technology, drc(full))",
                 "cutsize": "exact cut sizes (KLayout script)"}


def _kit(layout: Path, cell: str, folder: Path, expected: list[str] | None, subject: str) -> Verdict:
    """The kit deck's verdict; a run that cannot start or be read is a verdict that could not run."""
    with timed(NAME, subject) as box:
        box.verdict = _evaluate(run_deck(layout, cell, folder), expected, subject)
    return box.verdict


def _cutsize(layout: Path, cell: str, folder: Path, subject: str) -> Verdict:
    """The exact cut-size check (shwing.gates.cutsize); if it cannot be imported it could not run."""
    try:
        from shwing.gates import cutsize
    except ImportError as exc:
        return could_not_run("cutsize", subject, f"cut-size check could not run: {type(exc).__name__}: {exc}")
    return cutsize.check(layout, cell, folder)


def _names(v: Verdict, engine: str) -> dict[str, int]:
    """{rule name: count} an engine flagged (Magic: the names pulled from its why-strings)."""
    key = "by_rule" if engine == "magic" else "items"
    return dict(v.data.get(key, {}))


def combine(engines: dict[str, Verdict], subject: str, head: list[str], base: Path,
            seconds: dict[str, float], total: float) -> Verdict:
    """One verdict from the engines' verdicts: it passes only when every engine passed. seconds: each
    engine's time; total: the gate's wall time (Magic and the cut sizes run beside the kit's deck)."""
    kit, mag, cut = engines["klayout"], engines["magic"], engines["cutsize"]
    lines = list(head)
    for key, v in engines.items():
        lines.append(f"{ENGINE_TITLES[key]}: {state(v.passed, v.ran)}")
        lines += ["  " + ln for ln in v.lines]
    only: dict[str, dict[str, int]] = {"klayout": {}, "magic": {}}
    if kit.ran and mag.ran:
        k, m = _names(kit, "klayout"), _names(mag, "magic")
        only = {"klayout": {r: c for r, c in k.items() if r not in m},
                "magic": {r: c for r, c in m.items() if r not in k}}
        for r, c in sorted(only["klayout"].items()):
            lines.append(f"engines differ on {r}: the kit's deck flags it ({c} items), Magic does not")
        for r, c in sorted(only["magic"].items()):
            whys = [w for w, names in mag.data.get("rules", {}).items() if r in names or w == r]
            lines.append(f"engines differ on {r}: Magic flags it ({c} error boxes: "
                         f"{'; '.join(whys)}), the kit's deck does not")
    else:
        lines.append("engines not compared: "
                     + ", ".join(ENGINE_TITLES[e] for e, v in (("klayout", kit), ("magic", mag)) if not v.ran)
                     + " could not run")
    passed = all(v.passed for v in engines.values())
    ran = all(v.ran for v in engines.values())
    n_kit, n_mag = kit.data.get("n_items"), mag.data.get("n_items")
    n_cut = cut.data.get("n_bad")
    cuts = sum(cut.data.get("cuts", {}).values()) if cut.ran else None
    lines.append(f"DRC {state(passed, ran)}: kit deck {n_kit if kit.ran else 'not run'} items, "
                 f"Magic {n_mag if mag.ran else 'not run'} error boxes, cut sizes "
                 f"{f'{n_cut} bad of {cuts} cuts' if cut.ran else 'not run'}; "
                 f"{total:.1f} s (kit {seconds['klayout']:.1f} s, Magic {seconds['magic']:.1f} s, "
                 f"cut sizes {seconds['cutsize']:.1f} s); reports in {base}")
    problems = [f"{e}: {v.lines[0] if v.lines else 'no report'}" for e, v in engines.items() if not v.ran]
    problems = list(kit.data.get("problems", [])) + problems
    data = {"items": dict(kit.data.get("items", {})), "n_items": kit.data.get("n_items", 0),
            "n_categories": kit.data.get("n_categories", 0), "missing": kit.data.get("missing", []),
            "extra": kit.data.get("extra", []), "problems": problems,
            "returncode": kit.data.get("returncode"), "run_dir": kit.data.get("run_dir"),
            "deck_seconds": kit.data.get("deck_seconds"),
            "engines": {e: {**v.data, "passed": v.passed, "ran": v.ran, "lines": v.lines, "seconds": v.seconds}
                        for e, v in engines.items()},
            "only": only, "seconds": dict(seconds), "drc_seconds": total, "base": str(base)}
    return Verdict(NAME, subject, passed and ran, lines, data=data, ran=ran)


def check(gds: Path | str, top: str | None = None, run_dir: Path | str | None = None,
          array: bool = False, nx: int = 4, ny: int = 3,
          expected: list[str] | None = None) -> Verdict:
    gds = Path(gds)
    subject = f"{gds.name}{' array' if array else ''}"
    with timed(NAME, subject) as box:
        t0 = time.monotonic()
        if not gds.is_file():
            raise ReportError(f"layout not found: {gds}")
        top = top_cell(gds, top)
        subject = f"{top}{f' array {nx}x{ny}' if array else ''} ({gds.name})"
        owned = run_dir is None
        base = _fresh(BUILD_DIR / "drc" / f"{gds.stem}_{top}{'_array' if array else ''}"
                      if owned else Path(run_dir), owned)
        layout, cell = gds, top
        head = []
        if array:
            info = build_array(gds, top, base / f"{top}_array.gds", nx, ny)
            layout, cell = base / f"{top}_array.gds", info["top"]
            w, h = info["pitch"]
            head.append(f"array {nx}x{ny} of {top}, pitch {w} x {h} µm from its {info['frame']}; "
                        "columns R0, R0, MY repeating; rows R0/MX")
        seconds = {"array": time.monotonic() - t0}
        # Magic and the cut-size script (one process each, a few seconds) run one after the other
        # beside the kit's deck (two threads), not after it.
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            others = pool.submit(lambda: (magicdrc.check(layout, cell, base / "magic"),
                                          _cutsize(layout, cell, base / "cutsize", subject)))
            kit = _kit(layout, cell, base / "run", expected, subject)
            mag, cut = others.result()
        engines = {"klayout": kit, "magic": mag, "cutsize": cut}
        seconds.update({e: v.seconds for e, v in engines.items()})
        box.verdict = combine(engines, subject, head, base, seconds, time.monotonic() - t0)
    return box.verdict


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("gds", help="layout file (GDS)")
    p.add_argument("--top", help="top cell (default: the file's only top cell)")
    p.add_argument("--array", action="store_true",
                   help="check an abutment array of the cell (columns R0/MY, rows R0/MX) instead")
    p.add_argument("--nx", type=int, default=4, help="array columns (default 4: R0|R0, R0|MY and MY|R0 edges)")
    p.add_argument("--ny", type=int, default=3, help="array rows (default 3, at least 2)")
    p.add_argument("--run-dir", help="empty folder for the reports (default: build/drc/...)")


def run(args) -> Verdict:
    return check(args.gds, args.top, args.run_dir, args.array, args.nx, args.ny)


# ---------------------------------------------------------------- the deck's full set of categories

def generate_categories(workdir: Path | str) -> list[str]:
    """Run the deck, with the gate's options, on a layout made here (one 1 µm × 1 µm Metal1 square,
    on the kit's Metal1.drawing layer, in cell `catprobe`) and return the rule categories of its merged report, in report order.

    The deck writes a category for every rule it runs whether or not the rule finds anything: runs on
    an empty cell, this square, the kit's sg13g2_inv_1 and sg13g2_dfrbp_1 cells, every kit cell placed
    side by side, and a layout with violations gave the same 862 names in the same order (runs of an
    earlier session whose commands and dates were not recorded; tests/test_drc.py regenerates the list on
    the square at every run and compares)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("catprobe")
    cell.shapes(ly.layer(*pdk.layer("Metal1.drawing"))).insert(kdb.Box(0, 0, 1000, 1000))
    gds = workdir / "catprobe.gds"
    ly.write(str(gds))
    run = run_deck(gds, "catprobe", _fresh(workdir / "run", owned=False))
    names, counts = parse_lyrdb(run.lyrdb)
    v = evaluate(run, expected=names, subject="catprobe")
    if not v.passed:
        raise ReportError("the probe layout's run did not come out clean: " + "; ".join(v.lines))
    return names


def write_categories(path: Path | str = CATEGORIES_FILE, workdir: Path | str | None = None) -> list[str]:
    workdir = Path(workdir) if workdir else BUILD_DIR / "drc" / "categories"
    if workdir.exists():
        shutil.rmtree(workdir)
    names = generate_categories(workdir)
    head = ["# Rule categories of the kit's KLayout DRC, as run by shwing.gates.drc",
            "# (run_drc.py --no_density --mp=1: the main table deck, then sg13g2_maximal), in the order",
            "# of the merged report. Made by shwing.gates.drc.write_categories() from a run on one",
            "# Metal1 square; tests/test_drc.py regenerates it and compares, so a kit change shows.",
            f"# {len(names)} categories."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(head + names) + "\n")
    return names


if __name__ == "__main__":      # python3 -m shwing.gates.drc  rewrites shwing/data/drc_categories.txt
    print(f"{len(write_categories())} categories written to {CATEGORIES_FILE}")
