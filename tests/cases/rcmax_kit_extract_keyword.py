"""Deliberate test bug: in a copy of the kit's Magic extract file (ihp-sg13g2-extract.tech), the first
`defaultareacap` line of the typical variant's capacitances is written with Magic's plain `areacap`
keyword instead, one that shwing.rcmax does not scale. The derivation must refuse the file (and the
maximum-RC extraction fail) rather than leave that capacitance typical.

Usage: python3 rcmax_kit_extract_keyword.py COPY   (COPY is rewritten in place)
"""
import sys
from pathlib import Path


def main(path: Path) -> str:
    lines = path.read_text().splitlines()
    block = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok[:1] == ["variants"]:
            block = tok[1]
        elif block == "()" and tok[:1] == ["defaultareacap"] and "metal1" in tok:
            lines[i] = ln.replace("defaultareacap", "areacap", 1)
            path.write_text("\n".join(lines) + "\n")
            return f"line {i + 1}: {lines[i].strip()}"
    raise SystemExit("no defaultareacap line of metal1 in the () variant")


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
