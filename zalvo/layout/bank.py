"""The whole bank laid out from one `Bank` description: `zalvo_sram_<words>x<bits>`.

Floor plan (x right, y up), every block a cell placed once or arrayed:

    +-------+------------------+--+-----------------------------+--+------+
    |       | top cap: VSS Metal4 bus, VDD Metal3 bus, stacked to the Metal5 straps   |
    | power | decoder row pairs | e|  bitcell array (mirrored)   |e | power|
    | VSS   | (bus, taps, NAND3,| d|  words x bits                |d | VDD  |
    | VDD   |  WL drivers)      | g|                              |g | VSS  |
    | M5    +------------------+-+-----------------------------+--+      |
    |       | control corner    |  column slices, one per bit     | corner|
    |       | (ctrl, address    |  (sense, latches, write NANDs,  |       |
    |       |  latches, predec) |   output driver)                |       |
    +-------+------------------+----------------------------------+------+
      bottom strip: VSS/VDD Metal2 buses; CLK CE WE ADDR DIN DOUT Metal4 pins on the bottom edge,
      each on a Metal4 track of the flow (zalvo.tracks) with a jog to its block's stub; the
      outline on the flow's site grid

Supplies: Metal5 straps on both sides (pins VDD/VSS on the bottom edge), joined through the top
cap (Metal4 VSS, Metal3 VDD) and the bottom strip (Metal2); the array's VDD straps and VSS lines
reach Metal2/Metal4 buses in the edge columns on both sides. One ThickGateOx covers the macro.

    python -m zalvo.layout.bank --words 16 --bits 16 [--no-stagger] --out build/bank
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..cells import bank as bank_netlist
from ..description import Bank, DescriptionError
from ..kit import KitMissing
from .. import tracks
from ..tech import Technology, load_technology
from . import bitcell as bitcell_layout
from . import column, control, decoder, library
from .column import BUS_VDD, BUS_VSS, JOG_W, PIN_TOP
from .decoder import POWER_W, STRAP_VDD, STRAP_VSS, VDD_BUS, VSS_BUS
from .draw import Pen, Rules, new_layout, save
from .gates import GRID
from .power import stack, via_array
from .tile import _frame, placement

TOP_H = 4500          # top cap height
PIN_LAYER = "Metal4"  # signal pins, on the flow's vertical tracks of this layer
TOP_VSS = (1000, 2200)   # Metal4 VSS bus in the top cap (y from the array top)
TOP_VDD = (2700, 3900)   # Metal3 VDD bus


@dataclass
class Plan:
    """Where the blocks went (nm) and what the LEF and the checks need."""
    name: str
    width: int
    height: int
    array: db.Box
    blocks: dict[str, db.Box] = field(default_factory=dict)
    pins: dict[str, tuple[str, db.Box]] = field(default_factory=dict)    # port -> (layer, shape)
    supplies: dict[str, list[db.Box]] = field(default_factory=dict)     # VDD/VSS Metal5 straps


def build(bank: Bank, tech: Technology | None = None) -> tuple[db.Layout, Plan]:
    tech = tech or load_technology()
    r = Rules(tech)
    ly = new_layout()
    bc, geom = bitcell_layout.draw(ly, bank.cell, tech)
    P, RH = geom.width, geom.height
    lib = library.build(ly, bank, P, tech)
    lines = decoder.ArrayLines.from_cell(bc, geom, tech)
    pair = decoder.build(ly, bank, lib, lines, tech)
    XA = pair.width
    YA = max(column.min_height(bank, lib), control.min_height(bank, lib, XA))
    YA = -(-YA // GRID) * GRID
    sl = column.build(ly, bank, lib, geom, tech, height=YA)
    rep = column.build(ly, bank, lib, geom, tech, height=YA, name="zalvo_colslice_replica",
                       replica=True)
    in_pins = [p for p in bank_netlist.ports(bank) if p in ("CLK", "CE", "WE") or p.startswith("ADDR")]
    ctrl = control.build(ly, bank, lib, tech, XA, YA, sl.lines, pair.bus_x, in_pins)
    edge_cell, edge_w = decoder.edge_pair(ly, lines, tech)
    B, Wd = bank.bits, bank.words
    C = B + 1                 # array columns: the bits, then the replica column (index B)
    XR = XA + C * P
    YT = YA + Wd * RH
    W, Htot = XR + edge_w, YT + TOP_H
    top = ly.create_cell(bank.name)
    pen = Pen(ly, top, tech)
    plan = Plan(bank.name, W, Htot, db.Box(XA, YA, XR, YT))

    # array: four arrays of the bitcell (row/column parities), with its edge frame
    arr = ly.create_cell(f"zalvo_array_{Wd}x{B}")
    for rp in (0, 1):
        for cp in (0, 1):
            t = placement(rp, cp, P, RH)
            nc = (C - cp + 1) // 2
            if nc:
                arr.insert(db.CellInstArray(bc.cell_index(), t, db.Vector(2 * P, 0),
                                            db.Vector(0, 2 * RH), nc, Wd // 2))
    _frame(ly, arr, tech, db.Box(0, 0, C * P, Wd * RH))
    top.insert(db.CellInstArray(arr.cell_index(), db.Trans(XA, YA)))

    # decoder pairs and right edge pairs beside the array
    top.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans(0, YA), db.Vector(0, 2 * RH),
                                db.Vector(0, 0), Wd // 2, 1))
    top.insert(db.CellInstArray(edge_cell.cell_index(), db.Trans(XR, YA), db.Vector(0, 2 * RH),
                                db.Vector(0, 0), Wd // 2, 1))
    # column slices: even columns as drawn, odd columns mirrored
    for cp in (0, 1):
        nc = (B - cp + 1) // 2
        t = db.Trans(XA, 0) if cp == 0 else db.Trans(db.Trans.M90, XA + 2 * P, 0)
        if nc:
            top.insert(db.CellInstArray(sl.cell.cell_index(), t, db.Vector(2 * P, 0),
                                        db.Vector(0, 0), nc, 1))
    top.insert(db.CellInstArray(rep.cell.cell_index(), _column_trans(B, XA, P)))
    top.insert(db.CellInstArray(ctrl.cell.cell_index(), db.Trans(0, 0)))
    corner = _corner(ly, tech, edge_w, YA)
    top.insert(db.CellInstArray(corner.cell_index(), db.Trans(XR, 0)))
    _top_cap(ly, tech, top, bank, geom, XA, XR, YT, W, edge_w)

    # per-row taps onto the predecode lines, per-column taps onto the write-group enables
    via3 = _via_cell(ly, tech, "Via3")
    # (row r taps PA<r mod |PA|> and PB<kind><r div |PA|>; the rows that share a line and a
    # parity are evenly spaced, so each such set is one regular array: the 64x32 file stays small)
    pa, pb = decoder.predecode_lines(bank)
    na = len(pa)
    for kind in ("W", "R"):
        for row in range(min(na, Wd)):      # PA taps: rows row, row + na, ...
            k, rr = divmod(row, 2)
            top.insert(db.CellInstArray(via3.cell_index(), db.Trans(
                pair.bus_x[pa[row]], YA + k * 2 * RH + pair.taps[f"TA{kind}{rr}"]),
                db.Vector(0, 0), db.Vector(0, na * RH), 1, Wd // na))
        for j, line in enumerate(pb[kind]):  # PB taps: rows j*na .. j*na + na - 1
            for rr in (0, 1):
                k = j * na // 2
                top.insert(db.CellInstArray(via3.cell_index(), db.Trans(
                    pair.bus_x[line], YA + k * 2 * RH + pair.taps[f"TB{kind}{rr}"]),
                    db.Vector(0, 0), db.Vector(0, 2 * RH), 1, na // 2))
    per_group = B // bank.periphery.write_groups
    for c in range(B):
        x = XA + c * P + (sl.wen_x if c % 2 == 0 else P - sl.wen_x)
        top.insert(db.CellInstArray(via3.cell_index(), db.Trans(x, sl.lines[f"WEN{c // per_group}"])))

    # signal pins on the flow's Metal4 tracks at the bottom edge, supplies on the Metal5 straps
    m4 = tracks.layer(PIN_LAYER)
    stubs = dict(ctrl.pins)
    for c in range(B):
        for n, x in sl.pins.items():
            stubs[f"{n}[{c}]"] = XA + c * P + (x if c % 2 == 0 else P - x)
    for n, x in stubs.items():
        plan.pins[n] = (PIN_LAYER, _pin_on_track(pen, m4.x_track(x), x))
    plan.supplies = {
        "VSS": [db.Box(STRAP_VSS[0], 0, STRAP_VSS[1], Htot), db.Box(W - STRAP_VSS[1], 0, W - STRAP_VSS[0], Htot)],
        "VDD": [db.Box(STRAP_VDD[0], 0, STRAP_VDD[1], Htot), db.Box(W - STRAP_VDD[1], 0, W - STRAP_VDD[0], Htot)]}
    plan.pins["VSS"] = ("Metal5", db.Box(STRAP_VSS[0], 0, STRAP_VSS[1], PIN_TOP))
    plan.pins["VDD"] = ("Metal5", db.Box(STRAP_VDD[0], 0, STRAP_VDD[1], PIN_TOP))
    for n in bank_netlist.ports(bank):
        layer, b = plan.pins[n]
        pen.box(f"{layer}.pin", b.left, b.bottom, b.right, b.top)
        pen.text(f"{layer}.text", n, b.center().x, b.bottom + 200)

    _net_names(pen, bank, geom, lines, pair, sl, XA, YA)
    pen.box("ThickGateOx", 0, 0, W, Htot)
    # the outline on the flow's placement grid: whole sites and rows, and a width on the pin
    # tracks too, so that a mirrored macro keeps its pins on track
    plan.width, plan.height = outline(W, Htot, m4)
    pen.box("prBoundary", 0, 0, plan.width, plan.height)
    plan.blocks = {
        "array": db.Box(XA, YA, XR, YT), "decoder": db.Box(0, YA, XA, YT),
        "right edge": db.Box(XR, YA, W, YT), "column periphery": db.Box(XA, 0, XR, YA),
        "control": db.Box(0, 0, XA, YA), "right corner": db.Box(XR, 0, W, YA),
        "top cap": db.Box(0, YT, W, Htot)}
    return ly, plan


def _column_trans(c: int, XA: int, P: int) -> db.Trans:
    """Where the slice or top cap of array column c goes: as drawn on even columns, mirrored on
    odd ones (the bitcells alternate the same way)."""
    return db.Trans(XA + c * P, 0) if c % 2 == 0 else db.Trans(db.Trans.M90, XA + (c + 1) * P, 0)


def outline(width: int, height: int, pin_tracks) -> tuple[int, int]:
    sw, sh = tracks.site()
    step = math.lcm(sw, pin_tracks.x_pitch)
    return -(-width // step) * step, -(-height // sh) * sh


def _pin_on_track(pen: Pen, xt: int, x: int) -> db.Box:
    """A pin centred on track xt from the macro edge to PIN_TOP, joined by a jog to the block's
    stub at x (which starts at PIN_TOP). Returns the pin shape."""
    hw = JOG_W // 2
    pen.box(PIN_LAYER, xt - hw, 0, xt + hw, PIN_TOP + JOG_W)
    pen.box(PIN_LAYER, min(x, xt) - hw, PIN_TOP, max(x, xt) + hw, PIN_TOP + JOG_W)
    return db.Box(xt - hw, 0, xt + hw, PIN_TOP)


def wordline_nets(bank: Bank) -> dict[str, str]:
    """The schematic top's net for each decoder wordline port (WWL<r> -> its top-level name)."""
    from ..cells import decoder as dec_netlist
    line = next(ln for ln in bank_netlist.top(bank).lines if ln.startswith("XDEC "))
    nets = line.split()[1:-1]
    return {p: n for p, n in zip(dec_netlist.ports(bank), nets) if "WL" in p}


