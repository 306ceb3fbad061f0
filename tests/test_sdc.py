"""The routed block's constraints and corner settings against SPEC 2 and 2.7, without running the flow.

- the SDC as OpenSTA reads it (its write_sdc output): clock period, input and output delays, derates,
  max transition;
- the flow's resolved settings (`make print-VAR` of OpenROAD-flow-scripts): the two corners and each
  corner's Liberty pair;
- each corner's RC as written for the flow: typ the platform's setRC.tcl as it is, slow scaled by the
  process specification's max/target, recomputed here from the specification's numbers.
The expected values are written here from SPEC 2 / 2.7 and the process specification, not taken from
shwing.gates.block; any difference fails.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import apply_patch
from shwing import ROOT, pdk
from shwing.gates import block

CASES = ROOT / "tests" / "cases"

# SPEC 2.7
PERIOD = 2.0            # ns: 500 MHz
IO_DELAY = 0.2 * PERIOD
DERATE = {"early": 0.95, "late": 1.05}
MAX_TRANSITION = 0.5    # ns
INPUTS = ["d[0]", "d[1]", "d[2]", "d[3]", "rst_n"]
OUTPUTS = ["q[0]", "q[1]", "q[2]", "q[3]"]

# SPEC 2, table: corner -> kit Liberty, Shwing Liberty
PAIRS = {"typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "shwing_typ_1p20V_25C.lib"),
         "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "shwing_slow_1p08V_125C.lib")}

# "SG13G2 Process Specification": Section 2.13 RSMETn (target, max) in mOhm/sq; Section 2.17 area
# capacitances (target, max) in aF/um^2 of the pairs each layer takes part in.
RS = {"Metal1": (110, 135), "Metal2": (88, 103), "Metal3": (88, 103), "Metal4": (88, 103),
      "Metal5": (88, 103)}
CA = {"Metal1": [(59, 69), (37, 43), (68, 82)],            # CAMET1ACT, CAMET1SUB, CAMET1/2
      "Metal2": [(68, 82), (68, 82)],                      # CAMET1/2, CAMET2/3
      "Metal3": [(68, 82), (68, 82)],                      # CAMET2/3, CAMET3/4
      "Metal4": [(68, 82), (68, 82)],                      # CAMET3/4, CAMET4/5
      "Metal5": [(68, 82), (42.5, 49)]}                    # CAMET4/5, CATOPMET1
R_SLOW = {k: mx / t for k, (t, mx) in RS.items()}
C_SLOW = {k: max(mx / t for t, mx in v) for k, v in CA.items()}


def test_sdc_as_read_matches_spec(tmp_path):
    text = block.read_sdc_as_sta(block.FLOW_DIR / "constraint.sdc", block.Views.default(), tmp_path)
    clocks = re.findall(r"^create_clock -name (\S+) -period (\S+) \[get_ports \{(\S+)\}\]$", text, re.M)
    assert len(clocks) == 1
    name, period, port = clocks[0]
    assert port == "clk" and float(period) == pytest.approx(PERIOD, abs=1e-9)
    for kind, ports in (("input", INPUTS), ("output", OUTPUTS)):
        got = re.findall(rf"^set_{kind}_delay (\S+) -clock \[get_clocks \{{(\S+)\}}\] -add_delay "
                         rf"\[get_ports \{{(\S+)\}}\]$", text, re.M)
        assert sorted(p for _, _, p in got) == sorted(ports)
        for value, clk, _ in got:
            assert clk == name and float(value) == pytest.approx(IO_DELAY, abs=1e-9)
    der = dict(re.findall(r"^set_timing_derate -(early|late) (\S+)$", text, re.M))
    assert {k: float(v) for k, v in der.items()} == pytest.approx(DERATE, abs=1e-9)
    assert len(re.findall(r"^set_timing_derate", text, re.M)) == 2
    mt = re.findall(r"^set_max_transition (\S+) \[current_design\]$", text, re.M)
    assert len(mt) == 1 and float(mt[0]) == pytest.approx(MAX_TRANSITION, abs=1e-9)
    # the gate's own reading agrees
    ins, outs = block.verilog_ports(block.FLOW_DIR / "shwing_block.v")
    assert block.sdc_differences(block.parse_sta_sdc(text), ins, outs) == []


def test_changed_clock_period_is_caught(tmp_path):
    shutil.copytree(block.FLOW_DIR, tmp_path / "flow" / "block")
    apply_patch(CASES / "block_sdc_period.patch", tmp_path)
    text = block.read_sdc_as_sta(tmp_path / "flow" / "block" / "constraint.sdc", block.Views.default(),
                                 tmp_path / "sta")
    ins, outs = block.verilog_ports(block.FLOW_DIR / "shwing_block.v")
    diff = block.sdc_differences(block.parse_sta_sdc(text), ins, outs)
    assert any("clock period 2.5" in d for d in diff), diff
    assert any("input_delay" in d for d in diff) and any("output_delay" in d for d in diff), diff


def test_flow_settings_pair_each_corner(tmp_path):
    views = block.Views.default()
    rc = tmp_path / "rc_corners.tcl"
    s = block.flow_settings(tmp_path / "work", views, rc)
    assert s["CORNERS"] == ["typ", "slow"]
    kit = pdk.stdcell() / "lib"
    for corner, (kit_lib, our_lib) in PAIRS.items():
        assert s[f"{corner.upper()}_LIB_FILES"] == [str(kit / kit_lib), str(ROOT / "views" / "lib" / our_lib)]
    assert s["LIB_FILES"] == s["TYP_LIB_FILES"]
    assert s["LAYER_PARASITICS_FILE"] == [str(rc)]
    assert sorted(s["FILL_CELLS"]) == ["sg13g2_fill_1", "sg13g2_fill_2"]
    assert block.settings_differences(s, views, rc) == []


def _setrc(text: str) -> dict[str, tuple]:
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^(set_layer_rc|set_wire_rc)\s+(.*)$", ln.strip())
        if not m:
            continue
        tok = m.group(2).split()
        corner = tok[tok.index("-corner") + 1] if "-corner" in tok else None
        if "-layer" in tok or "-via" in tok:
            key = tok[tok.index("-layer") + 1] if "-layer" in tok else "via " + tok[tok.index("-via") + 1]
        else:
            key = "wire " + ("signal" if "-signal" in tok else "clock")
        r = float(tok[tok.index("-resistance") + 1]) if "-resistance" in tok else None
        c = float(tok[tok.index("-capacitance") + 1]) if "-capacitance" in tok else None
        out[(corner, key)] = (r, c)
    return out


def test_corner_rc_typical_and_maximum():
    platform = Path(block.flow_home()) / "platforms" / "ihp-sg13g2" / "setRC.tcl"
    typical = {k: v for (_, k), v in _setrc(platform.read_text()).items()}
    tcl, _ = block.rc_corners_tcl(platform.read_text(), block.load_rc_table())
    got = _setrc(tcl)
    assert {k for k in got} == {(c, k) for c in ("typ", "slow") for k in typical}
    wire_r = max(R_SLOW[m] for m in ("Metal2", "Metal3", "Metal4", "Metal5"))
    wire_c = max(C_SLOW[m] for m in ("Metal2", "Metal3", "Metal4", "Metal5"))
    def same(a: tuple, b: tuple) -> bool:
        return all((x is None and y is None) or (x is not None and y is not None
                                                 and abs(x - y) <= 1e-6 * abs(y)) for x, y in zip(a, b))

    for key, (r, c) in typical.items():
        assert same(got[("typ", key)], (r, c)), key
        if key in RS:
            fr, fc = R_SLOW[key], C_SLOW[key]
        elif key.startswith("wire"):
            fr, fc = wire_r, wire_c
        else:                               # vias: not a sheet resistance or area capacitance
            fr, fc = 1.0, 1.0
        want = (None if r is None else r * fr, None if c is None else c * fc)
        assert same(got[("slow", key)], want), (key, got[("slow", key)], want)
