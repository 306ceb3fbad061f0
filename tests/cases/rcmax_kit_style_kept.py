"""Deliberate test bug: a derive() for shwing.rcmax that writes the kit's own technology unchanged (its
extract style still named ngspice) and reports it as derived, as if the derivation had been skipped.
tests/test_extract.py puts it in place of shwing.rcmax.derive for one extraction: Magic must refuse the
style shwing_maxrc() that the file does not hold, and the extraction fail, never run with typical RC.
"""
import shutil
from pathlib import Path

from shwing import rcmax


def derive(folder, table_path=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kdir = rcmax.magic_dir()
    main = rcmax.kit_tech().read_text()
    lines = []
    for ln in main.splitlines():
        tok = ln.split()
        if len(tok) == 2 and tok[0] == "include":
            ln = f"include {kdir / tok[1]}"
        lines.append(ln)
    tech = folder / rcmax.kit_tech().name
    tech.write_text("\n".join(lines) + "\n")
    shutil.copy(kdir / "ihp-sg13g2-extract.tech", folder / "ihp-sg13g2-extract.tech")
    factors, tpath = rcmax.slow_factors(table_path)
    return rcmax.Derived(tech, folder / "ihp-sg13g2-extract.tech", f"{rcmax.STYLE}()",
                         {l: {"plane": l.lower(), **f} for l, f in factors.items()}, [], [], tpath)
