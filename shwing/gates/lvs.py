"""LVS gate, two engines; the gate passes only when both pass (SPEC 8.3, 8.8).

`shwing lvs FILE.gds SCHEMATIC.spice [--top NAME] [--run-dir DIR]`

Engine "netgen": Magic extracts the layout (shwing.extract.extract_lvs: extract style ngspice(),
`ext2spice lvs`), then `netgen -batch lvs "<layout> <top>" "<schematic> <top>" <kit setup> <report> -json`
with the kit's setup (libs.tech/netgen/ihp-sg13g2_setup.tcl). netgen exits 0 on a mismatch and prints
"Circuits match uniquely." before listing property errors, so the engine reads the whole report and
passes only when
  - every line of the report is of one of netgen's own forms listed below (NETGEN_OK_FORMS, read from
    netgen's source), or a matched row of its tables; a line of a trouble form, or of no known form,
    fails (so a short, cut or garbled report fails),
  - the one "Final result:" line is "Circuits match uniquely." followed only by netgen's closing ".",
  - no property error, mismatch or unmatched element is reported anywhere, the top cell's summary says
    "Netlists match uniquely." or "Netlists match with N symmetries." (interchangeable devices or nets
    that netgen, after trying property values, pin names and net names, paired arbitrarily) and its pin
    lists are equivalent,
  - the JSON twin of the report agrees (top cell present, no bad nets/elements/properties),
  - the extracted top subcircuit's port list equals the schematic's .subckt port list in ORDER: netgen
    pairs pins by name, so a port swap in the .subckt line is caught only by this check.
Interchangeable devices (a differential pair, parallel fingers) make netgen print "Resolving symmetries
by property value." and "... by pin name." before its summary, or merge parallel devices ("Class X (0):
Merged 1 parallel devices."); these are forms of a matched report.
The setup's MOS tolerance (tolerance {w 0.01} {l 0.01} for sg13_lv_nmos/pmos) is read from the file
(netgen_tolerance()). It applies to the difference over the mean of the two values (base/netcmp.c
PropertyCheckMismatch: 2|a-b|/(a+b)); in `.venv/bin/python -m pytest -n 2 tests/test_lvs.py` on
2026-12-17, against ls_inv's 0.60 µm NMOS 0.6060u matched and 0.6061u printed "delta=1.01%, cutoff=1%",
and against the differential pair's 0.74 µm 0.7474u matched and 0.7475u gave a property error.

Engine "klayout": the kit's run_lvs.py (libs.tech/klayout/tech/lvs) run with $PYTHON_EXE, flat mode, no
option that relaxes the comparison (no --ignore_top_ports_mismatch, --purge, --combine_devices,
--net_only). run_lvs.py exits 0 on a mismatch, so the engine reads the deck's log and passes only on its
"Congratulations! Netlists match." line with the run's closing "LVS Total Run time" line, no
"Netlists don't match" line and the run summary's Status PASS. The deck's reader builds MOS devices from
CDL `M` lines only (run_kit_lvs on ls_inv with its schematic's `X... sg13_lv_nmos` lines as the netlist,
run from Python, `lvs.run_kit_lvs(gds, schematic, "ls_inv", folder, "flat", 600)`, on 2026-12-17:
"Netlists don't match", circuit ls_inv without a schematic match), so the
schematic is converted into the run folder by shwing.views.cdl.convert (the CDL view's writer, in the kit's
form). The deck's extracted netlist lists the
top pins in KLayout's own net order (runs of check() and run_kit_lvs on 2026-12-17: ls_inv VSS VDD Y A,
lvs_pair VSS outp tail outn inp inn, whatever the label order in the GDS), so its pin order says nothing
about the layout; the engine checks that its extracted pins are exactly the schematic's ports by name,
and checks the order of the layout's pins, read as the order of the pin labels (on the deck's label
layers) in the GDS file, against the schematic's port order. The deck simplifies both netlists by
default (its log: "simplify: ENABLED"); in check() on lvs_fingers on 2026-12-17 the two drawn fingers
came out of its extraction as one device of W=1.48u.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import re
import shutil
import struct
import time
from pathlib import Path

from shwing import BUILD_DIR, extract, pdk, tools
from shwing.spice import subckt_ports
from shwing.views import cdl as cdlview
from shwing.verdict import Verdict, could_not_run, state, timed

NAME = "lvs"
HELP = "LVS with Magic+netgen and with the kit's KLayout deck; passes only when both pass"

NETGEN_TIMEOUT = 600
KLAYOUT_TIMEOUT = 1200


class LvsError(RuntimeError):
    pass


@dataclasses.dataclass
class EngineResult:
    engine: str
    passed: bool
    reasons: list[str]
    seconds: float = 0.0
    data: dict = dataclasses.field(default_factory=dict)
    ran: bool = True          # False: the engine could not run (a tool, file or report missing or unread)

    def line(self) -> str:
        head = f"{self.engine}: {state(self.passed, self.ran)} ({self.seconds:.1f} s)"
        return head + ("" if not self.reasons else ": " + "; ".join(self.reasons[:4]))


# ----------------------------------------------------------------------------------------------------
# schematic

def schematic_ports(schematic: Path, top: str) -> list[str]:
    schematic = Path(schematic)
    if not schematic.is_file():
        raise LvsError(f"schematic not found: {schematic}")
    text = schematic.read_text()
    if not text.strip():
        raise LvsError(f"schematic is empty: {schematic.name}")
    ports = subckt_ports(text, top)
    if ports is None:
        raise LvsError(f"schematic {schematic.name} has no .subckt {top}")
    if not ports:
        raise LvsError(f"schematic's .subckt {top} has no ports")
    if len(set(ports)) != len(ports):
        raise LvsError(f"schematic's .subckt {top} repeats a port: {' '.join(ports)}")
    return ports


# ----------------------------------------------------------------------------------------------------
# the kit's netgen setup

def _setup_blocks(text: str) -> list[tuple[list[str], str]]:
    """(device names, block text) for each `set devices {}` block of the netgen setup."""
    parts = re.split(r"^set devices \{\}\s*$", text, flags=re.M)
    out = []
    for p in parts[1:]:
        names = re.findall(r"^lappend devices (\S+)\s*$", p, flags=re.M)
        out.append((names, p))
    return out


def netgen_tolerance(device: str = "sg13_lv_nmos", setup: Path | None = None) -> dict[str, float]:
    """The `property ... tolerance {w x} {l y}` values the kit's netgen setup gives a device."""
    setup = Path(setup or pdk.netgen_setup())
    for names, block in _setup_blocks(setup.read_text()):
        if device in names:
            m = re.search(r'property "-circuit1 \$dev" tolerance ((?:\{\S+ [0-9.eE+-]+\}\s*)+)', block)
            if not m:
                raise LvsError(f"netgen setup gives {device} no tolerance line")
            return {k: float(v) for k, v in re.findall(r"\{(\S+) ([0-9.eE+-]+)\}", m.group(1))}
    raise LvsError(f"netgen setup does not list {device}")


