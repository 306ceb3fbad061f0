"""Deliberate test bug: rewrites the specify delays (rise, fall) of ls_inv's A => Y path in a copy of
the Verilog view with the values given, so that a test can put a delay just past (or just inside) the
Verilog gate's half-picosecond limit. A script rather than a diff because the delays change whenever
the Liberty files are regenerated. Usage: python3 verilog_set_delay.py COPY.v RISE FALL (ns, as written).
A file without that specify line is an error (exit 1).
"""
import re
import sys
from pathlib import Path


def apply(path: Path, rise: str, fall: str) -> str:
    text = path.read_text()
    new, n = re.subn(r"\(A => Y\) = \([^)]*\);", f"(A => Y) = ({rise}, {fall});", text)
    if n != 1:
        raise SystemExit(f"{n} specify lines for A => Y, not 1")
    path.write_text(new)
    return f"(A => Y) = ({rise}, {fall})"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2], sys.argv[3]))
