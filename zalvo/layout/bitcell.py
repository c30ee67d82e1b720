"""Our own 8T HV bitcell layout, drawn from the description and the kit's logic rules.

Floor plan (y up; the cell tiles by mirroring in x and y):

    top edge    shared N-well with the cell above: VDD strap (Metal1), NWell tie
    P row       QB | PUR (gate Q) | VDD | PUL (gate QB) | Q          P+ in NWell
    gap         NWell edge; Q and QB gate contacts (the cross-couple)
    D row       QB | PDR (gate Q) | VSS | PDL (gate QB) | Q
    R row       substrate tie .. VSS | RB (gate QB, the PDL poly continued) | RX | RA (RWL) | RBL
    gap         WWL and RWL gate contacts
    WAR strip   QB  | ----------- WWL gate (L along x) ----------- | WBLB
    WAL strip   WBL | -------------------------------------------- | Q
    bottom edge shared with the mirrored cell below

Metal1 is local wiring and the VDD strap, Metal2 runs vertical (WBL, WBLB, RBL, VSS), Metal3 horizontal
(WWL, RWL, VSS). RX has no contact: RB and RA share one diffusion. Every distance below is a kit rule
(by its kit name) or a device size from `Bitcell`; the cell computes its own width and height.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..description import Bitcell
from ..tech import Technology, load_technology
from .draw import Pen, Rules, new_layout, nm, save


def _half(v: int, grid: int = 5) -> int:
    """Half a spacing, rounded up to the grid: what each of two mirrored cells keeps from its edge."""
    return -(-v // (2 * grid)) * grid


def _mid(v: int, grid: int = 5) -> int:
    """Half a length, rounded down to the grid (for centring a shape in a space)."""
    return v // (2 * grid) * grid


@dataclass
class Geometry:
    width: int                 # nm
    height: int                # nm
    rows: dict = field(default_factory=dict)   # row name -> (y0, y1) of its Activ, nm
    labels: dict = field(default_factory=dict)  # port -> (layer, x, y)

    @property
    def area_um2(self) -> float:
        return self.width * self.height * 1e-6


class _Cell:
    """Computes the plan, then draws it; one instance per drawn cell."""

    def __init__(self, pen: Pen, cell: Bitcell, tech: Technology):
        self.p, self.c, self.r = pen, cell, Rules(tech)

    # --------------------------------------------------------------- small helpers
    def contact(self, cx0: int, cy0: int) -> None:
        self.p.box("Cont", cx0, cy0, cx0 + self.r.Cnt_a, cy0 + self.r.Cnt_a)

    def via_pad(self, cx: int, cy: int, level: int, x0: int, y0: int, x1: int, y1: int) -> None:
        """Via<level> centred at (cx, cy); the lower metal pad (x0..y1) is checked to enclose it."""
        r = self.r
        v = r.V1_a if level == 1 else r.Vn_a
        enc, end = (r.V1_c, r.V1_c1) if level == 1 else (r.Vn_c, r.Vn_c1)
        vb = db.Box(cx - v // 2, cy - v // 2, cx - v // 2 + v, cy - v // 2 + v)
        ex = min(vb.left - x0, x1 - vb.right)
        ey = min(vb.bottom - y0, y1 - vb.top)
        if min(ex, ey) < enc or max(ex, ey) < end:
            raise AssertionError(f"via{level} at {(cx, cy)} not enclosed by its pad")
        self.p.box(f"Via{level}", vb.left, vb.bottom, vb.right, vb.top)

    def m1(self, x0, y0, x1, y1):
        return self.p.box("Metal1", x0, y0, x1, y1)

    # --------------------------------------------------------------- the plan
    def draw(self) -> Geometry:
        r, c = self.r, self.c
        C, ca, cg, ce, cp = r.Cnt_a, r.Cnt_c, r.Cnt_f, r.Cnt_e, r.Cnt_d
        sd = ca + C + cg            # end source/drain: Activ edge .. gate
        mid = 2 * cg + C            # shared source/drain between two gates
        gext, gsp, ghv = r.Gat_c, r.Gat_b, r.Gat_b1
        m1s, m1e, m1w = r.M1_b, r.M1_c1, r.M1_a
        m2w, m2s = r.Mn_a, r.Mn_b
        L = {k: nm(getattr(c, k).l) for k in ("pu", "pd", "wax", "rbuf", "rax")}
        W = {k: nm(getattr(c, k).w) for k in ("pu", "pd", "wax", "rbuf", "rax")}

        # ---- x: the write-access strips set the width; the inverter rows start at the same edge
        ax0 = _half(r.Act_b)
        wg0 = ax0 + sd
        wg1 = wg0 + L["wax"]
        gl0 = ax0 + sd                                    # left poly: PUR / PDR (gate Q)
        pur1, pdr1 = gl0 + L["pu"], gl0 + L["pd"]
        pul0 = max(pur1 + mid, pdr1 + gsp)                # right poly P part must clear the left D part
        pul1 = pul0 + L["pu"]
        pdl0 = max(pdr1 + mid, pur1 + gsp)                # right poly: PUL / PDL / RB (gate QB)
        pdl1 = pdl0 + L["pd"]
        if min(pul1, pdl1) - max(pul0, pdl0) < r.Gat_a:
            raise AssertionError("PUL and PDL gates do not overlap in x: the QB poly would break")
        rb1 = pdl0 + L["rbuf"]
        ra0 = rb1 + ghv                                   # RX: uncontacted diffusion between gates
        ra1 = ra0 + L["rax"]
        colL = ax0 + ca                                   # contact x of the left column
        x_rbl = ra1 + cg
        rbl_right = x_rbl + max(C, C // 2 + r.V1_a // 2 + r.V1_c)   # RBL pad with its via
        colR = max(wg1 + cg, rbl_right + m1s)             # right column: the Q track passes the RBL pad
        X = colR + C + ca + _half(r.Act_b)
        self.X = X

        # ---- y: bottom up
        yw0 = _half(gsp) + gext                           # WAL strip; its poly keeps half Gat.b to the edge
        yw1 = yw0 + W["wax"]
        yu0 = yw1 + max(r.Act_b, ghv)                     # WAR strip: its gate is a separate HV gate (Gat.b1)
        yu1 = yu0 + W["wax"]
        # gap for the WWL contact (above the WAX poly) and the RWL contact (below RA)
        pad_stack = ce + C + cp + gsp + gext
        rb_ = yu1 + pad_stack
        wr = max(W["rbuf"], W["rax"])
        rt = rb_ + wr
        db_ = rt + gext + gsp + gext                      # RA endcap to PDL endcap
        dt = db_ + W["pd"]
        gap = max(r.NW_d1 + r.NW_c1, 2 * (ce + C) + m1s)
        pb = dt + gap
        pt = pb + W["pu"]
        Y = pt + max(gext + _half(gsp), m1s + m1w - ca)   # poly endcap vs mirror; P contacts vs strap
        yt = dt + _mid(gap)                                # where both polys change width
        p = self.p

        # ---- wells, implants, oxide, boundary
        p.box("ThickGateOx", 0, 0, X, Y)
        p.box("prBoundary", 0, 0, X, Y)
        p.box("NWell", 0, pb - r.NW_c1, X, Y)
        psd_r = max(pul1 + sd + r.pSD_c, pul1 + r.pSD_i1)
        p.box("pSD", 0, pb - r.pSD_i1, psd_r, Y)

        # ---- Activ
        def row(name, y0, w, x0, x1):
            p.box("Activ", x0, y0, x1, y0 + w)
            self.rows[name] = (y0, y0 + w)
        self.rows = {}
        row("WAL", yw0, W["wax"], ax0, X - ax0)
        row("WAR", yu0, W["wax"], ax0, X - ax0)
        row("D", db_, W["pd"], ax0, pdl1 + sd)
        row("P", pb, W["pu"], ax0, pul1 + sd)
        x_vss = pdr1 + cg                                 # D row and read row share this VSS column
        p.box("Activ", x_vss - ca, rb_, rb1 + _mid(ghv), rb_ + W["rbuf"])
        p.box("Activ", rb1 + _mid(ghv), rb_, ra1 + sd, rb_ + W["rax"])
        self.rows["R"] = (rb_, rt)

        # ---- poly
        top = pt + gext
        p.box("GatPoly", gl0, yt, pur1, top)                    # PUR
        p.box("GatPoly", gl0, db_ - gext, pdr1, yt)             # PDR
        p.box("GatPoly", pul0, yt, pul1, top)                   # PUL
        p.box("GatPoly", pdl0, db_ - gext, pdl1, yt)            # PDL
        p.box("GatPoly", pdl0, rb_ - gext, rb1, db_ - gext)     # RB, the same QB poly
        p.box("GatPoly", ra0, rb_ - gext, ra1, rt + gext)       # RA
        p.box("GatPoly", wg0, yw0 - gext, wg1, yu1 + gext)      # WAL + WAR share the WWL gate

        # ---- contacts on diffusion (x0, y0 of each contact)
        def cy(y0, w):  # contact centred in a row of width w
            return y0 + _mid(w - C)
        pcy, dcy = cy(pb, W["pu"]), cy(db_, W["pd"])
        rcy = cy(rb_, min(W["rbuf"], W["rax"]))
        wlo_cy, wup_cy = yw1 - ca - C, yu1 - ca - C        # at the top of each strip
        x_vdd, x_pq = pur1 + _mid(pul0 - pur1 - C), pul1 + cg
        x_dq = pdl1 + cg
        for x, y in ((colL, pcy), (x_vdd, pcy), (x_pq, pcy),
                     (colL, dcy), (x_vss, dcy), (x_dq, dcy),
                     (x_vss, rcy), (x_rbl, rcy),
                     (colL, wup_cy), (colR, wup_cy), (colL, wlo_cy), (colR, wlo_cy)):
            self.contact(x, y)

        # ---- gate contacts
        qb_col = (colL - m1e, colL + C + m1e)               # QB Metal1 column, left edge
        xq = max(gl0 + cp, qb_col[1] + m1s + m1e)           # Q onto the left poly, in the gap
        if xq + C + cp > pur1:
            raise AssertionError("no room for the Q gate contact on the PUR poly")
        yq = pb - ce - C
        self.contact(xq, yq)
        xqb, yqb = pdl0 + cp, dt + ce                       # QB onto the right poly, in the gap
        self.contact(xqb, yqb)
        if not (yqb + C + cp <= yt <= yq - cp):
            raise AssertionError("the poly width change collides with a gate contact")
        # WWL: a pad on top of the WAX poly; its Metal2 stub must clear the VSS line
        vss_cx = x_vss + C // 2
        wwl_cx = max(vss_cx + m2w + m2s, wg0 + cp + C // 2)
        wwl_cy = yu1 + ce + C // 2
        p.box("GatPoly", wwl_cx - C // 2 - cp, yu1 + gext, wwl_cx + C // 2 + cp, wwl_cy + C // 2 + cp)
        self.contact(wwl_cx - C // 2, wwl_cy - C // 2)
        # RWL: a pad hanging below RA
        rwl_cx = ra0 + _mid(ra1 - ra0)
        rwl_cy = rb_ - ce - C // 2
        p.box("GatPoly", rwl_cx - C // 2 - cp, rwl_cy - C // 2 - cp, rwl_cx + C // 2 + cp, rb_ - gext)
        self.contact(rwl_cx - C // 2, rwl_cy - C // 2)

        # ---- substrate tie (P+ in PWell) left of the read row, and NWell tie right of the P row
        tie_x0 = qb_col[1] + m1s + m1e - ca
        tie_w = max(2 * ca + C, -(-r.area("Act_d") // wr // 5) * 5)
        p.box("Activ", tie_x0, rb_, tie_x0 + tie_w, rb_ + wr)
        tie_cx = tie_x0 + _mid(tie_w - C)
        self.contact(tie_cx, rcy)
        ps0, ps1 = yu1 + r.pSD_j1, db_ - r.pSD_j1
        if ps0 > rb_ - r.pSD_c1 or ps1 < rt + r.pSD_c1 or x_vss - ca - (tie_x0 + tie_w) < r.pSD_d + r.pSD_c1:
            raise AssertionError("no room for the substrate tie's pSD")
        p.box("pSD", tie_x0 - r.pSD_c1, ps0, tie_x0 + tie_w + r.pSD_c1, ps1)
        nt0 = psd_r + r.pSD_d1
        nt1 = nt0 + 2 * ca + C
        if nt1 + _half(r.Act_b) > X:
            raise AssertionError("no room for the NWell tie")
        p.box("Activ", nt0, pb, nt1, Y)
        self.contact(nt0 + ca, pcy)

        # ---- Metal1
        strap0 = Y - m1w
        self.m1(0, strap0, X, Y)                                            # VDD strap
        self.m1(x_vdd - m1e, pcy, x_vdd + C + m1e, Y)
        self.m1(nt0 + ca - m1e, pcy, nt0 + ca + C + m1e, Y)
        self.m1(qb_col[0], wup_cy, qb_col[1], pcy + C)                      # QB column
        self.m1(qb_col[0], yqb, xqb + C + m1e, yqb + C)                     # QB to its gate
        self.m1(xq - m1e, yq, max(x_dq, x_pq) + C + m1e, yq + C)            # Q band to its gate
        self.m1(x_pq - m1e, yq, x_pq + C + m1e, pcy + C)                    # .. up to the P row
        self.m1(x_dq - m1e, dcy, x_dq + C + m1e, yq + C)                    # .. down to the D row
        # Q to the WAL strip: right track, jog in past the WBLB pad, jog back out to the contact
        qr = (colR, colR + C)
        self.m1(x_dq - m1e, dcy, qr[1], dcy + C)
        wblb_pad = self._bl_pad(colR, wup_cy)                               # WBLB contact pad
        wblb_m2 = colR + C // 2
        # RBL line midway between the RWL stub and the WBLB line: less coupling into RBL
        lo, hi = rwl_cx + m2w + m2s, wblb_m2 - m2w - m2s
        rbl_m2 = min(lo + _mid(hi - lo), x_rbl + C // 2) if hi >= lo else hi
        rbl_x0 = min(rbl_m2 - r.V1_a // 2 - r.V1_c, rbl_right - -(-r.area("M1_d") // wr // 5) * 5)
        rbl_pad = (rbl_x0, rb_, rbl_right, rb_ + wr)                         # RBL contact pad
        if rbl_pad[2] + m1s > colR:
            raise AssertionError("no room for the Q track right of the RBL pad")
        qi1 = wblb_pad[0] - m1s
        qi0 = qi1 - m1w
        up0 = wblb_pad[3] + m1s
        if up0 + m1w + m1s > rbl_pad[1]:
            raise AssertionError("no room for the Q jog between the WBLB and RBL pads")
        self.m1(qr[0], up0, qr[1], dcy + C)
        self.m1(qi0, up0, qr[1], up0 + m1w)
        lo1 = wblb_pad[1] - m1s
        self.m1(qi0, lo1 - m1w, qi1, up0 + m1w)
        self.m1(qi0, lo1 - m1w, qr[1], lo1)
        self.m1(qr[0], wlo_cy - m1e, qr[1], lo1)
        # VSS: D row, read row and substrate tie on one column, via to the VSS Metal2 line
        self.m1(x_vss - m1e, rcy, x_vss + C + m1e, dcy + C)
        self.m1(tie_cx - m1e, rcy, x_vss, rcy + C)
        self.via_pad(vss_cx, rt + _mid(db_ - rt), 1, x_vss - m1e, rcy, x_vss + C + m1e, dcy + C)
        # RBL, WBL, WBLB pads with Via1 to their Metal2 lines
        self.m1(*rbl_pad)
        self.via_pad(rbl_m2, rcy + C // 2, 1, *rbl_pad)
        self.via_pad(wblb_m2, wblb_pad[3] - r.V1_c1 - r.V1_a // 2, 1, *wblb_pad)
        wbl_pad = self._bl_pad(colL, wlo_cy)
        wbl_m2 = colL + C // 2
        self.via_pad(wbl_m2, wbl_pad[3] - r.V1_c1 - r.V1_a // 2, 1, *wbl_pad)
        # word line contact pads: Metal1 -> Via1 -> Metal2 stub -> Via2 -> Metal3 line
        wl3 = self._wordline(wwl_cx, wwl_cy, -1)
        rwl3 = self._wordline(rwl_cx, rwl_cy, +1)
        if rwl3[0] - wl3[1] < r.Mn_b:
            raise AssertionError("WWL and RWL Metal3 lines too close")

        # ---- Metal2 vertical lines, Metal3 VSS line
        lines = {"WBL": wbl_m2, "VSS": vss_cx, "RBL": rbl_m2, "WBLB": wblb_m2}
        for x in lines.values():
            p.box("Metal2", x - m2w // 2, 0, x - m2w // 2 + m2w, Y)
        # VSS on Metal3 too, so every column's VSS line joins its row neighbours' (1.5x minimum width)
        vss3 = (rwl3[1] + r.Mn_b, rwl3[1] + r.Mn_b + 3 * r.Mn_a // 2)
        self.via_pad(vss_cx, vss3[0] + _mid(vss3[1] - vss3[0]), 2, vss_cx - m2w // 2, 0, vss_cx + m2w // 2, Y)
        p.box("Metal3", 0, vss3[0], X, vss3[1])

        # ---- labels on the text datatype the kit's LVS reads
        g = Geometry(X, Y, dict(self.rows))
        mid_y = yu1 + _mid(rb_ - yu1)
        for name, x in lines.items():
            g.labels[name] = ("Metal2.text", x, mid_y if name != "VSS" else _mid(Y))
        g.labels["WWL"] = ("Metal3.text", _mid(X), wl3[0] + _mid(wl3[1] - wl3[0]))
        g.labels["RWL"] = ("Metal3.text", _mid(X), rwl3[0] + _mid(rwl3[1] - rwl3[0]))
        g.labels["VDD"] = ("Metal1.text", _mid(X), Y - m1w // 2)
        # Storage nodes named for extraction (Magic reads texts on Metal1 drawing); the kit's LVS
        # reads texts only from datatype 25, so these do not become pins of the cell.
        g.labels["Q"] = ("Metal1", x_pq + C // 2, yq + C // 2)
        g.labels["QB"] = ("Metal1", qb_col[0] + m1w // 2, yqb + C // 2)
        return g

    def _bl_pad(self, cx0: int, cy0: int) -> tuple[int, int, int, int]:
        """Metal1 pad over a bitline contact that also takes a Via1: enclosures and M1 area."""
        r = self.r
        C, v = r.Cnt_a, r.V1_a
        x0 = cx0 + C // 2 - v // 2 - r.V1_c
        x1 = cx0 + C // 2 - v // 2 + v + r.V1_c
        y1 = cy0 + C + r.M1_c1
        h = max(v + 2 * r.V1_c1, -(-r.area("M1_d") // (x1 - x0) // 5) * 5)
        self.m1(x0, y1 - h, x1, y1)
        return (x0, y1 - h, x1, y1)

    def _wordline(self, cx: int, cy: int, side: int) -> tuple[int, int]:
        """Contact pad, Via1, a Metal2 stub and Via2 onto a Metal3 line below (side -1) or above (+1)
        the contact; returns the Metal3 line's (y0, y1)."""
        r, p = self.r, self.p
        C, v = r.Cnt_a, r.V1_a
        hx = max(C // 2 + r.M1_c1, v // 2 + r.V1_c)
        hy = max(v // 2 + r.V1_c1, -(-r.area("M1_d") // (2 * hx) // 10) * 5)
        hx = max(hx, -(-r.area("M1_d") // (2 * hy) // 10) * 5)
        self.m1(cx - hx, cy - hy, cx + hx, cy + hy)
        self.via_pad(cx, cy, 1, cx - hx, cy - hy, cx + hx, cy + hy)
        w2 = r.Mn_a   # Metal2 endcap on a via: the json has no M2.c1, Vn_c1 holds the same 0.05
        ln = max(-(-r.area("Mn_d") // w2 // 5) * 5, 2 * (v + r.Vn_c1) + r.Vn_b)
        y0 = cy - v // 2 - r.Vn_c1 if side > 0 else cy + v // 2 + r.Vn_c1 - ln
        p.box("Metal2", cx - w2 // 2, y0, cx - w2 // 2 + w2, y0 + ln)
        vy = y0 + ln - r.Vn_c1 - v // 2 if side > 0 else y0 + r.Vn_c1 + v // 2
        self.via_pad(cx, vy, 2, cx - w2 // 2, y0, cx - w2 // 2 + w2, y0 + ln)
        m3 = (vy - v // 2 - r.Mn_c, vy - v // 2 - r.Mn_c + max(r.Mn_a, v + 2 * r.Mn_c))
        p.box("Metal3", 0, m3[0], self.X, m3[1])
        return m3


def draw(layout: db.Layout, cell: Bitcell | None = None, tech: Technology | None = None,
         name: str | None = None) -> tuple[db.Cell, Geometry]:
    """Draw the bitcell into `layout` (a new cell named after the description); returns it with
    its geometry (size, Activ rows, label positions)."""
    cell = cell or Bitcell()
    tech = tech or load_technology()
    kc = layout.create_cell(name or cell.name)
    pen = Pen(layout, kc, tech)
    g = _Cell(pen, cell, tech).draw()
    for port, (layer, x, y) in g.labels.items():
        pen.text(layer, port, x, y)
    return kc, g


def write_gds(path: Path, cell: Bitcell | None = None, tech: Technology | None = None) -> Geometry:
    ly = new_layout()
    _, g = draw(ly, cell, tech)
    path.parent.mkdir(parents=True, exist_ok=True)
    save(ly, path)
    return g