def setup_devices(setup: Path | None = None) -> set[str]:
    setup = Path(setup or pdk.netgen_setup())
    return {n for names, _ in _setup_blocks(setup.read_text()) for n in names}


# ----------------------------------------------------------------------------------------------------
# netgen report
#
# The line forms below are netgen's own, read from its source: repository RTimothyEdwards/netgen as
# stored in the reference index, commit 00b3292dcca995944b2a9a183fefb3544776cad4 (base/netcmp.c also
# read at edbe5d6e863408a944e7f19583f8e588e511155d), and compared with the message strings of the netgen
# that runs here (1.5.321: `strings /usr/local/lib/netgen/tcl/tclnetgen.so`, and its
# /usr/local/lib/netgen/tcl/netgen.tcl, read 2026-12-17). The stored source is older than 1.5.321: it
# prints "Resolving automorphisms by ..." where 1.5.321 prints "Resolving symmetries by ...", has no
# "by net name" step, and words the parallel merge "Class %s:  Merged %d devices."; both wordings are
# listed. Every form is a whole line (trailing blanks dropped). Each entry names the file and function
# that prints it: paths are the repository's; "netgen.tcl proc lvs" is the installed 1.5.321 script
# (the repository's tcltk/netgen.tcl.in was not read); a form found only in 1.5.321's library says so.
# Forms read but left out, so that they stay misses: the hierarchy steps (flattening, compare queue;
# the gate compares one flat cell), a pin row marked "(disconnected)" (a pin that reaches no device),
# and 1.5.321's "Symmetry group split by property (element %s)", "Symmetry group broken by name match
# (pin %s)" and "Port matching may fail to disambiguate symmetries.", whose place in a report the
# stored source does not show (the last was seen in a report of netlists that do not match, in a run of
# tests/test_lvs.py on 2026-12-17 whose command line was not recorded).

NETGEN_SOURCE = ("RTimothyEdwards/netgen @ 00b3292dcca995944b2a9a183fefb3544776cad4 (stored source), "
                 "checked against the strings of netgen 1.5.321's tclnetgen.so")

_SYM = r"(?:symmetries|automorphisms)"
_NAME = r"[^\s|]+"

