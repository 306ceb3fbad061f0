"""ls_inv layout generator: a pure function of the parameters in cell.toml.

One NMOS and one PMOS, single finger each, on one vertical gate; sources strapped to the rails,
drains joined by the Y strap on the right-hand pin track (the drain contacts centred on it), A brought
out on a poly contact under the left-hand pin track, between the source straps. The pin tracks are the
kit technology LEF's Metal2 tracks inside the cell (SPEC 3.1a, template.pin_tracks). Every number comes
from the slice template (shwing.template) or from the kit's rule table by rule name.
"""
from __future__ import annotations

from shwing import pdk, template
from shwing.layout import Drawing, contacts, r, rails_and_taps

T = template.value
R = pdk.rule


def generate(p: dict) -> Drawing:
    sites, wn, wp, l = int(p["sites"]), float(p["wn"]), float(p["wp"]), float(p["l"])
    if l < R("Gat_a"):
        raise ValueError(f"L {l} below Gat.a")
    if wn > T("nmos_y1_max") - T("nmos_y0") or wp > T("pmos_y1") - T("pmos_y0"):
        raise ValueError("device wider than the slice's device row: add fingers")
    d = Drawing("ls_inv", r(sites * T("site_w")), T("row_h"))
    rails_and_taps(d, sites)
    ca, cb, cc, cf = R("Cnt_a"), R("Cnt_b"), R("Cnt_c"), R("Cnt_f")
    m1c1 = R("M1_c1")
    tracks = template.pin_tracks(sites)
    if len(tracks) < 2:
        raise ValueError(f"{sites} sites hold {len(tracks)} pin tracks inside the cell; A and Y need two")
    xa_track, y_track = tracks[0], tracks[-1]

    # Columns along x, from the drain contacts centred on Y's track leftwards: gate, source contacts.
    xd0 = r(y_track - ca / 2)
    xg1 = r(xd0 - cf)                    # Cnt.f: contact to gate
    xg0 = r(xg1 - l)
    xs0 = r(xg0 - cf - ca)
    xa0 = r(xs0 - cc)                    # Cnt.c: Activ encloses the contact
    xa1 = r(xd0 + ca + cc)
    if xa0 < T("edge_act") or xa1 > d.width - T("edge_act"):
        raise ValueError("the devices do not fit between the cell's sides (edge_act)")
    rows = {"n": (T("nmos_y0"), r(T("nmos_y0") + wn), "ndiff", "ndiffc", 0.0),
            "p": (T("pmos_y0"), r(T("pmos_y0") + wp), "pdiff", "pdiffc", d.height)}
    drain_cuts = []
    for kind, (y0, y1, diff, cut, rail_y) in rows.items():
        d.add(diff, xa0, y0, xa1, y1)
        for x in (xs0, xd0):
            for (cx0, cy0, cx1, cy1) in contacts(x, r(x + ca), r(y0 + cc), r(y1 - cc), ca, cb):
                d.add(cut, cx0, cy0, cx1, cy1)
                if x == xd0:
                    drain_cuts.append((cy0, cy1))
        # Source strap to the rail (M1.c1 over the contacts along the strap, M1 kept off the edge).
        src = contacts(xs0, r(xs0 + ca), r(y0 + cc), r(y1 - cc), ca, cb)
        lo, hi = min(c[1] for c in src), max(c[3] for c in src)
        if rail_y == 0.0:
            d.add("m1", T("edge_m1"), 0.0, r(xs0 + ca + m1c1), r(hi + m1c1))
        else:
            d.add("m1", T("edge_m1"), r(lo - m1c1), r(xs0 + ca + m1c1), rail_y)
    # Gate: one poly line over both devices, Gat.c past each Activ.
    ny0, ny1 = rows["n"][0], rows["n"][1]
    py0, py1 = rows["p"][0], rows["p"][1]
    d.add("poly", xg0, r(ny0 - R("Gat_c")), xg1, r(py1 + R("Gat_c")))
    # Input A: poly strip from a poly contact on the first pin track, midway between rows, to the gate.
    yc = template.snap_down((ny1 + py0) / 2)
    pc0 = r(xa_track - ca / 2)
    pad = R("Cnt_d")                      # GatPoly enclosure of Cont
    d.add("poly", r(pc0 - pad), r(yc - ca / 2 - pad), xg1, r(yc + ca / 2 + pad))
    d.add("polycont", pc0, r(yc - ca / 2), r(pc0 + ca), r(yc + ca / 2))
    # A's Metal1: M1.c1 round the contact, Via1 room on the track, M1.d area.
    ax0 = min(r(pc0 - m1c1), r(xa_track - T("pin_via_w") / 2))
    ax1 = max(r(pc0 + ca + m1c1), r(xa_track + T("pin_via_w") / 2))
    need_h = template.snap_up(R("M1_d") / (ax1 - ax0))
    ah = max(need_h, r(ca + 2 * m1c1))
    ay0 = template.snap_down(yc - ah / 2)
    d.add("m1", ax0, ay0, ax1, r(ay0 + ah))
    d.pin("A", "m1", ax0, ay0, ax1, r(ay0 + ah), "input")
    # Output Y: the drain strap, covering its pin track with Via1 room.
    yx0 = min(xd0, r(y_track - T("pin_via_w") / 2))
    yx1 = max(r(xd0 + ca), r(y_track + T("pin_via_w") / 2))
    yy0 = r(min(c[0] for c in drain_cuts) - m1c1)
    yy1 = r(max(c[1] for c in drain_cuts) + m1c1)
    d.add("m1", yx0, yy0, yx1, yy1)
    d.pin("Y", "m1", yx0, yy0, yx1, yy1, "output")
    return d
