"""Deliberate test bug: damages a copy of a cut-size report (JSON written by shwing/decks/cutsize.py).
KIND no_end: deletes the end marker entry; truncated: cuts the file at half its length; drop_layer:
deletes the entry of layer ARG from the layer list; drop_bad: deletes the bad-cut list's entries while
the layers still count them.
Usage: python3 cut_report_damage.py KIND REPORT.json [ARG]
"""
import json
import sys
from pathlib import Path


def main(kind: str, path: Path, arg: str | None) -> str:
    text = path.read_text()
    if kind == "truncated":
        path.write_text(text[: len(text) // 2])
        return f"{path.name} cut to {len(text) // 2} characters"
    doc = json.loads(text)
    if kind == "no_end":
        del doc["end"]
    elif kind == "drop_layer":
        doc["layers"] = [e for e in doc["layers"] if e["name"] != arg]
    elif kind == "drop_bad":
        doc["bad"] = []
    else:
        raise SystemExit(f"unknown damage {kind}")
    path.write_text(json.dumps(doc, indent=1) + "\n")
    return f"{path.name}: {kind} {arg or ''}"


if __name__ == "__main__":
    print(main(sys.argv[1], Path(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else None))
