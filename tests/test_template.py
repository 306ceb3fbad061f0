"""The slice template (SPEC 3.1, 3.2): every number answers to a rule of the kit's rule table, the
slice fits the kit's rows, and the committed table equals the one made now."""
from __future__ import annotations

import re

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