# Lines a report of a matched circuit holds: (form, where netgen prints it).
NETGEN_OK_FORMS: list[tuple[str, str]] = [
    (r"", "blank lines: base/netcmp.c DescribeContents and MatchPins, netgen.tcl proc lvs"),
    (r"\.", "the lone '.' closing every matched report of netgen 1.5.321 here; its printing line was "
            "not found in the stored source"),
    (r"Subcircuit summary:", "base/netcmp.c FirstElementPass"),
    (r"Subcircuit pins:", "base/netcmp.c MatchPins"),
    (r"Cell pin lists are equivalent\.", "tcltk/tclnetgen.c _netcmp_equate (pins), MatchPins result 1"),
    (r"Cells have no pins;  pin matching not needed\.", "tcltk/tclnetgen.c _netcmp_equate (pins), "
                                                        "MatchPins result 2"),
    (rf"Device classes {_NAME} and {_NAME} are equivalent\.", "tcltk/tclnetgen.c _netcmp_equate (classes)"),
    (rf"Resolving {_SYM} by property value\.", "base/netcmp.c ResolveAutomorphsByProperty"),
    (rf"Resolving {_SYM} by pin name\.", "base/netcmp.c ResolveAutomorphsByPin"),
    (r"Resolving symmetries by net name\.", "netgen 1.5.321's resolve step by net name (tclnetgen.so, "
                                            "beside the two above); not in the stored source"),
    (r"Netlists match uniquely\.", "tcltk/tclnetgen.c _netcmp_run (resolve), no symmetry left"),
    (r"Netlists match with \d+ symmetr(?:y|ies)\.", "tcltk/tclnetgen.c _netcmp_run (resolve): symmetries "
     "that property values and names could not break, then broken arbitrarily by ResolveAutomorphisms "
     "(the devices or nets in them are interchangeable)"),
    (rf"Class {_NAME} \(\d+\):  Merged \d+ (?:parallel|series) devices\.", "netgen 1.5.321 (tclnetgen.so)"),
    (rf"Class {_NAME}:  Merged \d+ devices\.", "base/netgen.c CombineParallel (stored source's wording)"),
    (r"No more changes can be made to series/parallel networks\.", "base/netcmp.c PropertySortAndCombine"),
    (r"Final result: Circuits match uniquely\.", "netgen.tcl proc lvs ('Final result: ') then "
                                                 "tcltk/tclnetgen.c _netcmp_verify (only)"),
]
# Lines that are netgen's own but mean trouble: each one found is a problem (form, where printed).
NETGEN_TROUBLE_FORMS: list[tuple[str, str]] = [
    (r"Netlists do not match\.", "tcltk/tclnetgen.c _netcmp_run, _netcmp_verify"),
    (r"Netlists match uniquely with port errors\.", "tcltk/tclnetgen.c _netcmp_run"),
    (r"Netlists match .* with property errors\.", "tcltk/tclnetgen.c _netcmp_run"),
    (r"Netlists match uniquely with port and property errors\.", "netgen 1.5.321 (tclnetgen.so)"),
    (r"Final result: .*", "netgen.tcl proc lvs: any final result but a unique match"),
    (r"Property errors were found\.", "netgen 1.5.321 _netcmp_verify (tclnetgen.so)"),
    (r"The following cells had property errors:", "netgen.tcl proc lvs"),
    (r"The following subcells failed to match:", "netgen.tcl proc lvs"),
    (r"   Networks match locally but not globally\.|   Probably connections are swapped\.|"
     r"   Check the end of logfile .*", "netgen.tcl proc lvs"),
    (rf"{_NAME} vs\. {_NAME}:", "base/netcmp.c PropertyCheckMismatch: the two devices of a property error"),
    (r" \S+ circuit1: .*", "base/netcmp.c PropertyCheckMismatch: one property's two values"),
    (r" \S+ \(unresolved expressions\.\)", "base/netcmp.c PropertyCheckMismatch"),
    (r"Circuit [12] \S+ instance \S+ "
     r"(?:property \".*\" has no match|has no property match) in circuit [12]\.",
     "base/netcmp.c PropertyMatch"),
    (r"Circuit [12] parallel/series network does not match Circuit [12]", "base/netcmp.c PropertyMatch"),
    (r"Circuit [12] instance \S+ network:", "base/netcmp.c DumpNetwork"),
    (r"Cell pin lists for \S+ and \S+ (?:do not match|altered to match)\.",
     "tcltk/tclnetgen.c _netcmp_equate"),
    (r"Attempt to match empty cell to non-empty cell\.", "tcltk/tclnetgen.c _netcmp_equate"),
    (r"Circuit [12] cell \S+ is a black box; will not flatten Circuit [12]", "netgen 1.5.321 (tclnetgen.so)"),
]
# Each form is matched as a whole line, every alternative of it too.
_OK_RE = [(re.compile(f"(?:{f})$"), w) for f, w in NETGEN_OK_FORMS]
_TROUBLE_RE = [(re.compile(f"(?:{f})$"), w) for f, w in NETGEN_TROUBLE_FORMS]
# Table lines (base/netcmp.c FirstElementPass, FirstNodePass, MatchPins): a header, rules, and rows of
# two columns split by '|'. A row is known only in its matched form; its other forms (**Mismatch**,
# (no matching element), (no matching pin), **no match**, **not a pin**, (disconnected)) are trouble.
_HEADER = re.compile(rf"^Circuit 1: ({_NAME})\s*\|Circuit 2: ({_NAME})$")
_RULE = re.compile(r"^-+(\|-+)?$")
_ROW = re.compile(r"^(.*?)\s*\|(.*)$")
_COUNT = re.compile(r"^Number of (devices|nets): (\d+)$")
_CLASS_COUNT = re.compile(rf"^({_NAME}) \((\d+)(?:->(\d+))?\)$")
_PIN = re.compile(rf"^({_NAME})$")
# Device cells compared as black boxes: tcltk/tclnetgen.c _netcmp_compare, _netcmp_equate (pins);
# 1.5.321 words them "black boxes" and drops the file number, the stored source "black-boxes", "(%d)".
_BLACKBOX = re.compile(rf"^Circuit 1 cell ({_NAME}) and Circuit 2 cell ({_NAME}) are black[- ]boxes\.$")
_PLACEHOLDER = re.compile(rf"^Warning: Equate pins:  cell ({_NAME})(?: \(\d+\))? is a placeholder, "
                          r"treated as a black[- ]box\.$")
