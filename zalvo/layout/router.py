"""A two-layer grid maze router (Metal3 horizontal-preferred, Metal4 vertical-preferred).

Cells use Metal1/Metal2 only, so the router owns Metal3/Metal4 above them. Grid lines are at
least 0.5 um apart in both directions; with 0.2 um wires, 0.29 um via pads and wire ends extended
by 0.145 um, any two grid neighbours of different nets keep the Metal3/4 spacing, and every piece
between two vias is long enough for the minimum-area rule.

Wire ends reach 0.145 um past their end node (the via endcap), so vias need no pads.
A pin is a set of candidate grid nodes (for a cell port: the grid points above its Metal2 track,
where a Via2 is dropped). A net may also own pre-drawn wires (`preroute`), which count as its tree.
Nets are routed one pin at a time by Dijkstra from the pin to the net's tree (A* towards the tree's
bounding box); a pin is left on its own layer by a wire (a lone via pad would be under minimum area).
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

import klayout.db as db

from .draw import Pen

M3, M4 = 0, 1
LAYERS = ("Metal3", "Metal4")
HALF_W = 100        # half wire width (nm)
PAD = 145           # via half size + endcap
SPACE = 240         # keep-out to foreign shapes (wide-metal spacing)
VIA_COST = 4.0
WRONG_WAY = 3.0


class RouteError(RuntimeError):
    pass


@dataclass
class Pin:
    nodes: list[tuple[int, int, int]]      # (layer, i, j) candidates
    via2: bool = True                      # drop a Via2 to the Metal2 track below the node
    wire: bool = True                      # must leave the node on its own layer by a wire


@dataclass
class Net:
    name: str
    pins: list[Pin] = field(default_factory=list)
    preroute: list[tuple[int, int, int]] = field(default_factory=list)   # nodes already drawn


class Grid:
    def __init__(self, xs: list[int], ys: list[int]):
        xs, ys = sorted(set(xs)), sorted(set(ys))
        for a, b in zip(xs, xs[1:]):
            if b - a < 500:
                raise RouteError(f"grid x {a} and {b} closer than 0.5 um")
        for a, b in zip(ys, ys[1:]):
            if b - a < 500:
                raise RouteError(f"grid y {a} and {b} closer than 0.5 um")
        self.xs, self.ys = xs, ys
        self.nx, self.ny = len(xs), len(ys)
        self.xi = {x: i for i, x in enumerate(xs)}
        self.yi = {y: j for j, y in enumerate(ys)}
        n = 2 * self.nx * self.ny
        self.owner = [-1] * n          # -1 free, -2 blocked, k: net k
        self.hown = [-1] * n           # edge to the +x neighbour: same coding
        self.vown = [-1] * n           # edge to the +y neighbour
        self.names: list[str] = []
        self.ids: dict[str, int] = {}
        self.strict = True          # raise on the first unroutable net (False: collect them)
        self.wires: dict[int, set] = {}      # net -> set of (node, node) edges
        self.vias3: dict[int, set] = {}      # net -> nodes (M3 index) with a Via3
        self.vias2: dict[int, set] = {}      # net -> M3 nodes with a Via2
        self.pins_used: dict[int, set] = {}

    def net_id(self, name: str) -> int:
        if name not in self.ids:
            self.ids[name] = len(self.names)
            self.names.append(name)
        return self.ids[name]

    def idx(self, l: int, i: int, j: int) -> int:
        return (l * self.nx + i) * self.ny + j

    def node(self, k: int) -> tuple[int, int, int]:
        l, r = divmod(k, self.nx * self.ny)
        i, j = divmod(r, self.ny)
        return l, i, j

    def at(self, layer: int, x: int, y: int) -> tuple[int, int, int]:
        try:
            return layer, self.xi[x], self.yi[y]
        except KeyError:
            raise RouteError(f"({x}, {y}) is not a grid node") from None

    def nodes_in(self, layer: int, box: db.Box) -> list[tuple[int, int, int]]:
        return [(layer, i, j) for i, x in enumerate(self.xs) if box.left <= x <= box.right
                for j, y in enumerate(self.ys) if box.bottom <= y <= box.top]

    # ------------------------------------------------------------------ obstacles
    def block(self, layer: int, box: db.Box, net: str | None = None) -> None:
        """Keep wires and pads clear of a drawn shape; a shape of `net` stays usable by that net."""
        n = -2 if net is None else self.net_id(net)
        g = box.enlarged(SPACE, SPACE)
        i0 = _first(self.xs, g.left - PAD - 2000)
        j0 = _first(self.ys, g.bottom - PAD - 2000)
        for i in range(i0, self.nx):
            x = self.xs[i]
            if x - PAD > g.right:
                break
            for j in range(j0, self.ny):
                y = self.ys[j]
                if y - PAD > g.top:
                    break
                k = self.idx(layer, i, j)
                if db.Box(x - PAD, y - PAD, x + PAD, y + PAD).overlaps(g):
                    self.owner[k] = _mark(self.owner[k], n)
                if i + 1 < self.nx and db.Box(x - PAD, y - HALF_W, self.xs[i + 1] + PAD,
                                              y + HALF_W).overlaps(g):
                    self.hown[k] = _mark(self.hown[k], n)
                if j + 1 < self.ny and db.Box(x - HALF_W, y - PAD, x + HALF_W,
                                              self.ys[j + 1] + PAD).overlaps(g):
                    self.vown[k] = _mark(self.vown[k], n)

    def block_region(self, layer: int, box: db.Box) -> None:
        """Mark every node and edge inside `box` unusable (no keep-out margin)."""
        for i, x in enumerate(self.xs):
            for j, y in enumerate(self.ys):
                if box.contains(db.Point(x, y)):
                    k = self.idx(layer, i, j)
                    self.owner[k] = -2

    # ------------------------------------------------------------------ routing
    def route(self, nets: list[Net], attempts: int = 12) -> None:
        """Route all nets; when some fail, start again with the failed nets first (a simple
        rip-up of everything: the blocks are small)."""
        ids = {net.name: self.net_id(net.name) for net in nets}
        base = (list(self.owner), list(self.hown), list(self.vown))
        order = sorted(nets, key=lambda n: (len(n.pins) + (1 if n.preroute else 0), self._span(n)))
        first: list[str] = []          # nets that ever failed, routed first from then on
        for attempt in range(attempts):
            self.owner, self.hown, self.vown = (list(v) for v in base)
            self.wires, self.vias3, self.vias2 = {}, {}, {}
            failed = self._route_once(nets, order, ids)
            if not failed:
                self.failed = []
                return
            first += [f[0] for f in failed if f[0] not in first]
            rank = {n: k for k, n in enumerate(first)}
            order = sorted(order, key=lambda n: rank.get(n.name, len(rank)))
        self.failed = [f[1] for f in failed]
        if self.strict:
            raise RouteError(f"{len(failed)} nets unroutable after {attempts} attempts: "
                             + "; ".join(self.failed[:5]))

    def _route_once(self, nets: list[Net], order: list[Net], ids: dict) -> list[tuple[str, str]]:
        self.reserved: dict[int, set[int]] = {}
        for net in nets:       # reserve one candidate per pin and the preroutes
            k = ids[net.name]
            for n in net.preroute:
                self._claim(self.idx(*n), k)
            res = self.reserved.setdefault(k, set())
            for p in net.pins:
                if not p.nodes:
                    raise RouteError(f"{net.name}: a pin without grid nodes")
                # two neighbouring candidates: the pin can always leave by a wire to the other
                mid = len(p.nodes) // 2
                got = 0
                for n in p.nodes[mid:] + p.nodes[:mid][::-1]:
                    c = self.idx(*n)
                    if self.owner[c] in (-1, k) and (not got or _adjacent(self, c, res)):
                        self.owner[c] = k
                        res.add(c)
                        got += 1
                        if got == 2:
                            break
        failed = []
        for net in order:
            k = ids[net.name]
            try:
                tree = self._route_net(net, k)
            except RouteError as e:
                failed.append((net.name, str(e)))
                continue
            for c in self.reserved[k] - tree:     # unused reservations go back to the pool
                self.owner[c] = -1
        return failed

    def _claim(self, k: int, net: int) -> None:
        if self.owner[k] not in (-1, net):
            l, i, j = self.node(k)
            other = self.names[self.owner[k]] if self.owner[k] >= 0 else "an obstacle"
            raise RouteError(f"{self.names[net]}: node ({LAYERS[l]} {self.xs[i]}, {self.ys[j]}) "
                             f"is taken by {other}")
        self.owner[k] = net

    def _span(self, net: Net) -> int:
        pts = [n for p in net.pins for n in p.nodes] + net.preroute
        xs = [self.xs[i] for _, i, _ in pts]
        ys = [self.ys[j] for _, _, j in pts]
        return (max(xs) - min(xs)) + (max(ys) - min(ys)) if pts else 0

    def _route_net(self, net: Net, k: int) -> None:
        self.wires.setdefault(k, set())
        self.vias3.setdefault(k, set())
        self.vias2.setdefault(k, set())
        pins = list(net.pins)
        tree: set[int] = {self.idx(*n) for n in net.preroute}
        wired: set[int] = set(tree)      # tree nodes that already carry a wire on their layer
        if not tree:
            if not pins:
                return tree
            first = pins.pop(0)
            tree = {self._pick_pin(first, k)}
            if not first.wire:
                wired |= tree
        while pins:
            # nearest pin to the tree first
            tb = self._bbox(tree)
            pins.sort(key=lambda p: min(self._dist_box(n, tb) for n in p.nodes))
            p = pins.pop(0)
            hit = [self.idx(*n) for n in p.nodes
                   if self.idx(*n) in tree and (self.idx(*n) in wired or not p.wire)]
            if hit:      # the tree already passes over this pin
                if p.via2:
                    self.vias2[k].add(hit[0])
                continue
            path = self._search(p, k, tree, wired, net.name)
            self._commit(path, k, tree, wired, p)
        return tree

    def _pick_pin(self, p: Pin, k: int) -> int:
        for n in [p.nodes[len(p.nodes) // 2]] + p.nodes:
            kk = self.idx(*n)
            if self.owner[kk] in (-1, k):
                self.owner[kk] = k
                if p.via2:
                    self.vias2[k].add(kk)
                return kk
        raise RouteError(f"no free candidate for a pin of net {self.names[k]}")

    def _bbox(self, tree: set[int]):
        pts = [self.node(t) for t in tree]
        return (min(p[1] for p in pts), max(p[1] for p in pts),
                min(p[2] for p in pts), max(p[2] for p in pts))

    def _dist_box(self, n, tb) -> float:
        _, i, j = n
        x, y = self.xs[i], self.ys[j]
        x0, x1, y0, y1 = self.xs[tb[0]], self.xs[tb[1]], self.ys[tb[2]], self.ys[tb[3]]
        dx = max(x0 - x, 0, x - x1)
        dy = max(y0 - y, 0, y - y1)
        return (dx + dy) / 500.0

    def _search(self, pin: Pin, k: int, tree: set[int], wired: set[int], name: str) -> list:
        tb = self._bbox(tree)
        nx, ny = self.nx, self.ny
        plane = nx * ny
        owner, hb, vb, xs, ys = self.owner, self.hown, self.vown, self.xs, self.ys
        INF = float("inf")
        best: dict[tuple[int, int], float] = {}
        prev: dict[tuple[int, int], tuple[int, int] | None] = {}
        heap = []
        for n in pin.nodes:
            kk = self.idx(*n)
            if owner[kk] not in (-1, k):
                continue
            st = (kk, 1 if pin.wire else 0)    # state flag: must move by wire next
            best[st] = 0.0
            prev[st] = None
            heapq.heappush(heap, (self._dist_box(n, tb), 0.0, st))
        goal = None
        while heap:
            f, g, st = heapq.heappop(heap)
            if g > best.get(st, INF):
                continue
            kk, need = st
            if kk in tree and prev[st] is not None and (kk in wired or need == 0):
                goal = st
                break
            l, r = divmod(kk, plane)
            i, j = divmod(r, ny)
            moves = []
            if l == M3:
                hcost, vcost = 1.0, WRONG_WAY
            else:
                hcost, vcost = WRONG_WAY, 1.0
            if i + 1 < nx and hb[kk] in (-1, k):
                moves.append((kk + ny, hcost * (xs[i + 1] - xs[i]) / 500.0, 0))
            if i > 0 and hb[kk - ny] in (-1, k):
                moves.append((kk - ny, hcost * (xs[i] - xs[i - 1]) / 500.0, 0))
            if j + 1 < ny and vb[kk] in (-1, k):
                moves.append((kk + 1, vcost * (ys[j + 1] - ys[j]) / 500.0, 0))
            if j > 0 and vb[kk - 1] in (-1, k):
                moves.append((kk - 1, vcost * (ys[j] - ys[j - 1]) / 500.0, 0))
            if not need:
                other = kk + plane if l == M3 else kk - plane
                moves.append((other, VIA_COST, 1))
            for nk, c, via in moves:
                o = owner[nk]
                if o not in (-1, k):
                    continue
                nst = (nk, 1 if via else 0)
                ng = g + c
                if ng < best.get(nst, INF):
                    best[nst] = ng
                    prev[nst] = st
                    heapq.heappush(heap, (ng + self._dist_box(self.node(nk), tb), ng, nst))
        if goal is None:
            raise RouteError(f"net {name}: no path from a pin at "
                             f"{[(LAYERS[n[0]], self.xs[n[1]], self.ys[n[2]]) for n in pin.nodes[:3]]}")
        path = []
        st = goal
        while st is not None:
            path.append(st[0])
            st = prev[st]
        return path[::-1]     # from the pin to the tree

    def _commit(self, path: list[int], k: int, tree: set, wired: set, pin: Pin) -> None:
        plane = self.nx * self.ny
        if pin.via2:
            self.vias2[k].add(path[0])
        for a, b in zip(path, path[1:]):
            if abs(a - b) == plane:
                self.vias3[k].add(min(a, b))
            else:
                self.wires[k].add((min(a, b), max(a, b)))
                wired.add(a)
                wired.add(b)
        for n in path:
            if self.owner[n] not in (-1, k):
                raise RouteError("path crosses a foreign node")
            self.owner[n] = k
            tree.add(n)
        # a used wire blocks the edges of other nets running over the same stretch
        for a, b in zip(path, path[1:]):
            if abs(a - b) != plane:
                lo = min(a, b)
                arr = self.hown if abs(a - b) == self.ny else self.vown
                arr[lo] = k

    # ------------------------------------------------------------------ drawing
    def draw(self, pen: Pen) -> None:
        """Wires 0.2 um wide, their ends carried 0.145 um past the end node: that is the via
        endcap, so vias need no pads of their own (fewer shapes in the GDS)."""
        for k, name in enumerate(self.names):
            edges = self.wires.get(k, set())
            for a, b in _merge(edges, self):
                la, ia, ja = self.node(a)
                _, ib, jb = self.node(b)
                x0, x1 = sorted((self.xs[ia], self.xs[ib]))
                y0, y1 = sorted((self.ys[ja], self.ys[jb]))
                pen.wire(LAYERS[la], x0, y0, x1, y1, 2 * HALF_W, PAD)
            for via, nodes in (("Via3", self.vias3.get(k, set())), ("Via2", self.vias2.get(k, set()))):
                for n in nodes:
                    _, i, j = self.node(n)
                    x, y = self.xs[i], self.ys[j]
                    pen.box(via, x - 95, y - 95, x + 95, y + 95)


def _adjacent(g: "Grid", c: int, nodes: set[int]) -> bool:
    return any(abs(c - o) in (1, g.ny) for o in nodes)


def _mark(cur: int, n: int) -> int:
    if n == -2 or cur not in (-1, n):
        return -2
    return n


def _first(v: list[int], x: int) -> int:
    import bisect
    return max(0, bisect.bisect_left(v, x))


def _merge(edges: set, g: Grid) -> list[tuple[int, int]]:
    """Collinear unit edges joined into segments (fewer shapes in the GDS)."""
    horiz: dict[tuple[int, int], list[int]] = {}
    vert: dict[tuple[int, int], list[int]] = {}
    for a, b in edges:
        la, ia, ja = g.node(a)
        _, ib, jb = g.node(b)
        if ja == jb:
            horiz.setdefault((la, ja), []).append(ia)
        else:
            vert.setdefault((la, ia), []).append(ja)
    out = []
    for (l, j), starts in horiz.items():
        for s, e in _runs(sorted(starts)):
            out.append((g.idx(l, s, j), g.idx(l, e + 1, j)))
    for (l, i), starts in vert.items():
        for s, e in _runs(sorted(starts)):
            out.append((g.idx(l, i, s), g.idx(l, i, e + 1)))
    return out


def _runs(v: list[int]) -> list[tuple[int, int]]:
    runs = []
    for x in v:
        if runs and x == runs[-1][1] + 1:
            runs[-1][1] = x
        elif not runs or x > runs[-1][1]:
            runs.append([x, x])
    return [tuple(r) for r in runs]