def _net_names(pen: Pen, bank: Bank, geom, lines, pair, sl, XA: int, YA: int) -> None:
    """Names of the internal nets, on the text datatype: the LVS then checks each name against
    the schematic's net of that name (and resolves the array's symmetry at once), and the
    extraction keeps them, so the extracted netlist has RBL<c>, WWL<r>, SAE, PREB ..."""
    P, RH = geom.width, geom.height
    bl = column.bitline_x(geom.labels, P)
    for c in range(bank.bits):
        for n, x in bl.items():
            xx = XA + c * P + (x if c % 2 == 0 else P - x)
            pen.text("Metal2.text", f"{n}{c}", xx, YA - 100)
    c, x = bank.bits, bl["RBL"]
    pen.text("Metal2.text", bank_netlist.REPLICA_RBL, XA + c * P + (x if c % 2 == 0 else P - x), YA - 100)
    wl = wordline_nets(bank)
    for row in range(bank.words):
        k, rr = divmod(row, 2)
        for n, (y0, y1) in lines.row(rr).items():
            if n != "VSS":
                pen.text("Metal3.text", wl[f"{n}{row}"], XA - 100, YA + 2 * k * RH + (y0 + y1) // 2)
    for n, y in sl.lines.items():
        pen.text("Metal3.text", n, XA + 100, y)
    for n, x in pair.bus_x.items():
        pen.text("Metal4.text", n, x, YA + 100)


def _via_cell(ly: db.Layout, tech: Technology, via: str) -> db.Cell:
    c = ly.create_cell(f"zalvo_{via.lower()}")
    Pen(ly, c, tech).box(via, -95, -95, 95, 95)
    return c


def _corner(ly: db.Layout, tech: Technology, width: int, height: int) -> db.Cell:
    """Bottom right: the bottom-strip buses stacked up to the right Metal5 straps."""
    r = Rules(tech)
    c = ly.create_cell("zalvo_corner")
    pen = Pen(ly, c, tech)
    vdd = (width - STRAP_VDD[1], width - STRAP_VDD[0])
    vss = (width - STRAP_VSS[1], width - STRAP_VSS[0])
    for (y0, y1), (s0, s1) in ((BUS_VSS, vss), (BUS_VDD, vdd)):
        pen.box("Metal2", 0, y0, s1, y1)
        stack(pen, r, db.Box(s0 + 500, y0, s1 - 500, y1), 2, 5)
    for x0, x1 in (vss, vdd):
        pen.box("Metal5", x0, 0, x1, height)
    pen.box("prBoundary", 0, 0, width, height)
    return c


def _top_cap(ly, tech, top, bank, geom, XA, XR, YT, W, edge_w) -> None:
    """Above the array: the array's VSS Metal2 lines onto a Metal4 bus, the edge VDD Metal2 buses
    onto a Metal3 bus; both stacked to the Metal5 straps at each side."""
    r = Rules(tech)
    P = geom.width
    # one column cap, mirrored on odd columns like the bitcells
    cap = ly.create_cell("zalvo_topcap")
    pen = Pen(ly, cap, tech)
    x = P - geom.labels["VSS"][1]
    pen.box("Metal4", 0, TOP_VSS[0], P, TOP_VSS[1])
    pen.box("Metal3", 0, TOP_VDD[0], P, TOP_VDD[1])
    box = db.Box(x - 300, TOP_VSS[0], x + 300, TOP_VSS[1])
    pen.box("Metal2", x - 100, 0, x + 100, box.top)
    pen.box("Metal2", box.left, box.bottom, box.right, box.top)
    stack(pen, r, box, 2, 4)
    pen.box("prBoundary", 0, 0, P, TOP_H)
    B = bank.bits
    for cp in (0, 1):
        nc = (B - cp + 1) // 2
        t = db.Trans(XA, YT) if cp == 0 else db.Trans(db.Trans.M90, XA + 2 * P, YT)
        if nc:
            top.insert(db.CellInstArray(cap.cell_index(), t, db.Vector(2 * P, 0), db.Vector(0, 0), nc, 1))
    # the replica column's cap: its write bitlines tied, WBL to the VSS bus and WBLB to the VDD
    # bus, so that every write of a row stores 0 in the row's replica cell
    rcap = ly.create_cell("zalvo_topcap_replica")
    rcap.insert(db.CellInstArray(cap.cell_index(), db.Trans()))
    pen = Pen(ly, rcap, tech)
    for n, (y0, y1), hi in (("WBL", TOP_VSS, 4), ("WBLB", TOP_VDD, 3)):
        x = P - geom.labels[n][1]
        x0, x1 = (x - 100, x + 300) if x < P // 2 else (x - 300, x + 100)   # pad away from the edge
        pen.box("Metal2", x - 100, 0, x + 100, y1 - 200)
        box = db.Box(x0, y0 + 200, x1, y1 - 200)
        pen.box("Metal2", box.left, box.bottom, box.right, box.top)
        stack(pen, r, box, 2, hi)
    pen.box("prBoundary", 0, 0, P, TOP_H)
    top.insert(db.CellInstArray(rcap.cell_index(), _column_trans(B, XA, P) * db.Trans(0, YT)))
    pen = Pen(ly, top, tech)
    # left part: power column to the array, with the left edge buses
    pen.box("Metal4", STRAP_VSS[0], YT + TOP_VSS[0], XA, YT + TOP_VSS[1])
    pen.box("Metal3", STRAP_VDD[0], YT + TOP_VDD[0], XA, YT + TOP_VDD[1])
    stack(pen, r, db.Box(STRAP_VSS[0] + 500, YT + TOP_VSS[0], STRAP_VSS[1] - 500, YT + TOP_VSS[1]), 4, 5)
    stack(pen, r, db.Box(STRAP_VDD[0] + 500, YT + TOP_VDD[0], STRAP_VDD[1] - 500, YT + TOP_VDD[1]), 3, 5)
    for x0, x1 in (STRAP_VSS, STRAP_VDD):
        pen.box("Metal5", x0, YT, x1, YT + TOP_H)
    vx0, vx1 = XA - VDD_BUS[0], XA - VDD_BUS[1]
    pen.box("Metal2", vx0, YT, vx1, YT + TOP_VDD[1])
    via_array(pen, r, db.Box(vx0, YT + TOP_VDD[0], vx1, YT + TOP_VDD[1]), 2)
    pen.box("Metal4", XA - VSS_BUS[0], YT, XA - VSS_BUS[1], YT + TOP_VSS[1])
    # right part
    vss = (W - STRAP_VSS[1], W - STRAP_VSS[0])
    vdd = (W - STRAP_VDD[1], W - STRAP_VDD[0])
    pen.box("Metal4", XR, YT + TOP_VSS[0], vss[1], YT + TOP_VSS[1])
    pen.box("Metal3", XR, YT + TOP_VDD[0], vdd[1], YT + TOP_VDD[1])
    stack(pen, r, db.Box(vss[0] + 500, YT + TOP_VSS[0], vss[1] - 500, YT + TOP_VSS[1]), 4, 5)
    stack(pen, r, db.Box(vdd[0] + 500, YT + TOP_VDD[0], vdd[1] - 500, YT + TOP_VDD[1]), 3, 5)
    for x0, x1 in (vss, vdd):
        pen.box("Metal5", x0, YT, x1, YT + TOP_H)
    vx0, vx1 = XR + VDD_BUS[1], XR + VDD_BUS[0]
    pen.box("Metal2", vx0, YT, vx1, YT + TOP_VDD[1])
    via_array(pen, r, db.Box(vx0, YT + TOP_VDD[0], vx1, YT + TOP_VDD[1]), 2)
    pen.box("Metal4", XR + VSS_BUS[1], YT, XR + VSS_BUS[0], YT + TOP_VSS[1])


def write(bank: Bank, out: Path, tech: Technology | None = None) -> tuple[Path, Plan]:
    """Write <out>/<name>.gds.gz (hierarchical, compressed) and return it with the plan."""
    ly, plan = build(bank, tech)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{plan.name}.gds.gz"
    tmp = out / f".{plan.name}.{os.getpid()}.gds.gz"   # replaced whole: a reader never sees half
    save(ly, tmp)
    os.replace(tmp, path)
    return path, plan


def write_gds(bank: Bank, path: Path, tech: Technology | None = None) -> dict:
    """Write the bank to `path` (a .gds.gz suffix compresses: 64x32 stays under 50 kB) and return
    its size facts and plan (for the LEF and the datasheet)."""
    ly, plan = build(bank, tech)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    save(ly, path)
    return dict(path=path, width_um=plan.width / 1000, height_um=plan.height / 1000,
                area=plan.width * plan.height * 1e-6,
                blocks={k: (b.width() / 1000, b.height() / 1000) for k, b in plan.blocks.items()},
                plan=plan, layout=ly)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.layout.bank", description=__doc__.split("\n")[0])
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True)
    ap.add_argument("--out", type=Path, default=Path("build") / "bank")
    ap.add_argument("--png", type=Path, help="also write the datasheet picture here")
    a = ap.parse_args(argv)
    try:
        bank = Bank(words=a.words, bits=a.bits, stagger=a.stagger)
        path, plan = write(bank, a.out)
        if a.png:
            from .picture import render_bank
            render_bank(a.png, bank)
    except (DescriptionError, KitMissing) as e:
        print(f"bank layout: {e}", file=sys.stderr)
        return 2
    print(f"{plan.name}: {plan.width / 1000:.2f} x {plan.height / 1000:.2f} um = "
          f"{plan.width * plan.height * 1e-6:.0f} um^2 -> {path} ({path.stat().st_size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
