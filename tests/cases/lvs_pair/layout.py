"""Test case: lvs_pair layout generator (an LVS test case): an NMOS differential pair on one Activ strip.

Along x: outp drain contacts, gate inp, the shared tail source contacts, gate inn, outn drain contacts.
Each gate rises past the Activ to a poly contact with its own Metal1 pad (the inp and inn pins); each
contact column carries a Metal1 strip (the outp, tail and outn pins). A VSS rail on Metal1 with a
p-tap strip (one contact a site) ties the substrate, the devices' bulk. The two halves are mirror
images, so neither device can be told from the other but by its nets. Rule values by rule name from
the kit's rule table, row numbers from the slice template.
"""
from __future__ import annotations

from shwing import pdk, template
from shwing.layout import Drawing, contacts, r, rail_and_tap

T = template.value
R = pdk.rule


def gate_contact(d: Drawing, name: str, xg0: float, xg1: float, y_act: float) -> None:
    """A poly pad with one contact above the Activ, centred on the gate xg0..xg1, and its Metal1 pin."""
    ca, m1c1 = R("Cnt_a"), R("M1_c1")
    xc = r((xg0 + xg1) / 2 - ca / 2)
    # Metal1 pad: M1.b above the contact columns' strips (which end M1.c1 past a contact that keeps
    # Cnt.c inside the Activ), M1.c1 left and right of the contact, M1.d area.
    y0 = r(y_act - R("Cnt_c") + m1c1 + R("M1_b"))
    yc0 = max(r(y_act + R("Cnt_e")), y0)          # Cnt.e: contact on GatPoly to Activ
    pad = R("Cnt_d")                              # Cnt.d: GatPoly encloses the contact
    if r(yc0 - pad) < r(y_act + R("Gat_d")):
        raise ValueError("gate contact's poly pad closer to the Activ than Gat.d")
    d.add("poly", r(xc - pad), r(yc0 - pad), r(xc + ca + pad), r(yc0 + ca + pad))
    d.add("polycont", xc, yc0, r(xc + ca), r(yc0 + ca))
    x0, x1 = r(xc - m1c1), r(xc + ca + m1c1)
    y1 = max(r(yc0 + ca), template.snap_up(y0 + R("M1_d") / (x1 - x0)))
    d.add("m1", x0, y0, x1, y1)
    d.pin(name, "m1", x0, y0, x1, y1, "input")


def generate(p: dict) -> Drawing:
    sites, w, l = int(p["sites"]), float(p["w"]), float(p["l"])
    if l < R("Gat_a"):
        raise ValueError(f"L {l} below Gat.a")
    if w > T("nmos_y1_max") - T("nmos_y0"):
        raise ValueError("device wider than the slice's NMOS row")
    d = Drawing("lvs_pair", r(sites * T("site_w")), T("row_h"))
    rail_and_tap(d, sites, "VSS")
    ca, cb, cc, cf, m1c1 = R("Cnt_a"), R("Cnt_b"), R("Cnt_c"), R("Cnt_f"), R("M1_c1")
    y0, y1 = T("nmos_y0"), r(T("nmos_y0") + w)
    # Columns along x: contacts, gate, contacts, gate, contacts (Cnt.c, Cnt.f).
    xa0 = T("edge_act")
    cols, gates = [], []
    x = r(xa0 + cc)
    for k in range(3):
        cols.append(x)
        if k < 2:
            gates.append((r(x + ca + cf), r(x + ca + cf + l)))
            x = r(x + ca + cf + l + cf)
    xa1 = r(cols[-1] + ca + cc)
    if xa1 > d.width - T("edge_act"):
        raise ValueError("pair wider than the cell")
    d.add("ndiff", xa0, y0, xa1, y1)
    for name, x in zip(("outp", "tail", "outn"), cols):
        cuts = contacts(x, r(x + ca), r(y0 + cc), r(y1 - cc), ca, cb)
        for c in cuts:
            d.add("ndiffc", *c)
        lo, hi = min(c[1] for c in cuts), max(c[3] for c in cuts)
        d.add("m1", x, r(lo - m1c1), r(x + ca), r(hi + m1c1))
        d.pin(name, "m1", x, r(lo - m1c1), r(x + ca), r(hi + m1c1), "output" if name != "tail" else "inout")
    pads = [r((g0 + g1) / 2 - ca / 2 - R("Cnt_d")) for g0, g1 in gates]
    if r(pads[1] - pads[0] - ca - 2 * R("Cnt_d")) < R("Gat_b"):
        raise ValueError("the two gates' poly pads closer than Gat.b")
    for name, (g0, g1) in zip(("inp", "inn"), gates):
        d.add("poly", g0, r(y0 - R("Gat_c")), g1, r(y1 + R("Cnt_e")))
        gate_contact(d, name, g0, g1, y1)
    return d