_PROP_PAIR = re.compile(rf"^({_NAME}) vs\. ({_NAME}):$")
_PROP_VALUE = re.compile(r"^\s*(\S+)\s+circuit1: (\S+)\s+circuit2: (\S+)\s+\((.*)\)\s*$")
_UNRESOLVED = re.compile(r"^ \S+ \(unresolved expressions\.\)$")
_BAD_WORDS = re.compile(r"property error|do not match|mismatch|failed|not equivalent|unmatched|no matching"
                        r"|no match|not a pin|not pin|disconnected|illegal|error", re.I)
_TOP_MATCH = re.compile(r"^Netlists match (uniquely|with \d+ symmetr(?:y|ies))\.$")


def _table_row(s: str, section: str | None) -> str | None:
    """None if s is a matched row of a netgen table, else what is wrong with it."""
    m = _ROW.match(s)
    if not m:
        return "not a table row"
    left, right = m.group(1).strip(), m.group(2).strip()
    c1, c2 = _COUNT.match(left), _COUNT.match(right)
    if c1 or c2:
        if not (c1 and c2 and c1.group(1) == c2.group(1) and c1.group(2) == c2.group(2)):
            return "counts differ"
        return None
    if section == "Subcircuit summary:":
        a, b = _CLASS_COUNT.match(left), _CLASS_COUNT.match(right)
        if not (a and b):
            return "device class without a match"
        # "(M->C)": M devices before the parallel/series merge, C after; C is what must agree
        if a.group(1).lower() != b.group(1).lower() or \
                (a.group(3) or a.group(2)) != (b.group(3) or b.group(2)):
            return "device class or count differs"
        return None
    if section == "Subcircuit pins:":
        a, b = _PIN.match(left), _PIN.match(right)
        if not (a and b) or a.group(1).lower() != b.group(1).lower():
            return "pin without its match"
        return None
    return "row outside a known table"


