"""Deliberate test bug: changes one parameter (w, l, ng or m) of the first M line of a copy of a CDL file:
w and l are multiplied by 1.5 (their unit suffix kept), ng and m have 1 added.
Usage: python3 views_cdl_device_param.py COPY PARAM
"""
import re
import sys
from pathlib import Path


def main(path: Path, param: str) -> str:
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines):
        if not ln.startswith("M"):
            continue
        tok = ln.split()
        for k, t in enumerate(tok):
            key, _, val = t.partition("=")
            if key.lower() != param:
                continue
            if param in ("w", "l"):
                m = re.fullmatch(r"([0-9.]+)([a-zA-Z]*)", val)
                tok[k] = f"{key}={float(m.group(1)) * 1.5:g}{m.group(2)}"
            else:
                tok[k] = f"{key}={int(val) + 1}"
            lines[i] = " ".join(tok)
            path.write_text("\n".join(lines) + "\n")
            return f"{tok[0]}: {t} -> {tok[k]}"
    raise SystemExit(f"no M line with {param}= in {path}")


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2]))
