"""Deliberate test bug: damages a copy of a file the LVS gate reads (netgen's report, its JSON twin, a
schematic), in place, and prints the damaged line (or what was cut).
KIND misspell LINE: "symmetries" in the one whole line LINE becomes "symetries"; no_stop LINE: LINE loses
its closing "."; add_word LINE: "by " in LINE becomes "by the "; append LINE WORD: " WORD" is added to
the end of LINE; insert_after LINE NEW: the line NEW is put after the one whole line LINE;
drop_values: every property value line under a "X vs. Y:" line is deleted, the "X vs. Y:" line kept;
cut_lines N: only the first N lines are kept; cut_chars N: only the first N characters are kept;
half: the file is cut at half its length; empty: the file is emptied.
Usage: python3 lvs_file_damage.py FILE KIND [ARG ...]
"""
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*\S+\s+circuit1: \S+\s+circuit2: \S+\s+\(.*\)\s*$")
PAIR = re.compile(r"^\S+ vs\. \S+:$")


def one_line(lines: list[str], line: str) -> int:
    at = [i for i, ln in enumerate(lines) if ln.rstrip() == line]
    if len(at) != 1:
        raise SystemExit(f"the line {line!r} is in the file {len(at)} times, not once")
    return at[0]


def main(path: Path, kind: str, args: list[str]) -> str:
    text = path.read_text()
    lines = text.splitlines()
    if kind in ("misspell", "no_stop", "add_word", "append"):
        i = one_line(lines, args[0])
        old = lines[i].rstrip()
        new = {"misspell": lambda: old.replace("symmetries", "symetries", 1),
               "no_stop": lambda: old.removesuffix("."),
               "add_word": lambda: old.replace("by ", "by the ", 1),
               "append": lambda: f"{old} {args[1]}"}[kind]()
        if new == old:
            raise SystemExit(f"{kind} does not change the line {old!r}")
        lines[i] = new
        out = new
    elif kind == "insert_after":
        i = one_line(lines, args[0])
        lines.insert(i + 1, args[1])
        out = args[1]
    elif kind == "drop_values":
        keep, dropped, under_pair = [], 0, False
        for ln in lines:
            if under_pair and VALUE.match(ln):
                dropped += 1
                continue
            under_pair = bool(PAIR.match(ln.rstrip()))
            keep.append(ln)
        if not dropped:
            raise SystemExit("no property value line under a 'X vs. Y:' line")
        lines = keep
        out = " / ".join(ln for ln in lines if PAIR.match(ln.rstrip()))
    elif kind == "cut_lines":
        n = int(args[0])
        path.write_text("".join(text.splitlines(keepends=True)[:n]))
        return f"{path.name} cut after {n} lines"
    elif kind in ("cut_chars", "half"):
        n = int(args[0]) if kind == "cut_chars" else len(text) // 2
        path.write_text(text[:n])
        return f"{path.name} cut to {n} characters"
    elif kind == "empty":
        path.write_text("")
        return f"{path.name} emptied"
    else:
        raise SystemExit(f"unknown damage {kind}")
    path.write_text("\n".join(lines) + "\n")
    return out


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2], sys.argv[3:]))