def parse_netgen_report(text: str, json_text: str | None, top: str, devices: set[str] | None = None
                        ) -> tuple[list[str], dict]:
    """Problems found in netgen's report (empty list: a full, clean match of top), and facts.

    Every line must be one of netgen's forms above (NETGEN_OK_FORMS, the tables, the device black-box
    lines); a line of a trouble form is a problem, and a line of no known form is a problem of its own
    ("line N not understood"). A property error's "X vs. Y:" line with no value line under it is a
    problem naming X and Y. The top cell's summary must be "Netlists match uniquely." or "Netlists
    match with N symmetries." (facts["symmetry_lines"] keeps the resolve lines that came before it)."""
    devices = devices if devices is not None else setup_devices()
    problems: list[str] = []
    facts: dict = {"top_summary": None, "top_pins_equivalent": False, "final": None, "symmetry_lines": []}
    if not text.strip():
        return ["netgen report is empty"], facts
    lines = text.splitlines()
    pair_of_devices: tuple[str, str] | None = None
    waiting: tuple[int, str] | None = None    # a "X vs. Y:" line not yet followed by a value line
    for n, ln in enumerate(lines + [""], 1):  # property details first: what differs, on which devices
        p = _PROP_PAIR.match(ln.rstrip())
        m = _PROP_VALUE.match(ln)
        if waiting and not m and not _UNRESOLVED.match(ln.rstrip()):
            # PropertyCheckMismatch prints a value line (or an unresolved one) under every pair line
            problems.append(f"line {waiting[0]}: property error {waiting[1]} has no value line after it")
        if p:
            pair_of_devices = (p.group(1), p.group(2))
            waiting = (n, ln.rstrip())
            continue
        waiting = None
        if m:
            d1, d2 = pair_of_devices or ("(device not named)", "(device not named)")
            problems.append(f"property {m.group(1)}: layout {d1} {m.group(2)} vs schematic {d2} {m.group(3)} "
                            f"({m.group(4)})")
    # netgen's own words for trouble, wherever they stand (table rows included)
    for ln in lines:
        if _BAD_WORDS.search(ln):
            problems.append(f"report says: {ln.strip()}")
    finals = [i for i, ln in enumerate(lines) if ln.startswith("Final result:")]
    if len(finals) != 1:
        problems.append(f"report has {len(finals)} 'Final result' lines (cut or garbled report)")
    else:
        i = finals[0]
        facts["final"] = lines[i].strip()
        if lines[i].strip() != "Final result: Circuits match uniquely.":
            problems.append(lines[i].strip())
        tail = [ln.strip() for ln in lines[i + 1:] if ln.strip()]
        # netgen closes a matched report with a lone "." line; after a failed final result it writes
        # none, and that failure is the problem already recorded
        if tail != ["."] and (facts["final"] == "Final result: Circuits match uniquely." or tail):
            problems.append("after the final result: " + (" / ".join(tail[:3]) if tail else
                                                          "nothing (the report is cut)"))
    # walk every line; each must be of a known form
    in_table = False
    pair: tuple[str, str] | None = None
    section = None
    cell_list = False           # the indented cell names after "The following ... :"
    for n, ln in enumerate(lines, 1):
        s = ln.rstrip()
        if s in ("Subcircuit pins:", "Subcircuit summary:"):
            section = s
            in_table = False
            continue
        h = _HEADER.match(s)
        if h:
            pair = (h.group(1), h.group(2))
            in_table = True
            continue
        if in_table and _RULE.match(s):
            if "|" not in s:       # the closing rule of a table
                in_table = False
            continue
        if in_table:
            why = _table_row(s, section)
            if why is not None:
                problems.append(f"line {n}: {why}: {s.strip()[:80]}" if _BAD_WORDS.search(s) is None
                                else f"report says: {s.strip()}")
            continue
        if cell_list and s.startswith(" ") and s.strip():
            problems.append(f"report lists a cell with errors: {s.strip()}")
            continue
        cell_list = False
        if pair == (top, top) and section == "Subcircuit summary:" and s.startswith("Netlists "):
            facts["top_summary"] = s
        if pair == (top, top) and section == "Subcircuit pins:" and s == "Cell pin lists are equivalent.":
            facts["top_pins_equivalent"] = True
        if _PROP_PAIR.match(s) or _PROP_VALUE.match(s):
            continue       # a property error, already counted above with its devices
        if s.startswith("Final result:") and s != "Final result: Circuits match uniquely.":
            continue       # already counted above
        m = _BLACKBOX.match(s) or _PLACEHOLDER.match(s)
        if m:
            if not all(nm in devices for nm in m.groups()):
                problems.append(f"line {n}: a non-device cell is a black box: {s}")
            continue
        ok = next((w for r, w in _OK_RE if r.match(s)), None)
        if ok is not None:
            if s.startswith("Resolving "):
                facts["symmetry_lines"].append(s)
            continue
        bad = next((w for r, w in _TROUBLE_RE if r.match(s)), None)
        if bad is not None:
            problems.append(f"report says: {s.strip()}")
            cell_list = s.startswith("The following ")
            continue
        problems.append(f"line {n} not understood: {s.strip()[:80]}")
    if not (facts["top_summary"] and _TOP_MATCH.match(facts["top_summary"])):
        problems.append(f"top cell {top}: summary says {facts['top_summary'] or 'nothing'}")
    if not facts["top_pins_equivalent"]:
        problems.append(f"top cell {top}: pin lists not reported equivalent")
    # the JSON twin
    if json_text is None:
        problems.append("netgen wrote no JSON report")
    else:
        try:
            entries = json.loads(json_text)
        except ValueError as exc:
            problems.append(f"netgen JSON unreadable: {exc}")
            entries = None
        if entries is not None:
            tops = [e for e in entries if isinstance(e, dict) and e.get("name") == [top, top]]
            if len(tops) != 1:
                problems.append(f"netgen JSON has {len(tops)} entries for {top}")
            else:
                e = tops[0]
                for key in ("badnets", "badelements", "properties"):
                    if e.get(key):
                        problems.append(f"netgen JSON: {key} not empty")
                devs = e.get("devices", [[], []])
                if sorted(map(tuple, devs[0])) != sorted(map(tuple, devs[1])) or not devs[0]:
                    problems.append(f"netgen JSON: device lists differ or are empty: {devs}")
                if len(set(e.get("nets", [0, 1]))) != 1:
                    problems.append(f"netgen JSON: net counts differ: {e.get('nets')}")
                pins = e.get("pins", [[], []])
                if pins[0] != pins[1] or not pins[0]:
                    problems.append(f"netgen JSON: pin lists differ: {pins}")
    return list(dict.fromkeys(problems)), facts


# ----------------------------------------------------------------------------------------------------
# GDS pin label order (for the KLayout engine)

def deck_label_layers() -> set[tuple[int, int]]:
    """The (layer, datatype) pairs the kit's KLayout LVS deck reads labels from: `x_text = labels(l, d)`."""
    f = pdk.lvs_dir() / "rule_decks" / "layers_definitions.lvs"
    pairs = {(int(a), int(b)) for a, b in re.findall(r"^\s*\w+\s*=\s*labels\((\d+),\s*(\d+)\)", f.read_text(),
                                                     flags=re.M)}
    if not pairs:
        raise LvsError("no label layers found in the KLayout deck's layers_definitions.lvs")
    return pairs


