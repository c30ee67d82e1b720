"""The column slice: everything below one bit column, at the column pitch, drawn once.

Even columns use the slice as drawn, odd columns its mirror image (the bitcells alternate the same
way). From the macro's bottom edge up:

    bottom strip   VSS and VDD Metal2 buses (continuous across slices), DIN/DOUT Metal4 pin stubs
    stack          the bit's leaf cells rotated by 90 degrees, VSS rail on the slice's left edge:
                   DIN latch, write NANDs (WBLB, WBL), output driver, output latch, RBL sense
    transition     WBL, RBL, WBLB Metal2 lines from the array, jogged onto the routing grid

Control lines (CKB, CKI, WEN<g>, SAE, SAEB, PREB) cross every slice as Metal3 lines at the stack's
cell boundaries. The write NANDs' enable is routed to a Metal4 stub that crosses all WEN<g> lines;
the bank joins it to its group's line with one Via3 per column.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from ..cells import column as col_netlist
from ..cells import write_driver
from ..description import Bank
from ..netlist import Subckt, device
from .draw import Pen, Rules
from .gates import GRID, RAIL, Leaf
from .library import RBL_SENSE, Library
from .place import Inst, Placed, gate_ports, instances, pins_of, place
from .power import via_array
from .router import M3, M4, Grid, Net, Pin

BUS_VSS = (1000, 2200)      # bottom-strip buses (y, nm); also used by the control block
BUS_VDD = (2700, 3900)
# Signal pins: the bank draws each pin on the flow's routing track from the macro edge up to
# PIN_TOP and a Metal4 jog across to the block's stub, which starts at PIN_TOP (the jog and the
# stub lie under the LEF obstruction, the pin below it).
PIN_TOP = 800
JOG_W = 200
STACK_Y0 = 5000             # first routing row and the bottom of the stack
BITLINES = ("WBL", "RBL", "WBLB")


@dataclass
class Slice:
    cell: db.Cell
    width: int
    height: int
    lines: dict[str, int]                 # control line -> y (Metal3 across the slice)
    wen_x: int                            # Metal4 WEN stub x
    pins: dict[str, int] = field(default_factory=dict)     # DIN/DOUT stub x
    stack_top: int = 0


def bit_instances(bank: Bank) -> list[Inst]:
    """The bit's gates (zalvo_bitio) and the column's sense devices as one RBL sense cell."""
    insts = instances(write_driver.subckt(bank), bank)
    # the column's PRE/SP/SN devices are drawn as the layout-only RBL sense cell
    insts.append(Inst("S", RBL_SENSE, {"RBL": "RBL", "PREB": "PREB", "SOUT": "SOUT",
                                        "VDD": "VDD", "VSS": "VSS"}))
    return insts


def replica_instances(bank: Bank) -> list[Inst]:
    """The replica column's slice: its RBL sense cell and the sense-enable gates that drive the
    SAE and SAEB lines (the replica subcircuit's devices and gates,
    zalvo.cells.column.replica_subckt)."""
    sub = col_netlist.replica_subckt(bank.column, bank.cell, bank.periphery)
    gates = gate_ports(bank)    # its gates; the cells are the array's, the devices the sense cell's
    sub = Subckt(sub.name, sub.ports, [ln for ln in sub.lines if ln.split()[-1] in gates])
    insts = instances(sub, bank)
    insts.append(Inst("S", RBL_SENSE, {"RBL": "RBL", "PREB": "PREB", "SOUT": col_netlist.REPLICA_SENSE,
                                         "VDD": "VDD", "VSS": "VSS"}))
    return insts


def replica_plan(bank: Bank, lib: Library) -> list[tuple[str, int]]:
    """The replica slice's stack: its sense cell where the data slice has its own (the lines
    cross both at the same heights), the buffer right below it, clear of the lines."""
    plan, lines, _ = stack_plan(bank, lib)
    y = dict(plan)["S"]
    out = [("S", y)]
    for inst in reversed([i for i in replica_instances(bank) if i.name != "S"]):
        w = lib.leaves[inst.cell].width
        y -= w
        while any(y < ly < y + w for ly in lines.values()):
            y -= GRID
        out.append((inst.name, y))
    return out


def stack_plan(bank: Bank, lib: Library) -> tuple[list[tuple[str, int]], dict[str, int], int]:
    """Stack order bottom-up (instance, y) with the control lines at the boundary above a cell."""
    G = bank.periphery.write_groups
    insts = {i.name: i for i in bit_instances(bank)}
    # the DOUT step's logic with stagger on (write_driver.py): gates, then the delay line
    steps = [n for n in ("OB", *sorted(n for n in insts if n.startswith("OS")), "OP", "ON")
             if n in insts]
    order = [("LD", ["CKB", "CKI"]), ("WR", []), ("WL", [f"WEN{g}" for g in range(G)]),
             ("OD", []), ("OE", []), *[(n, []) for n in steps], ("LO", ["SAE", "SAEB"]),
             ("S", ["PREB", "RDEN"])]
    y, plan, lines = STACK_Y0, [], {}
    for name, after in order:
        plan.append((name, y))
        y += lib.leaves[insts[name].cell].width
        for k, ln in enumerate(after):
            lines[ln] = y + k * GRID
        if after:
            y += (len(after) - 1) * GRID
    return plan, lines, y


def min_height(bank: Bank, lib: Library) -> int:
    return stack_plan(bank, lib)[2] + (len(BITLINES) + 2) * GRID


def bitline_x(bitcell_labels: dict, width: int) -> dict[str, int]:
    """Bitline x in an even (x-mirrored) column."""
    return {n: width - bitcell_labels[n][1] for n in BITLINES}


def build(layout: db.Layout, bank: Bank, lib: Library, bitcell_geom, tech, height: int | None = None,
          name: str = "zalvo_colslice", replica: bool = False) -> Slice:
    """The slice of a data column, or with `replica` the replica column's: its sense cell where
    the data slice has its own, the same control lines across, only RBL from the array (the
    replica's write bitlines are tied in the top cap)."""
    r = Rules(tech)
    P = bitcell_geom.width
    H = lib.bands.h
    if H != P:
        raise ValueError("leaf height must equal the column pitch")
    insts = {i.name: i for i in (replica_instances(bank) if replica else bit_instances(bank))}
    leaves = lib.leaves
    G = bank.periphery.write_groups
    cell = layout.create_cell(name)
    pen = Pen(layout, cell, tech)
    placed: list[Placed] = []
    plan, lines, stack_top = stack_plan(bank, lib)
    for inst_name, y in (replica_plan(bank, lib) if replica else plan):
        inst = insts[inst_name]
        p = Placed(inst, leaves[inst.cell], db.Trans(db.Trans.M45, 0, y))  # local x -> y, y -> x
        placed.append(p)
        place(cell, p)
    bl = bitline_x(bitcell_geom.labels, P)
    if replica:
        bl = {"RBL": bl["RBL"]}
    bl_pin_y = stack_top + GRID
    jog_levels = [bl_pin_y + GRID * (k + 1) for k in range(len(BITLINES))]
    top = max(jog_levels) + GRID
    if height is not None:
        if height < top:
            raise ValueError(f"slice needs {top} nm, got {height}")
        top = height
    xs = list(range(GRID, P - GRID // 2, GRID))          # grid x, clear of both slice edges
    ys = list(range(STACK_Y0, top - GRID + 1, GRID))
    grid = Grid(xs, ys)

    # bitlines: Metal2 from the array edge down to a grid column, jogging at most once each
    targets = _bitline_targets(bl, xs)
    order = _jog_order(bl, targets, r)
    for lvl, n in zip(sorted(jog_levels, reverse=True), order):
        x0, x1 = bl[n], targets[n]
        hw = r.Mn_a // 2
        pen.box("Metal2", x0 - hw, lvl - hw, x0 + hw, top)
        pen.box("Metal2", min(x0, x1) - hw, lvl - hw, max(x0, x1) + hw, lvl + hw)
        pen.box("Metal2", x1 - hw, bl_pin_y - 145, x1 + hw, lvl + hw)
    # control lines across the slice (Metal3), continuous with the neighbours
    nets: dict[str, Net] = {}
    for ln, ly in lines.items():
        pen.box("Metal3", 0, ly - 100, P, ly + 100)
        nets[ln] = Net(ln, preroute=[(M3, i, grid.yi[ly]) for i in range(grid.nx)])
    wen_x, pin_x = 0, {}
    if not replica:
        # WEN stub (Metal4) across the WEN<g> lines
        wys = [lines[f"WEN{g}"] for g in range(G)]
        wen_x = xs[len(xs) // 2]
        pen.box("Metal4", wen_x - 100, min(wys) - 145, wen_x + 100, max(wys) + 145)
        nets["WEN"] = Net("WEN", preroute=[(M4, grid.xi[wen_x], grid.yi[wy]) for wy in wys])
        if len(wys) == 1:   # one group: give the stub a wire's length
            pen.box("Metal4", wen_x - 100, wys[0] - 145, wen_x + 100, wys[0] + GRID + 145)
            nets["WEN"].preroute.append((M4, grid.xi[wen_x], grid.yi[wys[0] + GRID]))
        # DIN / DOUT stubs down to the macro edge
        pin_x = {"DIN": xs[2], "DOUT": xs[-3]}
        for n, x in pin_x.items():
            pen.box("Metal4", x - 100, PIN_TOP, x + 100, STACK_Y0 + 145)
            nets[n] = Net(n, preroute=[(M4, grid.xi[x], 0)])
    for n in bl:
        nets[n] = Net(n, pins=[Pin([(M3, grid.xi[targets[n]], grid.yi[bl_pin_y])])])
    for net, pins in pins_of(grid, placed).items():
        nets.setdefault(net, Net(net)).pins += pins
    # a line with nothing to join in this slice stays in as an obstacle
    for n in [k for k, v in nets.items() if not v.preroute and len(v.pins) < 2]:
        del nets[n]
    grid.route(list(nets.values()))
    grid.draw(pen)

    # supplies: rails along both slice edges down to their buses; NWell band over the stack
    pen.box("Metal1", 0, BUS_VSS[0], RAIL, stack_top)
    pen.box("Metal1", P - RAIL, BUS_VDD[0], P, stack_top)
    # vias keep half the array spacing from the shared slice edges
    for (y0, y1), (x0, x1) in ((BUS_VSS, (0, 2 * RAIL)), (BUS_VDD, (P - 2 * RAIL, P))):
        pen.box("Metal2", 0, y0, P, y1)
        pen.box("Metal1", x0, y0, x1, y1)
        m = r.V1_b1 // 2
        via_array(pen, r, db.Box(x0 + (m if x0 == 0 else 0), y0, x1 - (m if x1 == P else 0), y1), 1)
    b = lib.bands
    pen.box("NWell", b.yp0 - r.NW_c1, STACK_Y0, P, stack_top)
    pen.box("prBoundary", 0, 0, P, top)
    return Slice(cell, P, top, lines, wen_x, pin_x, stack_top)


def _bitline_targets(bl: dict[str, int], xs: list[int]) -> dict[str, int]:
    """Distinct grid columns nearest the bitlines."""
    best = None
    for combo in itertools.permutations(xs, len(bl)):
        t = dict(zip(bl, combo))
        cost = sum(abs(t[n] - bl[n]) for n in bl)
        if best is None or cost < best[0]:
            best = (cost, t)
    return best[1]


def _jog_order(bl: dict[str, int], t: dict[str, int], r: Rules) -> list[str]:
    """Order of the jogs from the top: no two lines closer than Metal2 spacing on any level."""
    need = r.Mn_a + r.Mn_b
    for order in itertools.permutations(bl):
        pos = dict(bl)
        ok = True
        for n in order:
            pos[n] = t[n]
            if any(abs(pos[a] - pos[b]) < need for a, b in itertools.combinations(pos, 2)):
                ok = False
                break
        # the jog itself must not pass over another line
        if ok:
            pos = dict(bl)
            for n in order:
                lo, hi = sorted((bl[n], t[n]))
                if any(lo - need < pos[m] < hi + need for m in pos if m != n):
                    ok = False
                    break
                pos[n] = t[n]
        if ok:
            return list(order)
    raise ValueError(f"no jog order for bitlines {bl} -> {t}")


def column_devices_netlist(bank: Bank) -> Subckt:
    """LVS netlist of the RBL sense cell (the column's PRE/SP/SN devices)."""
    col, per = bank.column, bank.periphery
    return Subckt(RBL_SENSE, ("RBL", "PREB", "SOUT", "VDD", "VSS"), [
        device("PRE", "RBL", "PREB", "VDD", "VDD", col.precharge, "lvs"),
        device("SP", "SOUT", "RBL", "VDD", "VDD", per.sense_p, "lvs"),
        device("SN", "SOUT", "RBL", "VSS", "VSS", per.sense_n, "lvs")])
