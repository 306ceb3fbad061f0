"""The routed block's constraints and corner settings against SPEC 2 and 2.7, without running the flow.

- the SDC as OpenSTA reads it (its write_sdc output): clock period, input and output delays, derates,
  max transition;
- the flow's resolved settings (`make print-VAR` of OpenROAD-flow-scripts): the two corners and each
  corner's Liberty pair;
- each corner's RC as written for the flow: typ the platform's setRC.tcl as it is, slow scaled by the
  process specification's max/target, recomputed here from the specification's numbers.
The expected values are written here from SPEC 2 / 2.7 and the process specification, not taken from
shwing.gates.block; any difference fails. Each term has a damaged copy (tests/cases/block_sdc_*,
block_config_*, block_rc_*) that the gate's own functions must refuse, naming the term; the gate's
numeric tolerances are tried on each side with synthetic inputs:
- SDC numbers: 0.5e-6 (OpenSTA's write_sdc writes 6 decimals: a difference of 1e-6 fails, 0.4e-6 passes);
- rc_corners.toml's slow factors against max/target: 1e-6 (2e-6 off fails, 0.5e-6 off passes).
Neither tolerance is written in SPEC 2.7; both are the gate's.
The SDC commands added to, taken from or moved in a synthetic write_sdc text are planted by
tests/cases/sdc_text_damage.py on a copy of that text; a slow factor set on each side of the tolerance by
tests/cases/block_rc_factor.py on a copy of rc_corners.toml.
"""
from __future__ import annotations

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import apply_patch, run_case
from shwing import ROOT, pdk, rc
from shwing.gates import block

CASES = ROOT / "tests" / "cases"

# SPEC 2.7
PERIOD = 2.0            # ns: 500 MHz
IO_DELAY = 0.2 * PERIOD
DERATE = {"early": 0.95, "late": 1.05}
MAX_TRANSITION = 0.5    # ns
INPUTS = ["d[0]", "d[1]", "d[2]", "d[3]", "rst_n"]
OUTPUTS = ["q[0]", "q[1]", "q[2]", "q[3]"]

