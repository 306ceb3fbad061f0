"""The unmet list (UNMET.md, SPEC 8.11) as the gates read it.

A row of UNMET.md names each check that misses today by a key written `miss:<key>` (for the independent
bench: `miss:bench <cell> <corner> <entry> (<point>)`). A gate sorts the checks it made:
- a check that misses and is listed is a listed miss: it stays in the gate's report and in the build
  table, marked as listed, and does not by itself fail the gate;
- a check that misses and is not listed fails the gate;
- a listed key whose check passed, or was not made at all, fails the gate too: the row is stale, and the
  list must say exactly what misses (as pytest's xfail(strict=True) does for a test).
Only keys under the gate's own prefix are read, so each gate answers for its own rows.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from shwing import ROOT

PATH = ROOT / "UNMET.md"
_KEY = re.compile(r"`miss:([^`]+)`")


def listed(prefix: str, path: Path | None = None) -> set[str]:
    """The keys of the unmet list that start with prefix. A missing list is an error, not an empty set."""
    text = Path(path or PATH).read_text()
    return {k.strip() for k in _KEY.findall(text) if k.startswith(prefix)}


@dataclasses.dataclass
class Sorted:
    unlisted: list[str]      # misses not on the list: each fails the gate
    listed: list[str]        # misses on the list
    stale: list[str]         # listed keys whose check passed or was not made: each fails the gate

    @property
    def passed(self) -> bool:
        return not self.unlisted and not self.stale

    def lines(self) -> list[str]:
        out = [f"MISS (not on the unmet list): {k}" for k in self.unlisted]
        out += [f"listed miss (UNMET.md): {k}" for k in self.listed]
        out += [f"stale unmet-list key (its check passed or was not made): {k}" for k in self.stale]
        return out


def sort(made: dict[str, bool], prefix: str, path: Path | None = None) -> Sorted:
    """Sort the checks made ({key: passed}) against the list's keys under prefix."""
    keys = listed(prefix, path)
    unlisted = [k for k, ok in made.items() if not ok and k not in keys]
    hit = [k for k, ok in made.items() if not ok and k in keys]
    stale = sorted(k for k in keys if made.get(k, True))
    return Sorted(unlisted, hit, stale)
