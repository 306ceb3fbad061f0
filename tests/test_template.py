"""The slice template (SPEC 3.1, 3.2): every number answers to a rule of the kit's rule table, the
slice fits the kit's rows, and the committed table equals the one made now."""
from __future__ import annotations

import re

import pytest

from shwing import pdk, template


def test_committed_table_equals_regenerated():
    assert template.committed_markdown().read_text() == template.markdown_document()


def test_every_entry_names_a_rule_or_kit_file():
    for e in template.table().values():
        assert e.rules, e.name
        for r in e.rules:
            if r.startswith(("LEF ", "kit GDS ")):
                continue
            key = r.replace(".", "_")
            assert key in pdk.rules(), f"{e.name}: {r} is not in the kit's rule table"


def test_slice_fits_kit_rows():
    assert template.value("row_h") == 3.78 and template.value("site_w") == 0.48
    assert template.value("m2_pitch") == template.value("site_w")


def test_device_rows_keep_their_rules():
    T = template.value

    def R(name):                      # a rule value, less a float rounding of the sums below
        return pdk.rule(name) - 1e-9
    assert T("pmos_y0") - T("nwell_y") >= R("NW_c")
    assert T("nwell_y") - T("nmos_y1_max") >= R("NW_d")
    assert T("pmos_y0") - T("psd_y0") >= R("pSD_i") and T("psd_y1") - T("pmos_y1") >= R("pSD_i")
    assert T("nmos_y0") - T("psd_tap_y") >= R("pSD_j")
    assert T("row_h") - T("tap_h") / 2 - T("psd_y1") >= R("pSD_d1")


def test_reserved_metal3_tracks_have_free_neighbours():
    b, s = template.value("m3_bias_track"), template.value("m3_lowswing_track")
    assert abs(b - s) >= 2 and 1 <= b and s <= template.value("m3_tracks") - 2


def test_rule_values_are_read_not_retyped():
    src = re.sub(r"SPEC \d+\.\d+", "", open(template.__file__).read())
    # no bare rule value written into the table's code (only the grid and a half)
    nums = {float(n) for n in re.findall(r"(?<![\w.])\d+\.\d+(?![\w.])", src)}
    assert nums <= {0.005, 0.5}, nums


def test_layer_numbers_are_read_not_retyped():
    """No GDS layer number is written in the code of the modules that read layers (the template, the LEF
    writer and gate, the XOR gate, the abutment array, the DRC engines, the block gate): no tuple of two integer literals, and no find_layer / layer call with
    an integer literal; each reads the kit's layer map by name (shwing.pdk.layer). Docstrings and
    comments are not code and may quote a number as read."""
    import ast

    from shwing import array
    from shwing.gates import block, cutsize, drc, magicdrc, xor
    from shwing.gates import lef as lefgate
    from shwing.views import lef as lefview
    found = []
    for mod in (template, lefgate, lefview, xor, array, drc, block, magicdrc, cutsize):
        tree = ast.parse(open(mod.__file__).read())
        for node in ast.walk(tree):
            if isinstance(node, ast.Tuple) and len(node.elts) == 2 and all(
                    isinstance(e, ast.Constant) and type(e.value) is int for e in node.elts):
                found.append(f"{mod.__name__} line {node.lineno}: tuple of two integers")
            if isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", "")) in (
                    "find_layer", "layer") and node.args and isinstance(node.args[0], ast.Constant) \
                    and type(node.args[0].value) is int:
                found.append(f"{mod.__name__} line {node.lineno}: layer called with a number")
    assert not found, found


def test_kit_row_layers_are_the_kits():
    """The kit-row figures read through the kit's layer map (NWell, the Metal1 rail pin, the two pSD
    bands of sg13g2_inv_1) lie where a row's do: NWell's lower edge inside the row, the rail narrower
    than the row, the p-tap's pSD band below the PMOS half's."""
    row = template._kit_row()
    h = template.value("row_h")
    assert 0 < row["nwell_y"] < h
    assert 0 < row["rail_w"] < h / 2
    assert row["psd_tap_y"] < row["psd_y0"] < row["psd_y1"] < h


def test_a_contact_smaller_than_one_cut_is_refused():
    """Magic's GDS writer puts no cut in a contact area smaller than one cut, so the drawing refuses it:
    one grid step under Cnt.a in x, and in y, is refused; exactly Cnt.a is drawn."""
    from shwing.layout import Drawing
    step = template.GRID
    cnt = pdk.rule("Cnt_a")
    d = Drawing("probe", 2.0, 2.0)
    d.add("ndiffc", 0, 0, cnt, cnt)
    for w, h in ((cnt - step, cnt), (cnt, cnt - step)):
        with pytest.raises(ValueError, match=r"smaller than one cut \(Cnt\.a\)"):
            d.add("ndiffc", 0, 0, round(w, 3), round(h, 3))
    with pytest.raises(ValueError, match=r"V1\.a"):
        d.add("via1", 0, 0, round(pdk.rule("V1_a") - step, 3), 1.0)