# SPEC 2, table: corner -> kit Liberty, Shwing Liberty; and its interconnect RC
PAIRS = {"typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "shwing_typ_1p20V_25C.lib"),
         "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "shwing_slow_1p08V_125C.lib")}
RC = {"typ": "typical", "slow": "maximum"}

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
    # nothing else is set: every command line is one of the above
    cmds = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    assert len(cmds) == 1 + 1 + len(INPUTS) + len(OUTPUTS) + 2 + 1, cmds
    # the gate's own reading agrees, and the synthetic text below reads as the real one
    ins, outs = block.verilog_ports(block.FLOW_DIR / "shwing_block.v")
    assert block.sdc_differences(block.parse_sta_sdc(text), ins, outs) == []
    assert block.parse_sta_sdc(text) == block.parse_sta_sdc(_written())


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
    assert s["MAKE_TRACKS"] == [str(tmp_path / "make_tracks.tcl")]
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


# ------------------------------------------------------------------ damaged copies of flow/block

def _flow_copy(tmp_path: Path, patch: str | None = None) -> Path:
    """A copy of flow/block in tmp_path/flow/block, with a damage patch applied."""
    dst = tmp_path / "flow" / "block"
    shutil.copytree(block.FLOW_DIR, dst)
    if patch:
        apply_patch(CASES / patch, tmp_path)
    return dst


def _sdc_diff(tmp_path: Path, patch: str) -> list[str]:
    """The gate's differences for a damaged copy of the SDC, read by OpenSTA as the gate reads it."""
    copy = _flow_copy(tmp_path, patch)
    text = block.read_sdc_as_sta(copy / "constraint.sdc", block.Views.default(), tmp_path / "sta")
    return block.sdc_differences(block.parse_sta_sdc(text), INPUTS, OUTPUTS)


def test_changed_clock_period_is_caught(tmp_path):
    diff = _sdc_diff(tmp_path, "block_sdc_period.patch")
    assert any("clock period 2.5" in d for d in diff), diff
    assert any("input_delay" in d for d in diff) and any("output_delay" in d for d in diff), diff


def test_changed_input_delay_is_caught(tmp_path):
    diff = _sdc_diff(tmp_path, "block_sdc_input_delay.patch")
    assert len(diff) == len(INPUTS), diff
    for port in INPUTS:
        assert any(d.startswith(f"input_delay {port}: 0.5 ns") for d in diff), (port, diff)
    assert not any("output_delay" in d for d in diff), diff


def test_output_delay_on_one_port_is_caught(tmp_path):
    diff = _sdc_diff(tmp_path, "block_sdc_output_delay_one_port.patch")
    assert len(diff) == 1 and diff[0].startswith("output_delay q[2]: 0.5 ns"), diff


@pytest.mark.parametrize("patch, term", [
    ("block_sdc_derate_early.patch", "timing derate early 0.9,"),
    ("block_sdc_derate_late.patch", "timing derate late 1.1,"),
    ("block_sdc_max_transition.patch", "max transition {'design': 0.6}"),
    ("block_sdc_max_capacitance.patch", "set_max_capacitance 0.2"),
])
def test_changed_sdc_term_is_caught(tmp_path, patch, term):
    diff = _sdc_diff(tmp_path, patch)
    assert len(diff) == 1 and term in diff[0], diff


# ------------------------------------------------------------------ SDC tolerance, synthetic

def _written(period=PERIOD, inputs=None, outputs=None, early=DERATE["early"], late=DERATE["late"],
             max_tr=MAX_TRANSITION) -> str:
    """Text in the form of OpenSTA's write_sdc output (as sdc_check.tcl writes it), but with 7 decimals,
    so that the gate's tolerance is tried rather than write_sdc's rounding."""
    inputs = {p: IO_DELAY for p in INPUTS} | (inputs or {})
    outputs = {p: IO_DELAY for p in OUTPUTS} | (outputs or {})
    f = lambda v: format(v, ".7f")
    lines = ["#" * 79, "# Created by write_sdc", "#" * 79, "current_design shwing_block",
             f"create_clock -name core_clock -period {f(period)} [get_ports {{clk}}]"]
    for kind, ports in (("input", inputs), ("output", outputs)):
        lines += [f"set_{kind}_delay {f(v)} -clock [get_clocks {{core_clock}}] -add_delay [get_ports {{{p}}}]"
                  for p, v in ports.items()]
    lines += [f"set_timing_derate -early {f(early)}", f"set_timing_derate -late {f(late)}",
              f"set_max_transition {f(max_tr)} [current_design]"]
    return "\n".join(lines) + "\n"


def _diff(text: str) -> list[str]:
    return block.sdc_differences(block.parse_sta_sdc(text), INPUTS, OUTPUTS)


def _damaged(tmp_path: Path, mode: str) -> str:
    """A copy of _written()'s text, damaged by tests/cases/sdc_text_damage.py MODE."""
    copy = tmp_path / f"sdc_{mode}.sdc"
    copy.write_text(_written())
    cp = run_case(CASES / "sdc_text_damage.py", copy, mode)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return copy.read_text()


def test_synthetic_sdc_agrees():
    assert _diff(_written()) == []


TERMS = {   # term -> (keyword arguments of _written for an offset d from SPEC 2.7, what the difference names)
    "period": (lambda d: {"period": PERIOD + d}, "clock period"),
    "input delay": (lambda d: {"inputs": {"d[1]": IO_DELAY + d}}, "input_delay d[1]:"),
    "output delay": (lambda d: {"outputs": {"q[3]": IO_DELAY + d}}, "output_delay q[3]:"),
    "derate early": (lambda d: {"early": DERATE["early"] + d}, "timing derate early"),
    "derate late": (lambda d: {"late": DERATE["late"] + d}, "timing derate late"),
    "max transition": (lambda d: {"max_tr": MAX_TRANSITION + d}, "max transition"),
}


@pytest.mark.parametrize("term", list(TERMS))
@pytest.mark.parametrize("sign", [1, -1])
def test_sdc_tolerance_each_side(term, sign):
    """One unit of write_sdc's last decimal (1e-6) off fails, naming the term; 0.4e-6 off passes."""
    kw, name = TERMS[term]
    past = _diff(_written(**kw(sign * 1e-6)))
    assert len(past) == 1 and name in past[0], past
    assert _diff(_written(**kw(sign * 0.4e-6))) == []


@pytest.mark.parametrize("mode, name", [
    ("max_capacitance_design", "set_max_capacitance 0.200000 [current_design]"),
    ("max_capacitance_port", "set_max_capacitance 0.100000 [get_ports {q[1]}]"),
    ("max_fanout", "set_max_fanout"),
    ("load", "set_load"),
    ("max_transition_port", "set_max_transition 0.300000 [get_ports"),
    ("derate_cell_delay", "set_timing_derate -cell_delay"),
    ("derate_early_again", "sets derate early again"),
    ("input_transition", "set_input_transition"),
    ("clock_uncertainty", "set_clock_uncertainty"),
])
def test_sdc_command_not_in_spec_is_a_difference(tmp_path, mode, name):
    diff = _diff(_damaged(tmp_path, mode))
    assert len(diff) == 1 and name in diff[0], diff


def test_missing_sdc_terms_are_differences(tmp_path):
    text = _damaged(tmp_path, "drop_terms")
    diff = _diff(text)
    assert any(d.startswith("timing derate late None") for d in diff), diff
    assert any(d.startswith("max transition {}") for d in diff), diff
    assert "output_delay missing on ['q[0]']" in diff, diff
    assert len(diff) == 3, diff


def test_clock_on_another_port_and_a_missing_input_delay(tmp_path):
    diff = _diff(_damaged(tmp_path, "clock_on_d0"))
    assert diff == ["clock core_clock on port d[0], not clk"], diff
    diff = _diff(_damaged(tmp_path, "drop_rst_n_input_delay"))
    assert diff == ["input_delay missing on ['rst_n']"], diff
    diff = _diff(_damaged(tmp_path, "input_delay_on_clk"))
    assert diff == ["input_delay on ['clk'], not non-clock inputs"], diff


# ------------------------------------------------------------------ flow settings, damaged copies

def _settings(tmp_path: Path, patch: str | None) -> tuple[dict, list[str]]:
    copy = _flow_copy(tmp_path, patch)
    views = block.Views.default()
    rc = tmp_path / "rc_corners.tcl"
    s = block.flow_settings(tmp_path / "work", views, rc, flow_dir=copy)
    return s, block.settings_differences(s, views, rc, flow_dir=copy)


def _spec_pair(corner: str) -> list[str]:
    kit_lib, our_lib = PAIRS[corner]
    return [str(pdk.stdcell() / "lib" / kit_lib), str(ROOT / "views" / "lib" / our_lib)]


def test_flow_settings_of_a_copy_agree(tmp_path):
    s, diff = _settings(tmp_path, None)
    assert diff == []
    assert s["SLOW_LIB_FILES"] == _spec_pair("slow") and s["TYP_LIB_FILES"] == _spec_pair("typ")
    assert s["LAYER_PARASITICS_FILE"] == [str(tmp_path / "rc_corners.tcl")]


@pytest.mark.parametrize("patch, wrong", [
    ("block_config_slow_kit_typ.patch", 0),     # the kit's file of the slow pair is the typ one
    ("block_config_slow_ours_typ.patch", 1),    # Shwing's file of the slow pair is the typ one
])
def test_slow_corner_reading_typ_liberty_is_caught(tmp_path, patch, wrong):
    s, diff = _settings(tmp_path, patch)
    want = _spec_pair("slow")
    typ = _spec_pair("typ")
    assert s["SLOW_LIB_FILES"][wrong] == typ[wrong] and s["SLOW_LIB_FILES"] != want
    assert len(diff) == 1 and diff[0].startswith("SLOW_LIB_FILES") and PAIRS["typ"][wrong] in diff[0], diff


def test_parasitics_file_not_the_corner_rc_is_caught(tmp_path):
    s, diff = _settings(tmp_path, "block_config_rc_file.patch")
    assert s["LAYER_PARASITICS_FILE"] != [str(tmp_path / "rc_corners.tcl")]
    assert s["LAYER_PARASITICS_FILE"][0].endswith("setRC.tcl")
    assert len(diff) == 1 and diff[0].startswith("LAYER_PARASITICS_FILE"), diff


def test_platform_tracks_in_place_of_the_lefs_are_caught(tmp_path):
    """MAKE_TRACKS forced to the platform's make_tracks.tcl (SPEC 3.1a): the settings name it, only it."""
    s, diff = _settings(tmp_path, "block_config_make_tracks.patch")
    assert s["MAKE_TRACKS"][0].endswith("platforms/ihp-sg13g2/make_tracks.tcl")
    assert len(diff) == 1 and diff[0].startswith("MAKE_TRACKS"), diff


def test_flow_reading_another_sdc_is_caught(tmp_path):
    s, diff = _settings(tmp_path, "block_config_sdc_file.patch")
    assert s["SDC_FILE"] != [str(tmp_path / "flow" / "block" / "constraint.sdc")]
    assert len(diff) == 1 and diff[0].startswith("SDC_FILE") and "gcd" in diff[0], diff


# ------------------------------------------------------------------ RC table

def test_rc_table_pairs_each_corner_as_spec_2():
    table = block.load_rc_table()
    assert sorted(table["corner"]) == sorted(PAIRS)
    for c, (kit_lib, our_lib) in PAIRS.items():
        assert table["corner"][c] == {"liberty_kit": kit_lib, "liberty_ours": our_lib, "rc": RC[c]}


def _rc_error(path: Path, match: str) -> str:
    """The RC table check's refusal of `path`, which must hold the text `match`."""
    with pytest.raises(rc.TableError, match=re.escape(match)) as e:
        block.load_rc_table(path)
    return str(e.value)


def test_changed_slow_factor_is_caught(tmp_path):
    copy = _flow_copy(tmp_path, "block_rc_slow_factor.patch")
    msg = _rc_error(copy / "rc_corners.toml", "Metal3.c: table 1.205885 vs max/target")
    assert "Metal3.c" in msg, msg
    assert msg.count(": table ") == 1, msg          # Metal3.c only


def test_slow_paired_with_typical_rc_is_caught(tmp_path):
    copy = _flow_copy(tmp_path, "block_rc_slow_typical.patch")
    msg = _rc_error(copy / "rc_corners.toml", "corner slow: rc 'typical', not 'maximum'")
    assert "corner typ" not in msg, msg


@pytest.mark.parametrize("layer, kind, spec", [
    ("Metal3", "c", C_SLOW["Metal3"]),
    ("Metal1", "r", R_SLOW["Metal1"]),
    ("wire", "r", max(R_SLOW[m] for m in ("Metal2", "Metal3", "Metal4", "Metal5"))),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_slow_factor_tolerance_each_side(tmp_path, layer, kind, spec, sign):
    """A factor 2e-6 off the process specification's max/target fails naming it; 0.5e-6 off passes.
    Each factor is set in a copy of rc_corners.toml by tests/cases/block_rc_factor.py."""
    src = block.FLOW_DIR / "rc_corners.toml"
    before = tomllib.loads(src.read_text())["slow_scale"]
    assert layer in before, layer

    def with_factor(v: float) -> Path:
        path = tmp_path / f"rc_{v:.10f}.toml"
        shutil.copy(src, path)
        cp = run_case(CASES / "block_rc_factor.py", path, layer, kind, f"{v:.10f}")
        assert cp.returncode == 0, cp.stdout + cp.stderr
        after = tomllib.loads(path.read_text())["slow_scale"]
        want = {**before, layer: {**before[layer], kind: float(f"{v:.10f}")}}
        assert after == want, (after, want)          # that factor set, nothing else changed
        return path

    msg = _rc_error(with_factor(spec + sign * 2e-6), f"{layer}.{kind}: table ")
    assert f"{layer}.{kind}:" in msg and msg.count(": table ") == 1, msg
    block.load_rc_table(with_factor(spec + sign * 0.5e-6))