def gds_texts(gds: Path, top: str) -> list[tuple[int, int, str]]:
    """(layer, texttype, string) of every TEXT element of structure top, in the file's order."""
    data = Path(gds).read_bytes()
    pos, cur, out = 0, None, []
    layer = ttype = None
    in_text = False
    while pos + 4 <= len(data):
        length, rtype, _dtype = struct.unpack(">HBB", data[pos:pos + 4])
        if length < 4 or pos + length > len(data):
            raise LvsError(f"GDS {Path(gds).name}: bad record at byte {pos}")
        body = data[pos + 4:pos + length]
        pos += length
        if rtype == 0x06:                                  # STRNAME
            cur = body.rstrip(b"\0").decode("ascii", "replace")
        elif rtype == 0x07:                                # ENDSTR
            cur = None
        elif rtype == 0x0C:                                # TEXT
            in_text, layer, ttype = True, None, None
        elif rtype == 0x0D and in_text:                    # LAYER
            layer = struct.unpack(">h", body[:2])[0]
        elif rtype == 0x16 and in_text:                    # TEXTTYPE
            ttype = struct.unpack(">h", body[:2])[0]
        elif rtype == 0x19 and in_text and cur == top:     # STRING
            out.append((layer, ttype, body.rstrip(b"\0").decode("ascii", "replace")))
        elif rtype == 0x11:                                # ENDEL
            in_text = False
        elif rtype == 0x04:                                # ENDLIB
            return out
    raise LvsError(f"GDS {Path(gds).name}: no ENDLIB record (file cut)")


def layout_pin_order(gds: Path, top: str, pins: list[str]) -> list[str]:
    """The order in which the GDS file first labels each of pins on the deck's label layers."""
    layers = deck_label_layers()
    seen: list[str] = []
    for layer, ttype, s in gds_texts(gds, top):
        if (layer, ttype) in layers and s in pins and s not in seen:
            seen.append(s)
    return seen


def gds_top(gds: Path) -> str:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise LvsError(f"GDS has {len(tops)} top cells ({', '.join(tops)}): give --top")
    return tops[0]


# ----------------------------------------------------------------------------------------------------
# engines

def _safe(p: Path) -> str:
    s = str(p)
    if re.search(r"\s", s):
        raise LvsError(f"path with white space not passed to netgen: {s}")
    return s


def netgen_compare(netlist: Path, schematic: Path, top: str, folder: Path) -> tuple[list[str], dict]:
    """netgen on two netlists (the first read as the layout) with the kit's setup, its report and JSON
    read by parse_netgen_report; returns (problems, facts). The schematic is copied into folder first."""
    exe = tools.require("netgen")
    setup = pdk.netgen_setup()
    if not setup.is_file():
        raise LvsError(f"kit netgen setup not found: {setup}")
    folder.mkdir(parents=True, exist_ok=True)
    sch_copy = folder / f"{top}.schematic.spice"
    shutil.copyfile(schematic, sch_copy)
    report, js = folder / "netgen.out", folder / "netgen.json"
    for f in (report, js):
        if f.exists():
            f.unlink()
    cp = tools.run([exe, "-batch", "lvs", f"{_safe(Path(netlist).resolve())} {top}",
                    f"{_safe(sch_copy.resolve())} {top}",
                    _safe(setup), _safe(report.resolve()), "-json"], cwd=folder, timeout=NETGEN_TIMEOUT,
                   log="netgen.stdout.txt")
    facts: dict = {"report": str(report)}
    problems: list[str] = []
    if cp.returncode != 0:
        problems.append(f"netgen exited {cp.returncode}")
    if "LVS Done." not in (cp.stdout or ""):
        problems.append("netgen did not finish (no 'LVS Done.'): " +
                        " | ".join([ln for ln in (cp.stdout or "").splitlines() if ln.strip()][-2:]))
    if not report.is_file():
        problems.append("netgen wrote no report")
    else:
        found, more = parse_netgen_report(report.read_text(), js.read_text() if js.is_file() else None, top)
        facts.update(more)
        problems += found
    return problems, facts


# Problems that say an engine's run did not finish or its reports could not be read (the check could not
# run), as against a report read in full that says the circuits differ (a miss).
_UNREAD = re.compile(r"^(netgen exited|netgen did not finish|netgen wrote no report|netgen report is empty"
                     r"|netgen wrote no JSON report|netgen JSON unreadable|line \d+ not understood"
                     r"|report has \d+ 'Final result' lines|run_lvs\.py exited|the deck wrote no log"
                     r"|the deck's log has no closing|the deck's log does not say|run summary Status missing"
                     r"|no \.SUBCKT )")


def unread(problems: list[str]) -> list[str]:
    """The problems that say the run did not finish or a report was not read in full."""
    return [p for p in problems if _UNREAD.match(p)]


