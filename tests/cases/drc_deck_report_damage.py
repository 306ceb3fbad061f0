"""Deliberate test bug: damages a copy of a run folder of the kit's DRC script (run_drc.py --run_dir).
MODE cut_lyrdb: cuts the merged report (*_full.lyrdb) at half its length;
MODE garble_lyrdb: puts an unclosed item holding a control character (U+0001) at the start of the
report's items section;
MODE drop_category: deletes the category named ARG (one without sub-categories) from the report;
MODE unfinished: deletes the "completed in" line from the log of the deck named ARG (main or
sg13g2_maximal), as if that deck had stopped before its end.
Usage: python3 drc_deck_report_damage.py RUN_DIR MODE [ARG]
"""
from __future__ import annotations

import sys
from pathlib import Path


def _one(run_dir: Path, pattern: str) -> Path:
    found = sorted(run_dir.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"{len(found)} files {pattern} in {run_dir}, not 1")
    return found[0]


def main(run_dir: Path, mode: str, arg: str | None) -> str:
    if mode == "unfinished":
        if arg not in ("main", "sg13g2_maximal"):
            raise SystemExit(f"unfinished needs ARG main or sg13g2_maximal, not {arg!r}")
        log = _one(run_dir, f"*_{arg}.log")
        lines = log.read_text().splitlines()
        kept = [ln for ln in lines if "completed in" not in ln]
        if len(kept) == len(lines):
            raise SystemExit(f"{log.name} has no 'completed in' line to delete")
        log.write_text("\n".join(kept) + "\n")
        return f"{log.name}: {len(lines) - len(kept)} 'completed in' line deleted"
    report = _one(run_dir, "*_full.lyrdb")
    text = report.read_text()
    if mode == "cut_lyrdb":
        report.write_text(text[: len(text) // 2])
        return f"{report.name} cut to {len(text) // 2} characters"
    if mode == "garble_lyrdb":
        i = text.index("<items>")
        report.write_text(text[:i] + "<items><item>\x01garbled</item" + text[i + len("<items>"):])
        return f"{report.name}: garbled item put at character {i}"
    if mode == "drop_category":
        start = text.index(f"<name>{arg}</name>")
        a = text.rindex("<category>", 0, start)
        b = text.index("</category>", start) + len("</category>")
        if "<category>" in text[start:b]:
            raise SystemExit(f"category {arg} has sub-categories; this script deletes leaf categories only")
        report.write_text(text[:a] + text[b:])
        return f"{report.name}: category {arg} deleted"
    raise SystemExit(f"unknown mode {mode!r}")


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None))
