"""Leaf-cell compiler: a static CMOS gate drawn from two aligned diffusion chains.

A cell is a row of height H (the column pitch, so the same cell serves the row decoder unrotated and
the column periphery rotated by 90 degrees). From the bottom up:

    VSS rail (Metal1) | N diffusion band | channel (NWell edge, gate contacts) | P band | VDD rail

Columns alternate node, gate, node, ... along x. A node column holds, per side, a contacted
diffusion node (a net), an uncontacted internal node ("~") or nothing (None); a gate column holds
per side a `Gate` (net, W, L) or nothing. Equal gate nets on both sides share one poly; different
nets split it, with the N contact low and the P contact high in the channel. Every cell carries its
own substrate and NWell tie (latch-up within 20 um wherever it is placed).

Wiring: Metal1 vertical stubs in each column, Metal2 horizontal tracks on a 0.5 um grid; a net's
track joins its columns. Cell ports are Metal2 tracks that cover at least one grid point where the
bank router drops a Via2 (`Port.access`). The track heights are found by a small search under two
constraints: stubs of different nets in one column must not touch, tracks on one height must not.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from ..tech import Technology
from .draw import Pen, Rules

GRID = 500            # bank routing grid (nm): Metal3/Metal4 pitch and cell track pitch
RAIL = 300            # Metal1 rail width (nm); takes a Via1 with its endcaps
TAP = 360             # tie Activ square (nm); above the Activ minimum area


@dataclass(frozen=True)
class Gate:
    net: str
    w: int   # nm
    l: int   # nm


@dataclass
class Spec:
    name: str
    ports: tuple[str, ...]          # in the schematic's order; VDD/VSS are the rails
    n: list                         # node, gate, node, ... (nodes: net | "~" | None; gates: Gate | None)
    p: list


@dataclass
class Port:
    y: int                          # track centre (cell coordinates, nm)
    x0: int
    x1: int
    access: list[int]               # grid x where a Via2 may land on the track


@dataclass
class Leaf:
    name: str
    width: int
    height: int
    ports: dict[str, Port] = field(default_factory=dict)
    cell: db.Cell | None = None


class CompileError(RuntimeError):
    pass


@dataclass
class Bands:
    """Vertical plan of a cell of height H, from the kit rules."""
    h: int
    yn1: int      # top of N diffusion (channel side)
    yp0: int      # bottom of P diffusion
    wn: int       # largest N finger
    wp: int       # largest P finger
    levels: list[int]   # Metal2 track heights

    @staticmethod
    def make(r: Rules, h: int, wn: int) -> "Bands":
        edge = r.Gat_c + _half(r.Gat_b)          # poly endcap keeps half a poly space to the edge
        top = max(edge, r.NW_c1, r.pSD_i1)       # the cell's own NWell and pSD enclose the P band
        total = h - edge - top - (r.NW_d1 + r.NW_c1)
        wp = total - wn
        if wn < 300 or wp < 300:
            raise CompileError(f"cell height {h} nm leaves no room for N {wn} / P {wp} diffusion")
        yn1 = edge + wn
        yp0 = yn1 + r.NW_d1 + r.NW_c1
        lo = RAIL + r.M1_b + r.V1_a // 2 + r.V1_c1
        levels = [y for y in range(GRID, h, GRID) if lo <= y <= h - lo]
        return Bands(h, yn1, yp0, wn, wp, levels)


def _half(v: int) -> int:
    return -(-v // 10) * 5


def fold(w: int, wmax: int, wmin: int = 300) -> int:
    """Fingers for a device of width w: the fewest with each finger <= wmax, on the 5 nm grid."""
    for k in range(max(1, -(-w // wmax)), 64):
        if w % (5 * k) == 0 and w // k >= wmin:
            return k
    raise CompileError(f"no legal folding of W = {w} nm into fingers <= {wmax} nm")


class _Compiler:
    def __init__(self, spec: Spec, bands: Bands, r: Rules):
        self.s, self.b, self.r = spec, bands, r
        if len(spec.n) != len(spec.p) or len(spec.n) % 2 == 0:
            raise CompileError(f"{spec.name}: chains must have equal odd length")

    # ----------------------------------------------------------------- x plan
    def plan_x(self) -> None:
        r, s = self.r, self.s
        C, cf = r.Cnt_a, r.Cnt_f
        self.tap_x0 = r.NW_e1                            # NWell encloses the NWell tie from the edge
        self.tap_x1 = self.tap_x0 + TAP
        x = max(self.tap_x1 + r.Act_b, self.tap_x1 + r.pSD_c1 + r.pSD_d,
                self.tap_x1 + r.pSD_d1 + r.pSD_c)       # first diffusion edge
        first_gate_min = self.tap_x1 + r.pSD_c1 + r.pSD_j1
        cols = []                                         # (x0, x1) per column
        n = len(s.n)
        for i in range(n):
            a, b = s.n[i], s.p[i]
            if i % 2 == 0:
                if a is None and b is None:
                    raise CompileError(f"{s.name}: node column {i} has no diffusion")
                contacted = any(v not in (None, "~") for v in (a, b))
                if not contacted and i in (0, n - 1):
                    raise CompileError(f"{s.name}: chains must end on contacted nodes")
                if i == 0:
                    w = r.Cnt_c + C + cf
                elif i == n - 1:
                    w = cf + C + r.Cnt_c
                else:
                    w = 2 * cf + C if contacted else r.Gat_b1
            else:
                ls = [g.l for g in (a, b) if g is not None]
                w = max(ls) if ls else r.Act_b - 2 * (cf - r.Cnt_c)
                if i == 1 and x < first_gate_min:
                    x = first_gate_min
            cols.append((x, x + w))
            x += w
        self.cols = cols
        # P diffusion keeps its NWell enclosure inside the cell
        self.width = -(-(x + max(r.NW_c1, r.pSD_c)) // GRID) * GRID

    def node_cx(self, i: int) -> int:
        """Centre of a node column's contact."""
        x0, x1 = self.cols[i]
        if i == 0:
            return x0 + self.r.Cnt_c + self.r.Cnt_a // 2
        if i == len(self.cols) - 1:
            return x1 - self.r.Cnt_c - self.r.Cnt_a // 2
        return (x0 + x1) // 2

    # ----------------------------------------------------------------- y per side
    def grange(self, side: str, g: Gate) -> tuple[int, int]:
        b = self.b
        return (b.yn1 - g.w, b.yn1) if side == "n" else (b.yp0, b.yp0 + g.w)

    def node_contacts(self, side: str, i: int) -> list[int]:
        """Contact bottoms (y) in node column i on one side."""
        r, b = self.r, self.b
        chain = self.s.n if side == "n" else self.s.p
        net = chain[i]
        gates = [chain[j] for j in (i - 1, i + 1) if 0 <= j < len(chain) and chain[j] is not None]
        if not gates:
            raise CompileError(f"{self.s.name}: node {net} at column {i} ({side}) has no gate")
        lo = max(self.grange(side, g)[0] for g in gates) + r.Cnt_c
        hi = min(self.grange(side, g)[1] for g in gates) - r.Cnt_c
        rail_net = "VSS" if side == "n" else "VDD"
        clear = RAIL + r.M1_b + r.M1_c1
        if net != rail_net:
            if side == "n":
                lo = max(lo, clear)
            else:
                hi = min(hi, b.h - clear)
        C, pitch = r.Cnt_a, r.Cnt_a + r.Cnt_b
        k = (hi - lo - C) // pitch + 1
        if k < 1:
            raise CompileError(f"{self.s.name}: no room for a contact at column {i} ({side})")
        y0 = lo + _floor5((hi - lo - (C + (k - 1) * pitch)) // 2)
        return [y0 + j * pitch for j in range(k)]

    # ----------------------------------------------------------------- anchors
    def anchors(self) -> None:
        """Metal1 anchors per column: (net, y0, y1, kind); kind 'fixed' or 'gate' (movable contact)."""
        r, b, s = self.r, self.b, self.s
        C, e = r.Cnt_a, r.M1_c1
        self.items: dict[int, list] = {}
        self.contacts: list[tuple[int, int]] = []
        self.gate_contacts: dict[tuple[int, str], int] = {}   # (col, side|'s') -> contact y0
        for i in range(len(s.n)):
            its = []
            if i % 2 == 0:
                cx = self.node_cx(i)
                spans = {}
                for side, chain in (("n", s.n), ("p", s.p)):
                    net = chain[i]
                    if net in (None, "~"):
                        continue
                    ys = self.node_contacts(side, i)
                    for y in ys:
                        self.contacts.append((cx - C // 2, y))
                    y0, y1 = ys[0] - e, ys[-1] + C + e
                    if side == "n" and net == "VSS":
                        y0 = 0
                    if side == "p" and net == "VDD":
                        y1 = b.h
                    spans[side] = (net, y0, y1)
                if "n" in spans and "p" in spans and spans["n"][0] == spans["p"][0]:
                    net = spans["n"][0]
                    its.append([net, spans["n"][1], spans["p"][2], "fixed"])
                else:
                    its += [[*v, "fixed"] for v in spans.values()]
            else:
                gn, gp = s.n[i], s.p[i]
                lo_c = b.yn1 + r.Cnt_e                         # lowest contact bottom in the channel
                hi_c = b.yp0 - r.Cnt_e - C                     # highest
                if gn is not None and gp is not None and gn.net == gp.net:
                    its.append([gn.net, lo_c - e, hi_c + C + e, "gate", (i, "s")])
                else:
                    if gn is not None:
                        its.append([gn.net, lo_c - e, lo_c + C + e, "fixed"])
                        self.gate_contacts[(i, "n")] = lo_c
                    if gp is not None:
                        its.append([gp.net, hi_c - e, hi_c + C + e, "fixed"])
                        self.gate_contacts[(i, "p")] = hi_c
            self.items[i] = its

    def col_x(self, i: int) -> int:
        x0, x1 = self.cols[i]
        return self.node_cx(i) if i % 2 == 0 else (x0 + x1) // 2

    # ----------------------------------------------------------------- track search
    def solve(self) -> None:
        s, r, b = self.s, self.r, self.b
        v = r.V1_a // 2 + r.V1_c1                      # via pad half height on Metal1 / Metal2 endcap
        cols_of: dict[str, list[int]] = {}
        for i, its in self.items.items():
            for it in its:
                if it[0] in ("VDD", "VSS"):
                    continue
                cols_of.setdefault(it[0], [])
                if i not in cols_of[it[0]]:
                    cols_of[it[0]].append(i)
        ports = [p for p in s.ports if p not in ("VDD", "VSS")]
        for p in ports:
            if p not in cols_of:
                raise CompileError(f"{s.name}: port {p} is not in the chains")
        nets = [n for n in cols_of if len(cols_of[n]) > 1 or n in ports]
        self.track_nets = nets
        ext: dict[str, tuple[int, int]] = {}
        access: dict[str, list[int]] = {}
        for n in nets:
            xs = [self.col_x(i) for i in cols_of[n]]
            x0, x1 = min(xs) - v, max(xs) + v
            if n in ports:
                gx = [g for g in range(GRID, self.width, GRID) if x0 + v <= g <= x1 - v]
                if not gx:   # extend to the nearest grid point
                    mid = (x0 + x1) // 2
                    g = min(range(GRID, self.width, GRID), key=lambda q: abs(q - mid))
                    x0, x1 = min(x0, g - v), max(x1, g + v)
                    gx = [g]
                access[n] = gx
            if x1 - x0 < r.area("Mn_d") // r.Mn_a + 5:           # Metal2 minimum area
                grow = (r.area("Mn_d") // r.Mn_a + 10 - (x1 - x0)) // 2
                x0, x1 = x0 - _ceil5(grow), x1 + _ceil5(grow)
            lo, hi = _half(r.Mn_b), self.width - _half(r.Mn_b)
            if x0 < lo:
                x0, x1 = lo, x1 + lo - x0
            if x1 > hi:
                x0, x1 = x0 - (x1 - hi), hi
            ext[n] = (x0, x1)
        self.ext, self.access, self.cols_of = ext, access, cols_of

        def span(it, y):
            """Metal1 interval of an anchor once its net's track is at y (None: no track)."""
            if y is None:
                return it[1], it[2]
            if it[3] == "gate":
                return _gate_span(it, y, v, r)
            return min(it[1], y - v), max(it[2], y + v)

        order = sorted(nets, key=lambda n: -(ext[n][1] - ext[n][0]))

        def pref(n):
            ys = [(it[1] + it[2]) // 2 for i in cols_of[n] for it in self.items[i] if it[0] == n]
            c = sum(ys) // len(ys)
            return sorted(b.levels, key=lambda y: abs(y - c))

        choice: dict[str, int] = {}

        def ok(n, y) -> bool:
            x0, x1 = ext[n]
            for m, ym in choice.items():
                if ym == y:
                    a0, a1 = ext[m]
                    if not (a1 + r.Mn_b <= x0 or x1 + r.Mn_b <= a0):
                        return False
            trial = dict(choice)
            trial[n] = y
            for i in cols_of[n]:
                spans = [(it[0], *span(it, trial.get(it[0]))) for it in self.items[i]]
                for (na, a0, a1), (nb, b0, b1) in itertools.combinations(spans, 2):
                    if na != nb and not (a1 + r.M1_b <= b0 or b1 + r.M1_b <= a0):
                        return False
            return True

        def search(k: int) -> bool:
            if k == len(order):
                return True
            n = order[k]
            for y in pref(n):
                if ok(n, y):
                    choice[n] = y
                    if search(k + 1):
                        return True
                    del choice[n]
            return False

        if not search(0):
            raise CompileError(f"{s.name}: no track assignment fits {len(b.levels)} levels")
        self.choice = choice
        self.span = span

    # ----------------------------------------------------------------- draw
    def draw(self, pen: Pen) -> Leaf:
        r, b, s = self.r, self.b, self.s
        C = r.Cnt_a
        W, H = self.width, b.h
        p = pen
        p.box("prBoundary", 0, 0, W, H)
        p.box("ThickGateOx", 0, 0, W, H)
        nw0 = b.yp0 - r.NW_c1
        p.box("NWell", 0, nw0, W, H)
        p.box("pSD", self.tap_x1 + r.pSD_d1, b.yp0 - r.pSD_i1, W, H)
        # ties: substrate (P+, own pSD) near the VSS rail, NWell (N+) near the VDD rail
        tx = self.tap_x0
        pt0 = r.Gat_c + _half(r.Gat_b)
        p.box("Activ", tx, pt0, tx + TAP, pt0 + TAP)
        p.box("pSD", tx - r.pSD_c1, 0, tx + TAP + r.pSD_c1, pt0 + TAP + r.pSD_c1)
        nt1 = H - r.NW_e1
        if nt1 - TAP < b.yp0 or pt0 + TAP + r.NW_f1 > nw0:
            raise CompileError(f"{s.name}: no room for the ties")
        p.box("Activ", tx, nt1 - TAP, tx + TAP, nt1)
        tc = tx + (TAP - C) // 2
        for y in (pt0 + (TAP - C) // 2, nt1 - TAP + (TAP - C) // 2):
            p.box("Cont", tc, y, tc + C, y + C)
        hw = _half(r.V1_a + 2 * r.V1_c)
        p.box("Metal1", tc + C // 2 - hw, 0, tc + C // 2 + hw, pt0 + (TAP + C) // 2 + r.M1_c1)
        p.box("Metal1", tc + C // 2 - hw, nt1 - TAP + (TAP - C) // 2 - r.M1_c1, tc + C // 2 + hw, H)
        p.box("Metal1", 0, 0, W, RAIL)
        p.box("Metal1", 0, H - RAIL, W, H)

        # diffusion
        for side, chain in (("n", s.n), ("p", s.p)):
            for i in range(1, len(chain), 2):
                g = chain[i]
                if g is None:
                    continue
                y0, y1 = self.grange(side, g)
                if chain[i - 1] is None or chain[i + 1] is None:
                    raise CompileError(f"{s.name}: gate {g.net} ({side}) at column {i} lacks a node")
                # run ends: the diffusion reaches past the contact (S/D extension)
                end_l = i - 2 < 0 or chain[i - 2] is None
                end_r = i + 2 >= len(chain) or chain[i + 2] is None
                ext = C // 2 + r.Cnt_c
                x0, x1 = self.cols[i]
                off = _floor5((x1 - x0 - g.l) // 2)
                xl, xr = self.col_x(i - 1), self.col_x(i + 1)
                # a wider gate than its neighbour keeps its own S/D extension past the node centre
                if chain[i - 1] != "~":
                    xl = min(xl - (ext if end_l else 0), x0 + off - r.Act_c)
                if chain[i + 1] != "~":
                    xr = max(xr + (ext if end_r else 0), x0 + off + g.l + r.Act_c)
                p.box("Activ", xl, y0, xr, y1)
            for i in range(0, len(chain), 2):
                net = chain[i]
                if net in (None, "~"):
                    continue
                ys = self.node_contacts(side, i)
                cx = self.node_cx(i)
                p.box("Activ", cx - C // 2 - r.Cnt_c, ys[0] - r.Cnt_c, cx + C // 2 + r.Cnt_c,
                      ys[-1] + C + r.Cnt_c)
        for x, y in self.contacts:
            p.box("Cont", x, y, x + C, y + C)

        # poly and gate contacts
        e = r.M1_c1
        gate_y: dict[int, int] = {}
        for i in range(1, len(s.n), 2):
            gn, gp = s.n[i], s.p[i]
            x0, x1 = self.cols[i]
            cx = (x0 + x1) // 2

            def poly(g, ya, yb):
                off = _floor5((x1 - x0 - g.l) // 2)
                p.box("GatPoly", x0 + off, ya, x0 + off + g.l, yb)

            if gn is not None and gp is not None and gn.net == gp.net:
                ny0 = self.grange("n", gn)[0] - r.Gat_c
                py1 = self.grange("p", gp)[1] + r.Gat_c
                mid = b.yn1 + _floor5((b.yp0 - b.yn1) // 2)
                poly(gn, ny0, mid)
                poly(gp, mid, py1)
                lo_c, hi_c = b.yn1 + r.Cnt_e, b.yp0 - r.Cnt_e - C
                y = self.choice.get(gn.net)
                cy = lo_c + (hi_c - lo_c) // 2 if y is None else min(max(y - C // 2, lo_c), hi_c)
                cy = _floor5(cy)
                # the contact must sit in one poly part of at least contact + enclosure width
                gate_y[i] = cy
                p.box("Cont", cx - C // 2, cy, cx - C // 2 + C, cy + C)
            else:
                for side, g in (("n", gn), ("p", gp)):
                    if g is None:
                        continue
                    cy = self.gate_contacts[(i, side)]
                    if side == "n":
                        poly(g, self.grange("n", g)[0] - r.Gat_c, cy + C + r.Cnt_d)
                    else:
                        poly(g, cy - r.Cnt_d, self.grange("p", g)[1] + r.Gat_c)
                    p.box("Cont", cx - C // 2, cy, cx - C // 2 + C, cy + C)

        # Metal1 stubs, Via1, Metal2 tracks
        hw = _half(r.V1_a + 2 * r.V1_c)
        v = r.V1_a // 2 + r.V1_c1
        for i, its in self.items.items():
            x = self.col_x(i)
            for it in its:
                y = self.choice.get(it[0])
                if it[3] == "gate":
                    cy = gate_y[i]
                    y0, y1 = cy - e, cy + C + e
                    if y is not None:
                        y0, y1 = min(y0, y - v), max(y1, y + v)
                else:
                    y0, y1 = self.span(it, y)
                y0, y1 = _min_area(y0, y1, 2 * hw, r.area("M1_d"))
                p.box("Metal1", x - hw, y0, x + hw, y1)
                if y is not None:
                    p.box("Via1", x - r.V1_a // 2, y - r.V1_a // 2, x - r.V1_a // 2 + r.V1_a,
                          y - r.V1_a // 2 + r.V1_a)
        leaf = Leaf(s.name, W, H)
        for n, y in self.choice.items():
            x0, x1 = self.ext[n]
            p.box("Metal2", x0, y - r.Mn_a // 2, x1, y - r.Mn_a // 2 + r.Mn_a)
            if n in self.access:
                leaf.ports[n] = Port(y, x0, x1, self.access[n])
        for n in s.ports:
            if n in leaf.ports:
                pt = leaf.ports[n]
                p.text("Metal2.text", n, pt.access[0], pt.y)
        p.text("Metal1.text", "VSS", W // 2, RAIL // 2)
        p.text("Metal1.text", "VDD", W // 2, H - RAIL // 2)
        return leaf


def _gate_span(it, y, v, r):
    lo_c, top = it[1] + r.M1_c1, it[2] - r.M1_c1 - r.Cnt_a      # contact bottom range
    cy = min(max(y - r.Cnt_a // 2, lo_c), top)
    return min(cy - r.M1_c1, y - v), max(cy + r.Cnt_a + r.M1_c1, y + v)


def _floor5(v: int) -> int:
    return v // 5 * 5


def _ceil5(v: int) -> int:
    return -(-v // 5) * 5


def _min_area(y0: int, y1: int, w: int, area: int) -> tuple[int, int]:
    need = -(-area // w)
    if y1 - y0 >= need:
        return y0, y1
    grow = _ceil5((need - (y1 - y0) + 1) // 2)
    return y0 - grow, y1 + grow


def compile_leaf(layout: db.Layout, spec: Spec, bands: Bands, tech: Technology) -> Leaf:
    """Draw `spec` into a new cell of `layout`; returns the leaf with its ports."""
    r = Rules(tech)
    c = _Compiler(spec, bands, r)
    c.plan_x()
    c.anchors()
    c.solve()
    cell = layout.create_cell(spec.name)
    leaf = c.draw(Pen(layout, cell, tech))
    leaf.cell = cell
    return leaf
