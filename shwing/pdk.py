"""Where the kit lies, the environment its tools need, and its own DRC rule table.

The rule values are read by name (M1_b for M1.b) from the JSON files that the kit's KLayout DRC deck
loads (ihp-sg13g2.drc, get_drc_values): the technology file sg13g2_tech_mod.json merged with the
deck's sg13g2_tech_default.json, the default winning on a clash exactly as the deck's
`tech_rules.merge(default_rules)` does. Nothing is retyped.
"""
from __future__ import annotations

import functools
import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / KIT
    if not p.is_dir():
        raise FileNotFoundError(f"process kit not found: {p}")
    return Path(root)


def kit() -> Path:
    return pdk_root() / KIT


def env() -> dict:
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = KIT           # the shell may export another kit's name
    return e


def klayout_tech() -> Path:
    return kit() / "libs.tech" / "klayout"


def drc_dir() -> Path:
    return klayout_tech() / "tech" / "drc"


def lvs_dir() -> Path:
    return klayout_tech() / "tech" / "lvs"


def magic_dir() -> Path:
    """The kit's Magic technology folder (magicrc, technology file and its includes)."""
    return kit() / "libs.tech" / "magic"


def magicrc() -> Path:
    return magic_dir() / "ihp-sg13g2.magicrc"


def netgen_setup() -> Path:
    return kit() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"


def ngspice_dir() -> Path:
    return kit() / "libs.tech" / "ngspice"


def stdcell() -> Path:
    return kit() / "libs.ref" / "sg13g2_stdcell"


def stdcell_spice() -> Path:
    """The kit's standard-cell netlist (every sg13g2_stdcell cell, M devices as subcircuit calls)."""
    return stdcell() / "spice" / "sg13g2_stdcell.spice"


def tech_lef() -> Path:
    """The kit's technology LEF (routing layers, their direction, pitch and offset)."""
    return stdcell() / "lef" / "sg13g2_tech.lef"


def stdcell_gds() -> Path:
    """The kit's standard-cell library GDS (every sg13g2_stdcell cell)."""
    return stdcell() / "gds" / "sg13g2_stdcell.gds"


def kit_python() -> str:
    """The Python that has the klayout module and docopt for run_drc.py and run_lvs.py."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def rules() -> dict[str, float]:
    """The kit's DRC rule table of the kit under PDK_ROOT as it is now (see the module's docstring)."""
    return _rules(klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
                  drc_dir() / "rule_decks" / "sg13g2_tech_default.json")


@functools.lru_cache(maxsize=None)
def _rules(tech_json: Path, default_json: Path) -> dict[str, float]:
    tech = json.loads(tech_json.read_text()).get("drc_rules", {})
    default = json.loads(default_json.read_text())["drc_rules"]
    merged = dict(tech)
    merged.update(default)
    return merged


def rule(name: str) -> float:
    """A rule value in µm by the deck's key, e.g. rule('M1_b') for M1.b."""
    r = rules()
    if name not in r:
        raise KeyError(f"rule {name} is not in the kit's DRC rule table")
    return float(r[name])


def layers() -> dict[str, tuple[int, int]]:
    """The kit's layer map: 'Metal1.drawing' -> (8, 0), read from its KLayout layer properties file
    (libs.tech/klayout/tech/sg13g2.lyp: each <name> with its <source> 'layer/datatype') of the kit
    under PDK_ROOT as it is now."""
    return _layers(klayout_tech() / "tech" / "sg13g2.lyp")


@functools.lru_cache(maxsize=None)
def _layers(lyp: Path) -> dict[str, tuple[int, int]]:
    import xml.etree.ElementTree as ET
    out: dict[str, tuple[int, int]] = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        lay, dt = source.split("@")[0].strip().split("/")
        out[name.strip()] = (int(lay), int(dt))
    if not out:
        raise ValueError(f"no layer read from the kit's layer properties {lyp}")
    return out


def layer(name: str) -> tuple[int, int]:
    """(GDS layer, datatype) of a kit layer by its name and purpose, e.g. layer('Metal1.pin') -> (8, 2)."""
    m = layers()
    if name not in m:
        raise KeyError(f"layer {name} is not in the kit's layer map")
    return m[name]
