"""Exact cut sizes: a KLayout script, run as

    klayout -b -r cutsize.py -rd input=F.gds -rd topcell=T -rd rules=RULES.json -rd report=R.json

It reads everything it checks against from RULES.json, which shwing.gates.cutsize writes from the kit's
rule table and layer map; it retypes no rule value and no layer number. For each cut layer listed there it
takes every shape under the top cell, flattened through all instances and merged (the mask as drawn), and
checks each merged cut:

- a cut of a layer without a bar rule passes only as a rectangle exactly size x size;
- a cut of the layer with bar rules (Cont) passes as a square exactly size x size, or as a rectangle of
  exactly the bar width across and at least the bar length along. A square of another size breaks the
  size rule; a non-square rectangle shorter than the bar length is neither, and breaks the size rule and
  the bar length rule (and the bar width rule if its short side is not the bar width); a longer one breaks
  the bar width rule if its short side is not the bar width. A shape that is not a rectangle breaks the
  bar width rule: this script reads a bar's width only as a rectangle's short side.

Sizes are compared exactly, in database units. It writes R.json: each layer with its count of cuts
checked and of bad cuts, each bad cut with its layer, the rules it breaks, its bounding box size and
centre in µm, and, last, an end marker. Any error (an unreadable layout, a missing top cell, a rule value
off the database grid) stops the script with an exception, so KLayout exits non-zero and no report is
written.
"""
import json

import pya

END = "shwing cutsize report end"
FORMAT = "shwing-cutsize-report 1"
RULES_FORMAT = "shwing-cutsize-rules 1"


def _arg(name):
    value = globals().get(name)
    if not isinstance(value, str) or not value:
        raise RuntimeError(f"missing command-line variable: -rd {name}=...")
    return value


def _dbu_units(value_um, dbu, what):
    units = value_um / dbu
    n = int(round(units))
    if abs(units - n) > 1e-6:
        raise RuntimeError(f"{what} = {value_um} µm is not a whole number of database units ({dbu} µm)")
    return n


def _bad_cut(poly, rule, size, bar):
    """The rules one merged cut breaks (an empty list for a good cut). size and bar's width and length
    are in database units."""
    box = poly.bbox()
    w, h = box.width(), box.height()
    rect = poly.is_box()
    if bar is None:
        return [] if rect and w == size and h == size else [rule]
    if not rect:
        return [bar["width_rule"]]
    if w == h:
        return [] if w == size else [rule]
    short, long_ = min(w, h), max(w, h)
    broken = []
    if long_ < bar["length"]:
        broken += [rule, bar["length_rule"]]
    if short != bar["width"]:
        broken.append(bar["width_rule"])
    return broken


def main():
    gds, top_name, rules_path, report_path = _arg("input"), _arg("topcell"), _arg("rules"), _arg("report")
    with open(rules_path) as f:
        table = json.load(f)
    if table.get("format") != RULES_FORMAT:
        raise RuntimeError(f"{rules_path} is not a cut-size rule file ({RULES_FORMAT})")
    bar = table["bar"]

    layout = pya.Layout()
    layout.read(gds)
    top = layout.cell(top_name)
    if top is None:
        raise RuntimeError(f"top cell {top_name} not in {gds}")
    dbu = layout.dbu

    layers_out, bad_out = [], []
    for spec in table["layers"]:
        lay, dt = spec["gds"]
        index = layout.find_layer(lay, dt)
        region = pya.Region()
        if index is not None:
            region = pya.Region(top.begin_shapes_rec(index))
        merged = region.merged()
        count, nbad = 0, 0
        # the layer's sizes in database units, converted once
        size = _dbu_units(spec["size"], dbu, spec["rule"])
        spec_bar = None
        if spec.get("bar"):
            spec_bar = {"width_rule": bar["width_rule"], "length_rule": bar["length_rule"],
                        "width": _dbu_units(bar["width"], dbu, bar["width_rule"]),
                        "length": _dbu_units(bar["length"], dbu, bar["length_rule"])}
        for poly in merged.each():
            count += 1
            broken = _bad_cut(poly, spec["rule"], size, spec_bar)
            if broken:
                nbad += 1
                box = poly.bbox()
                bad_out.append({
                    "layer": spec["name"],
                    "rules": broken,
                    "w": round(box.width() * dbu, 6),
                    "h": round(box.height() * dbu, 6),
                    "x": round((box.left + box.right) * dbu / 2, 6),
                    "y": round((box.bottom + box.top) * dbu / 2, 6),
                    "rectangle": bool(poly.is_box()),
                })
        layers_out.append({"name": spec["name"], "gds": [lay, dt], "rule": spec["rule"],
                           "size": spec["size"], "cuts": count, "bad": nbad})

    report = {"format": FORMAT, "input": gds, "topcell": top_name, "dbu": dbu,
              "layers": layers_out, "bad": bad_out, "end": END}
    with open(report_path, "w") as f:
        json.dump(report, f, indent=1)
        f.write("\n")


main()
