"""The corner RC table (SPEC 2): flow/block/rc_corners.toml, read and checked in one place.

Each corner's interconnect RC (typ: typical, slow: maximum) and the slow corner's factors per layer
(max / target of the SG13G2 Process Specification, Sections 2.13 and 2.17, with the numbers they come from,
all in that file). The routed block (shwing.gates.block) scales the platform's RC with it; the maximum-RC
Magic extraction (shwing.extract, shwing.rcmax) scales the kit's Magic technology with it.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

from shwing import ROOT, spice
from shwing.views import liberty as libview

TABLE = ROOT / "flow" / "block" / "rc_corners.toml"
# SPEC 2, table: the interconnect RC each corner is paired with (rc_corners.toml, rc).
CORNER_RC = {"typ": "typical", "slow": "maximum"}
# Tolerance on rc_corners.toml's [slow_scale] factors, written there with 6 decimals, against max / target
# recomputed from the process specification's numbers.
RC_FACTOR_TOL = 1e-6
CORNERS = tuple(spice.CORNERS)


class TableError(RuntimeError):
    pass


def load_rc_table(path: Path | None = None) -> dict:
    """flow/block/rc_corners.toml, with its [slow_scale] factors checked against the process
    specification's numbers in the same file (max / target; capacitance: the largest ratio among the area
    capacitances naming the layer; "wire": the largest layer factor over Metal2..Metal5)."""
    path = Path(path) if path else TABLE
    table = tomllib.loads(path.read_text())
    scale = table["slow_scale"]
    derived: dict[str, dict[str, float]] = {}
    for name, row in table["sheet_resistance"].items():
        derived.setdefault(row["layer"], {})["r"] = row["max"] / row["target"]
    for name, row in table["area_capacitance"].items():
        for layer in row["layers"]:
            d = derived.setdefault(layer, {})
            d["c"] = max(d.get("c", 0.0), row["max"] / row["target"])
    routing = ["Metal2", "Metal3", "Metal4", "Metal5"]
    derived["wire"] = {k: max(derived[l][k] for l in routing) for k in ("r", "c")}
    problems = []
    for layer, d in derived.items():
        if layer not in scale:
            problems.append(f"{layer}: no factor in [slow_scale]")
            continue
        for k in ("r", "c"):
            if k not in d:
                problems.append(f"{layer}: no process-specification number for {k}")
            elif not abs(scale[layer][k] - d[k]) <= RC_FACTOR_TOL:
                problems.append(f"{layer}.{k}: table {scale[layer][k]} vs max/target {d[k]:.7f}")
    extra = set(scale) - set(derived)
    if extra:
        problems.append(f"factors without a process-specification row: {sorted(extra)}")
    problems += corner_table_differences(table.get("corner", {}))
    if problems:
        raise TableError("rc_corners.toml: " + "; ".join(problems))
    return table


def corner_table_differences(corners: dict) -> list[str]:
    """Differences of rc_corners.toml's [corner.*] tables from SPEC 2's table: each corner's kit and
    Shwing Liberty files of its own PVT point, and its own interconnect RC."""
    diff = []
    if sorted(corners) != sorted(CORNERS):
        diff.append(f"corners {sorted(corners)}, not {sorted(CORNERS)}")
    for c in CORNERS:
        row = corners.get(c)
        if row is None:
            continue
        want = {"liberty_kit": spice.CORNERS[c].kit_liberty, "liberty_ours": libview.path_for(c).name,
                "rc": CORNER_RC[c]}
        for key, w in want.items():
            if row.get(key) != w:
                diff.append(f"corner {c}: {key} {row.get(key)!r}, not {w!r}")
        extra = sorted(set(row) - set(want))
        if extra:
            diff.append(f"corner {c}: keys {extra} not understood")
    return diff
