"""Row decoder pitch-matched to the array: one cell per pair of array rows, drawn once.

A pair holds, per row, NAND2 (predecode a, enabled predecode b) and the wordline driver for the
write (WWL) and read (RWL) wordlines, side by side in a row of leaf cells. Left to right:

    power column   VSS and VDD Metal5 straps; the rows' Metal1 rails stacked up to them
    predecode bus  Metal4 lines PA<i>, PBR<j>, PBW<j> (continuous through the pairs)
    taps           one Metal3 line per NAND2 input across the bus; the bank drops a Via3 where
                   it crosses the row's PA/PBR/PBW line (the only thing that differs per row)
    gates          NAND2 W, driver W, NAND2 R, driver R
    edge column    wordlines on Metal3 into the array; the array's VDD straps (Metal1) onto a Metal2
                   bus, its VSS lines (Metal3) onto a Metal4 bus

`edge_pair` is the same edge column for the array's right side, with its own power column.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..cells import decoder as dec_netlist
from ..description import Bank
from .draw import Pen, Rules
from .gates import GRID, RAIL, Leaf
from .library import Library
from .place import Inst, Placed, instances, pins_of, place
from .power import stack, via_array
from .router import M3, M4, Grid, Net

STRAP_VSS = (500, 2500)       # left power column Metal5 straps (x, nm)
STRAP_VDD = (3000, 5000)
POWER_W = 5500
ROW_Y = (500, 6500)           # leaf rows inside a pair
EDGE_W = 3500                 # edge column: Metal2 VDD bus and Metal4 VSS bus (from the array edge)
VDD_BUS = (3300, 2100)        # distances from the array edge
VSS_BUS = (1700, 500)


@dataclass
class ArrayLines:
    """Horizontal lines of one (unflipped) bitcell row: Metal3 WWL, RWL, VSS; Metal1 VDD strap."""
    m3: dict[str, tuple[int, int]]
    vdd: tuple[int, int]
    height: int

    @staticmethod
    def from_cell(cell: db.Cell, geom, tech) -> "ArrayLines":
        ly = cell.layout()
        m3 = ly.layer(*tech.layer("Metal3"))
        m1 = ly.layer(*tech.layer("Metal1"))
        full = lambda s: s.bbox().left <= 0 and s.bbox().right >= geom.width
        boxes = [s.bbox() for s in cell.shapes(m3).each() if full(s)]
        out = {}
        for n in ("WWL", "RWL"):
            y = geom.labels[n][2]
            out[n] = next((b.bottom, b.top) for b in boxes if b.bottom <= y <= b.top)
        rest = [b for b in boxes if (b.bottom, b.top) not in out.values()]
        if len(rest) != 1:
            raise ValueError("bitcell: expected one Metal3 VSS line besides WWL and RWL")
        out["VSS"] = (rest[0].bottom, rest[0].top)
        straps = [s.bbox() for s in cell.shapes(m1).each() if full(s) and s.bbox().top == geom.height]
        if len(straps) != 1:
            raise ValueError("bitcell: expected one Metal1 VDD strap on its top edge")
        return ArrayLines(out, (straps[0].bottom, straps[0].top), geom.height)

    def row(self, rr: int) -> dict[str, tuple[int, int]]:
        """Lines of row rr (0: unflipped, 1: flipped) of a pair, in pair coordinates."""
        if rr == 0:
            return dict(self.m3)
        h = self.height
        return {n: (2 * h - b, 2 * h - a) for n, (a, b) in self.m3.items()}


@dataclass
class Pair:
    cell: db.Cell
    width: int                      # = array x origin
    height: int
    bus_x: dict[str, int]           # PA<i>, PBR<j>, PBW<j> -> x
    taps: dict[str, int]            # tap net (e.g. TAR0) -> y
    row_nets: dict = field(default_factory=dict)


def predecode_lines(bank: Bank) -> tuple[list[str], dict[str, list[str]]]:
    """The bus: chunk a's lines PA<i>, and chunk b's lines per wordline kind (PBR<j>, PBW<j>)."""
    ca, _ = dec_netlist.chunks(bank.addr_bits)
    return [f"PA{v}" for v in range(2 ** len(ca))], dec_netlist.enabled_lines(bank)


def row_instances(bank: Bank, rr: int) -> list[Inst]:
    """The gates of array row rr (0 or 1) with the address inputs renamed to their tap nets."""
    pa, pb = predecode_lines(bank)
    out = []
    for inst in instances(dec_netlist.subckt(bank), bank):
        if inst.name not in (f"RG{rr}", f"RD{rr}", f"WG{rr}", f"WD{rr}"):
            continue
        kind = inst.name[0]
        nets = dict(inst.nets)
        for port, net in nets.items():
            if net in pa:
                nets[port] = f"TA{kind}{rr}"
            elif net in pb[kind]:
                nets[port] = f"TB{kind}{rr}"
        out.append(Inst(inst.name, inst.cell, nets))
    order = {f"WG{rr}": 0, f"WD{rr}": 1, f"RG{rr}": 2, f"RD{rr}": 3}
    return sorted(out, key=lambda i: order[i.name])


def build(layout: db.Layout, bank: Bank, lib: Library, lines: ArrayLines, tech,
          name: str = "zalvo_decpair") -> Pair:
    r = Rules(tech)
    H = 2 * lines.height
    pa, pb = predecode_lines(bank)
    bus = pa + pb["R"] + pb["W"]
    x = POWER_W + GRID
    bus_x = {n: x + GRID * k for k, n in enumerate(bus)}
    gx0 = bus_x[bus[-1]] + 2 * GRID
    cell = layout.create_cell(name)
    pen = Pen(layout, cell, tech)
    placed: list[Placed] = []
    gx1 = gx0
    for rr in (0, 1):
        x = gx0
        for inst in row_instances(bank, rr):
            lf = lib.leaves[inst.cell]
            p = Placed(inst, lf, db.Trans(x, ROW_Y[rr]))
            place(cell, p)
            placed.append(p)
            x += lf.width
        gx1 = max(gx1, x)
    x_t = gx1 + GRID
    width = x_t + EDGE_W + GRID     # rails end well clear of the array's VDD strap extension
    xs = list(range(bus_x[bus[0]], x_t + 1, GRID))
    ys = list(range(GRID, H - GRID + 1, GRID))
    grid = Grid(xs, ys)
    nets: dict[str, Net] = {}
    # predecode bus (obstacles)
    for n, bx in bus_x.items():
        pen.box("Metal4", bx - 100, 0, bx + 100, H)
        nets[n] = Net(n, preroute=[(M4, grid.xi[bx], j) for j in range(grid.ny)])
    # tap lines: one per NAND2 input, across the bus
    taps = {}
    tap_rows = {0: (1500, 2500, 3500, 4500), 1: (7500, 8500, 9500, 10500)}
    for rr in (0, 1):
        for k, t in enumerate((f"TAW{rr}", f"TBW{rr}", f"TAR{rr}", f"TBR{rr}")):
            ty = tap_rows[rr][k]
            taps[t] = ty
            x0, x1 = bus_x[bus[0]], bus_x[bus[-1]] + GRID
            pen.box("Metal3", x0 - 145, ty - 100, x1 + 145, ty + 100)
            nets[t] = Net(t, preroute=[(M3, grid.xi[xx], grid.yi[ty]) for xx in range(x0, x1 + 1, GRID)])
    # wordlines: Metal3 from the entry stub to the array edge
    for rr in (0, 1):
        for n, (y0, y1) in lines.row(rr).items():
            if n == "VSS":
                continue
            net = f"{n}{rr}"
            yc = (y0 + y1) // 2
            yg = min(ys, key=lambda q: (abs(q - yc), q))
            # the Metal3 line ends on a Via3 at the entry column; a Metal4 stub from there to the
            # nearest grid row is the router's pin. Metal3 at that pin is barred to everyone, so
            # the route arrives on Metal4 by a wire (the stub then has a wire's area) and never
            # drops a second Via3 next to this one.
            line = db.Box(x_t - 145, y0, width, y1)
            pad = db.Box(x_t - 145, yc - 145, x_t + 145, yc + 145)
            stub = db.Box(x_t - 100, min(yc, yg) - 145, x_t + 100, max(yc, yg) + 145)
            for b in (line, pad):
                pen.box("Metal3", b.left, b.bottom, b.right, b.top)
                grid.block(M3, b)
            pen.box("Via3", x_t - 95, yc - 95, x_t + 95, yc + 95)
            pen.box("Metal4", stub.left, stub.bottom, stub.right, stub.top)
            grid.block(M4, stub, net)
            grid.block_region(M3, db.Box(x_t, yg, x_t, yg))
            nets[net] = Net(net, preroute=[(M4, grid.xi[x_t], grid.yi[yg])])
    for net, pins in pins_of(grid, placed).items():
        nets.setdefault(net, Net(net)).pins += pins
    grid.route([n for n in nets.values() if n.pins or n.name in bus])
    grid.draw(pen)

    # rails to the power column
    for rr in (0, 1):
        y = ROW_Y[rr]
        h = lib.bands.h
        pen.box("Metal1", STRAP_VSS[0], y, gx1, y + RAIL)
        pen.box("Metal1", STRAP_VDD[0], y + h - RAIL, gx1, y + h)
        stack(pen, r, db.Box(STRAP_VSS[0] + 500, y, STRAP_VSS[1] - 500, y + RAIL), 1, 5)
        stack(pen, r, db.Box(STRAP_VDD[0] + 500, y + h - RAIL, STRAP_VDD[1] - 500, y + h), 1, 5)
        b = lib.bands
        pen.box("NWell", gx0, y + b.yp0 - r.NW_c1, gx1, y + h)
    for x0, x1 in (STRAP_VSS, STRAP_VDD):
        pen.box("Metal5", x0, 0, x1, H)
    _edge(pen, r, lines, width, H, left=True)
    pen.box("prBoundary", 0, 0, width, H)
    return Pair(cell, width, H, bus_x, taps)


def _edge(pen: Pen, r: Rules, lines: ArrayLines, xa: int, H: int, left: bool) -> None:
    """Edge column at array edge x = xa (left) or x = 0 (right): VDD strap -> Metal2 bus,
    Metal3 VSS lines -> Metal4 bus."""
    def span(d0, d1):
        return (xa - d0, xa - d1) if left else (d1, d0)
    vx0, vx1 = span(*VDD_BUS)
    sx0, sx1 = span(*VSS_BUS)
    a0, a1 = lines.vdd
    strap = (a0, 2 * lines.height - a0)            # the two rows' straps meet on the pair's middle
    mx0, mx1 = (vx0, xa) if left else (0, vx1)
    pen.box("Metal1", mx0, strap[0], mx1, strap[1])
    via_array(pen, r, db.Box(vx0, strap[0], vx1, strap[1]), 1)
    pen.box("Metal2", vx0, 0, vx1, H)
    for rr in (0, 1):
        y0, y1 = lines.row(rr)["VSS"]
        m0, m1 = (sx0, xa) if left else (0, sx1)
        pen.box("Metal3", m0, y0, m1, y1)
        via_array(pen, r, db.Box(sx0, y0, sx1, y1), 3)
    pen.box("Metal4", sx0, 0, sx1, H)


def edge_pair(layout: db.Layout, lines: ArrayLines, tech, name: str = "zalvo_edgepair") -> tuple[db.Cell, int]:
    """Right-hand edge column with the right power column (VDD strap inner, VSS outer)."""
    r = Rules(tech)
    H = 2 * lines.height
    cell = layout.create_cell(name)
    pen = Pen(layout, cell, tech)
    _edge(pen, r, lines, 0, H, left=False)
    x0 = VDD_BUS[0] + GRID
    width = x0 + POWER_W
    for a, b in (STRAP_VDD, STRAP_VSS):
        pen.box("Metal5", width - b, 0, width - a, H)
    pen.box("prBoundary", 0, 0, width, H)
    return cell, width
