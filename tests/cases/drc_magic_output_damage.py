"""Deliberate test bug: damages a copy of the output of shwing's Magic DRC script (magic_drc.out).
MODE cut: cuts the output before its SHWING-DRC-UNITS line, as if Magic had stopped there;
MODE unknown_line: puts the line "Some line Magic never printed here" before the done marker;
MODE drop_box: deletes the first SHWING-DRC-BOX line (its rule line still counts it);
MODE drop_rule: deletes every SHWING-DRC-RULE and SHWING-DRC-BOX line (the SHWING-DRC-RULES total and
the per-cell counts are left as they were);
MODE stray_types: puts an indented line of lowercase type names, in the form of the list that follows
Magic's "The following types are not handled by extraction ..." line, before the done marker, away from
that heading.
Usage: python3 drc_magic_output_damage.py COPY_OF_magic_drc.out MODE
"""
import sys
from pathlib import Path

UNKNOWN = "Some line Magic never printed here"
STRAY_TYPES = "    metal1 via1 metal2 "


def main(path: Path, mode: str) -> str:
    lines = path.read_text().splitlines()
    if mode == "cut":
        lines = lines[: lines.index("SHWING-DRC-UNITS microns noprint")]
    elif mode in ("unknown_line", "stray_types"):
        i = lines.index("SHWING-DONE")
        lines.insert(i, UNKNOWN if mode == "unknown_line" else STRAY_TYPES)
    elif mode == "drop_box":
        first = next(i for i, ln in enumerate(lines) if ln.startswith("SHWING-DRC-BOX "))
        del lines[first]
    elif mode == "drop_rule":
        kept = [ln for ln in lines if not ln.startswith(("SHWING-DRC-RULE ", "SHWING-DRC-BOX "))]
        if len(kept) == len(lines):
            raise SystemExit(f"{path.name} lists no rule to delete")
        lines = kept
    else:
        raise SystemExit(f"unknown mode {mode!r}")
    path.write_text("\n".join(lines) + "\n")
    return f"{path.name}: {mode}"


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2]))
