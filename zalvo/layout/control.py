"""Control corner: timing and control (zalvo_ctrl), address latches and predecoders.

Below the row decoder and left of the column slices. Leaf cells sit in rows at the array row
pitch; the grid router joins them. Its outputs leave on the block's edges where the neighbours
continue them: predecode lines and enables upward as Metal4 (the decoder's bus), the column
control lines rightward as Metal3 (the slices' lines). CLK, CE, WE and ADDR[i] are Metal4 stubs
down to the macro's bottom edge.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import klayout.db as db

from ..cells import control as ctrl_netlist
from ..cells import decoder as dec_netlist
from ..description import Bank
from .column import BUS_VDD, BUS_VSS, PIN_TOP, STACK_Y0
from .decoder import POWER_W, STRAP_VDD, STRAP_VSS
from .draw import Pen, Rules
from .gates import GRID, RAIL
from .library import Library
from .place import Inst, Placed, instances, pins_of, place
from .power import stack
from .router import M3, M4, Grid, Net

ROW_PITCH = 6000
_ROW_GATE = re.compile(r"^[RW][GD]\d+$")


def block_instances(bank: Bank) -> list[Inst]:
    """Control gates, then address latches and predecoders (the decoder minus its row gates)."""
    ctrl = instances(ctrl_netlist.subckt(bank), bank)
    addr = {f"A{i}": f"ADDR[{i}]" for i in range(bank.addr_bits)}
    dec = [i for i in instances(dec_netlist.subckt(bank), bank, addr) if not _ROW_GATE.match(i.name)]
    return ctrl + dec


@dataclass
class Block:
    cell: db.Cell
    width: int
    height: int
    pins: dict[str, int] = field(default_factory=dict)     # top-level pin -> stub x


def rows_needed(bank: Bank, lib: Library, width: int) -> int:
    return len(_rows(block_instances(bank), lib, width))


def _rows(insts: list[Inst], lib: Library, width: int) -> list[list[Inst]]:
    x0, x1 = POWER_W + GRID, width - 2 * GRID
    rows, cur, x = [], [], x0
    for inst in insts:
        w = lib.leaves[inst.cell].width
        if x + w > x1 and cur:
            rows.append(cur)
            cur, x = [], x0
        if x + w > x1:
            raise ValueError(f"control block too narrow for {inst.cell}")
        cur.append(inst)
        x += w
    if cur:
        rows.append(cur)
    return rows


def min_height(bank: Bank, lib: Library, width: int) -> int:
    return STACK_Y0 + ROW_PITCH * rows_needed(bank, lib, width) + 2 * GRID


def build(layout: db.Layout, bank: Bank, lib: Library, tech, width: int, height: int,
          lines: dict[str, int], bus_x: dict[str, int], pin_names: list[str],
          name: str = "zalvo_ctrlblk") -> Block:
    r = Rules(tech)
    cell = layout.create_cell(name)
    pen = Pen(layout, cell, tech)
    insts = block_instances(bank)
    rows = _rows(insts, lib, width)
    placed: list[Placed] = []
    ends = []
    for k, row in enumerate(rows):
        y = STACK_Y0 + ROW_PITCH * k
        x = POWER_W + GRID
        for inst in row:
            lf = lib.leaves[inst.cell]
            p = Placed(inst, lf, db.Trans(x, y))
            place(cell, p)
            placed.append(p)
            x += lf.width
        ends.append((y, x))
    if ends and ends[-1][0] + lib.bands.h + GRID > height:
        raise ValueError(f"control block needs {min_height(bank, lib, width)} nm, got {height}")
    xs = list(range(POWER_W + GRID, width - 2 * GRID + 1, GRID))
    ys = list(range(STACK_Y0, height - GRID + 1, GRID))
    grid = Grid(xs, ys)
    nets: dict[str, Net] = {}
    xr = xs[-1]
    for n, y in lines.items():        # column control lines leave on the right edge
        pen.box("Metal3", xr - 145, y - 100, width, y + 100)
        pen.box("Metal3", xr - 145, y - 145, xr + 145, y + 145)
        nets[n] = Net(n, preroute=[(M3, grid.xi[xr], grid.yi[y])])
    yt = ys[-1]
    for n, x in bus_x.items():        # predecode lines and enables leave on the top edge
        pen.box("Metal4", x - 100, yt - 145, x + 100, height)
        nets[n] = Net(n, preroute=[(M4, grid.xi[x], grid.yi[yt])])
    pins = {}
    px = xs[1]
    for n in pin_names:               # top-level inputs from the bottom edge
        pen.box("Metal4", px - 100, PIN_TOP, px + 100, STACK_Y0 + 145)
        nets[n] = Net(n, preroute=[(M4, grid.xi[px], 0)])
        pins[n] = px
        px += 2 * GRID
    if px > xs[-1]:
        raise ValueError("control block too narrow for its input pins")
    for net, pl in pins_of(grid, placed).items():
        nets.setdefault(net, Net(net)).pins += pl
    # a line with nothing to join here (SAE: made by the replica column) stays as an obstacle
    for n in [k for k, v in nets.items() if not v.preroute and len(v.pins) < 2]:
        del nets[n]
    grid.route(list(nets.values()))
    grid.draw(pen)

    h = lib.bands.h
    for y, x_end in ends:
        pen.box("Metal1", STRAP_VSS[0], y, x_end, y + RAIL)
        pen.box("Metal1", STRAP_VDD[0], y + h - RAIL, x_end, y + h)
        stack(pen, r, db.Box(STRAP_VSS[0] + 500, y, STRAP_VSS[1] - 500, y + RAIL), 1, 5)
        stack(pen, r, db.Box(STRAP_VDD[0] + 500, y + h - RAIL, STRAP_VDD[1] - 500, y + h), 1, 5)
        pen.box("NWell", POWER_W + GRID, y + lib.bands.yp0 - r.NW_c1, x_end, y + h)
    # bottom-strip buses, continued by the column slices, stacked up to the Metal5 straps
    for (y0, y1), (s0, s1) in ((BUS_VSS, STRAP_VSS), (BUS_VDD, STRAP_VDD)):
        pen.box("Metal2", s0, y0, width, y1)
        stack(pen, r, db.Box(s0 + 500, y0, s1 - 500, y1), 2, 5)
    for x0, x1 in (STRAP_VSS, STRAP_VDD):
        pen.box("Metal5", x0, 0, x1, height)
    pen.box("prBoundary", 0, 0, width, height)
    return Block(cell, width, height, pins)
