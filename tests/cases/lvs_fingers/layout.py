"""Test case: lvs_fingers layout generator (an LVS test case): one NMOS drawn as two parallel fingers on one Activ.

Along x: source contacts, gate, drain contacts, gate, source contacts. Both source columns' Metal1 runs
down into the VSS rail; the drain column's Metal1 strip is the Y pin; the two gates are joined by one
poly bar above the Activ, which carries the A contact and its Metal1 pad (the A pin). A p-tap strip in
the VSS rail ties the substrate. Rule values by rule name from the kit's rule table, row numbers from
the slice template.
"""
from __future__ import annotations

from shwing import pdk, template
from shwing.layout import Drawing, contacts, r, rail_and_tap

T = template.value
R = pdk.rule


def generate(p: dict) -> Drawing:
    sites, w, l, nf = int(p["sites"]), float(p["w"]), float(p["l"]), int(p["fingers"])
    if l < R("Gat_a"):
        raise ValueError(f"L {l} below Gat.a")
    if w > T("nmos_y1_max") - T("nmos_y0"):
        raise ValueError("finger wider than the slice's NMOS row")
    if nf != 2:
        raise ValueError("drawn for two fingers (a source column at each end, the drain between)")
    d = Drawing("lvs_fingers", r(sites * T("site_w")), T("row_h"))
    rail_and_tap(d, sites, "VSS")
    ca, cb, cc, cf, m1c1 = R("Cnt_a"), R("Cnt_b"), R("Cnt_c"), R("Cnt_f"), R("M1_c1")
    y0, y1 = T("nmos_y0"), r(T("nmos_y0") + w)
    xa0 = T("edge_act")
    cols, gates = [], []
    x = r(xa0 + cc)                               # Cnt.c: Activ encloses the contact
    for k in range(nf + 1):
        cols.append(x)
        if k < nf:
            gates.append((r(x + ca + cf), r(x + ca + cf + l)))     # Cnt.f: contact to gate
            x = r(x + ca + cf + l + cf)
    xa1 = r(cols[-1] + ca + cc)
    if xa1 > d.width - T("edge_act"):
        raise ValueError("fingers wider than the cell")
    d.add("ndiff", xa0, y0, xa1, y1)
    for k, x in enumerate(cols):
        cuts = contacts(x, r(x + ca), r(y0 + cc), r(y1 - cc), ca, cb)
        for c in cuts:
            d.add("ndiffc", *c)
        lo, hi = min(c[1] for c in cuts), max(c[3] for c in cuts)
        if k % 2 == 0:                            # source: Metal1 down into the VSS rail
            d.add("m1", x, 0.0, r(x + ca), r(hi + m1c1))
        else:                                     # drain: the Y pin
            d.add("m1", x, r(lo - m1c1), r(x + ca), r(hi + m1c1))
            d.pin("Y", "m1", x, r(lo - m1c1), r(x + ca), r(hi + m1c1), "output")
    # Gates: each rises past the Activ (Gat.c below it) into one poly bar that joins them; the bar
    # keeps Gat.d from the Activ and carries the A contact over the drain column, Cnt.e from the Activ
    # and M1.b above the drain strip's Metal1.
    pad = R("Cnt_d")
    ym = r(y1 - cc + m1c1 + R("M1_b"))            # bottom of A's Metal1 pad
    yc0 = max(r(y1 + R("Cnt_e")), ym)
    yb0 = r(yc0 - pad)
    if yb0 < r(y1 + R("Gat_d")):
        raise ValueError("poly bar closer to the Activ than Gat.d")
    for g0, g1 in gates:
        d.add("poly", g0, r(y0 - R("Gat_c")), g1, yb0)
    d.add("poly", gates[0][0], yb0, gates[-1][1], r(yc0 + ca + pad))
    xc = cols[1]
    d.add("polycont", xc, yc0, r(xc + ca), r(yc0 + ca))
    x0, x1 = r(xc - m1c1), r(xc + ca + m1c1)
    top = max(r(yc0 + ca), template.snap_up(ym + R("M1_d") / (x1 - x0)))
    d.add("m1", x0, ym, x1, top)
    d.pin("A", "m1", x0, ym, x1, top, "input")
    return d