def run_netgen(gds: Path, schematic: Path, top: str, folder: Path) -> EngineResult:
    t0 = time.monotonic()
    res = EngineResult("netgen", False, [])
    try:
        folder.mkdir(parents=True, exist_ok=True)
        sch_ports = schematic_ports(schematic, top)
        tools.require("netgen")
        if not pdk.netgen_setup().is_file():
            raise LvsError(f"kit netgen setup not found: {pdk.netgen_setup()}")
        ext = extract.extract_lvs(gds, top, folder)
        res.data["extract_seconds"] = ext.seconds
        res.data["layout_ports"] = ext.ports
        res.data["schematic_ports"] = sch_ports
        problems, facts = netgen_compare(ext.netlist, schematic, top, folder)
        res.data.update(facts)
        if ext.ports != sch_ports:
            problems.insert(0, f"port order: layout {' '.join(ext.ports)} vs schematic {' '.join(sch_ports)}")
        res.passed, res.ran = not problems, not unread(problems)
        res.reasons = problems if problems else [
            f"Circuits match uniquely, no property errors, ports {' '.join(sch_ports)} in order"
            + (f"; {len(facts['symmetry_lines'])} symmetry step(s): {facts['top_summary']}"
               if facts.get("symmetry_lines") else "")]
    except Exception as exc:
        res.passed, res.ran, res.reasons = False, False, [f"could not run: {type(exc).__name__}: {exc}"]
    res.seconds = time.monotonic() - t0
    return res


def _summary_row(stdout: str, key: str) -> str | None:
    m = re.search(r"\|\s*" + re.escape(key) + r"\s*\|\s*(.*?)\s*\|\s*$", stdout, flags=re.M)
    return m.group(1) if m else None


def _lvsdb_reasons(lvsdb: Path, limit: int = 4) -> list[str]:
    """Short reasons from KLayout's cross-reference: devices first (they say what differs), then
    circuits, pins and nets that did not match."""
    import klayout.db as kdb
    if not lvsdb.is_file():
        return ["no .lvsdb written"]
    devs: list[str] = []
    rest: list[str] = []
    try:
        db = kdb.LayoutVsSchematic()
        db.read(str(lvsdb))
        xr = db.xref()
        ok = kdb.NetlistCrossReference.Match
        for cp in xr.each_circuit_pair():
            a, b = cp.first(), cp.second()
            if cp.status() != ok:
                rest.append(f"circuit {a.name if a else '-'} / {b.name if b else '-'}: {cp.status()}")
            if a is None or b is None:
                continue
            for dp in xr.each_device_pair(cp):
                if dp.status() != ok:
                    d1, d2 = dp.first(), dp.second()
                    wl = [f"W={d.parameter('W'):.5g} L={d.parameter('L'):.5g}" for d in (d1, d2) if d is not None]
                    devs.append(f"device {d1.expanded_name() if d1 else '-'} / {d2.expanded_name() if d2 else '-'}"
                                f": {dp.status()} {' vs '.join(wl)}")
            for pp in xr.each_pin_pair(cp):
                if pp.status() != ok:
                    p1, p2 = pp.first(), pp.second()
                    rest.append(f"pin {p1.name() if p1 else '-'} / {p2.name() if p2 else '-'}: {pp.status()}")
            for np_ in xr.each_net_pair(cp):
                if np_.status() != ok:
                    n1, n2 = np_.first(), np_.second()
                    rest.append(f"net {n1.name if n1 else '-'} / {n2.name if n2 else '-'}: {np_.status()}")
    except Exception as exc:
        rest.append(f"lvsdb unreadable: {exc}")
    return (devs + rest)[:limit]


@dataclasses.dataclass
class KitLvsRun:
    """What the kit's run_lvs.py left and what its reports say; problems empty only on a match."""
    problems: list[str]
    log: Path
    extracted: Path
    lvsdb: Path


def run_kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, mode: str, timeout: float) -> KitLvsRun:
    """The kit's run_lvs.py on gds against cdl (a netlist its deck reads: shwing.views.cdl), in run_dir
    (emptied first), in `mode` (flat or deep). run_lvs.py exits 0 on a mismatch, so the reports are read:
    exactly one "Netlists match" line and no "don't match" line in the deck's log, its closing run-time
    line, the mode asked for, and PASS in the run summary. Shared by this gate and the block gate."""
    deck = pdk.lvs_dir() / "run_lvs.py"
    if not deck.is_file():
        raise LvsError(f"kit run_lvs.py not found: {deck}")
    py = pdk.kit_python()
    if not Path(py).is_file():
        raise LvsError(f"kit python not found: {py}")
    tools.require("klayout")            # run_lvs.py starts `klayout -b` from PATH
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    stem = Path(gds).name.split(".")[0]          # run_lvs.py names its outputs after this
    run = KitLvsRun([], run_dir / f"{stem}.log", run_dir / f"{stem}_extracted.cir", run_dir / f"{stem}.lvsdb")
    cp = tools.run([py, str(deck), f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
                    f"--run_dir={run_dir.resolve()}", f"--topcell={top}", f"--run_mode={mode}"],
                   cwd=run_dir.parent, timeout=timeout, log=f"{run_dir.name}.stdout.txt")
    problems = run.problems
    if cp.returncode != 0:
        problems.append(f"run_lvs.py exited {cp.returncode}")
    text = run.log.read_text(errors="replace") if run.log.is_file() else ""
    if not text:
        problems.append("the deck wrote no log")
    if "LVS Total Run time" not in text:
        problems.append("the deck's log has no closing 'LVS Total Run time' line (run cut short)")
    if not re.search(rf"^.*: {re.escape(mode)}\s+mode is enabled\.$", text, flags=re.M):
        problems.append(f"the deck's log does not say {mode} mode")
    lines = text.splitlines()
    match = [ln for ln in lines if ln.rstrip().endswith("INFO : Congratulations! Netlists match.")]
    if any("Netlists don't match" in ln for ln in lines):
        problems.append("log says Netlists don't match")
    if len(match) != 1:
        problems.append("log has no 'Netlists match' line" if not match else "log has several match lines")
    status = _summary_row(cp.stdout or "", "Status")
    if status != "PASS":
        problems.append(f"run summary Status {status or 'missing'}")
    if problems:
        problems[:0] = _lvsdb_reasons(run.lvsdb)
    return run


def run_klayout(gds: Path, schematic: Path, top: str, folder: Path) -> EngineResult:
    t0 = time.monotonic()
    res = EngineResult("klayout", False, [])
    try:
        folder.mkdir(parents=True, exist_ok=True)
        sch_ports = schematic_ports(schematic, top)
        extract.check_gds(gds, top)
        cdl = folder / f"{top}.cdl"
        cdl.write_text(cdlview.convert(Path(schematic).read_text()))
        run = run_kit_lvs(gds, cdl, top, folder / "run", "flat", KLAYOUT_TIMEOUT)
        problems = run.problems
        res.data["log"] = str(run.log)
        # pins: names from the extracted netlist, order from the GDS labels
        ext_ports = subckt_ports(run.extracted.read_text(), top) if run.extracted.is_file() else None
        res.data["extracted_ports"] = ext_ports
        res.data["schematic_ports"] = sch_ports
        if ext_ports is None:
            problems.append(f"no .SUBCKT {top} in the deck's extracted netlist")
        else:
            if sorted(ext_ports) != sorted(sch_ports) or len(set(ext_ports)) != len(ext_ports):
                problems.append(f"extracted pins {' '.join(ext_ports)} are not the schematic's ports "
                                f"{' '.join(sch_ports)}")
            order = layout_pin_order(gds, top, sch_ports)
            res.data["layout_label_order"] = order
            if order != sch_ports:
                problems.append(f"port order: GDS labels {' '.join(order)} vs schematic {' '.join(sch_ports)}")
        res.passed, res.ran = not problems, not unread(problems)
        res.reasons = problems if problems else [
            f"Netlists match, pins {' '.join(sch_ports)} labelled in order"]
    except Exception as exc:
        res.passed, res.ran, res.reasons = False, False, [f"could not run: {type(exc).__name__}: {exc}"]
    res.seconds = time.monotonic() - t0
    return res


# ----------------------------------------------------------------------------------------------------
# gate

def check(gds: Path | str, schematic: Path | str, top: str | None = None,
          run_dir: Path | str | None = None) -> Verdict:
    gds, schematic = Path(gds), Path(schematic)
    subject = top or gds.stem
    with timed(NAME, subject) as box:
        if top is None:
            top = gds_top(gds)
            subject = top
        folder = Path(run_dir) if run_dir else BUILD_DIR / top / "lvs"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        a = run_netgen(gds, schematic, top, folder / "netgen")
        b = run_klayout(gds, schematic, top, folder / "klayout")
        data = {e.engine: {"passed": e.passed, "ran": e.ran, "reasons": e.reasons, "seconds": e.seconds,
                           **e.data} for e in (a, b)}
        data["run_dir"] = str(folder)
        data["netgen_forms_read_from"] = NETGEN_SOURCE
        try:
            data["netgen_tolerance"] = netgen_tolerance("sg13_lv_nmos")
        except Exception as exc:
            data["netgen_tolerance"] = f"unread: {exc}"
        box.verdict = Verdict(NAME, top, a.passed and b.passed, [a.line(), b.line()], data=data,
                              ran=a.ran and b.ran)
    return box.verdict


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("gds", type=Path, help="layout (GDS)")
    p.add_argument("schematic", type=Path, help="schematic (.spice with .subckt TOP), not derived from the layout")
    p.add_argument("--top", help="top cell (default: the GDS's only top cell)")
    p.add_argument("--run-dir", type=Path, help="run folder (default build/<top>/lvs; emptied first)")


def run(args: argparse.Namespace) -> Verdict:
    if not args.gds.is_file():
        return could_not_run(NAME, str(args.gds), f"GDS not found: {args.gds}")
    return check(args.gds, args.schematic, top=args.top, run_dir=args.run_dir)
