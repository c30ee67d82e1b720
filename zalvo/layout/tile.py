"""Sign-off vehicles: the bitcell mirrored into a small tile, and the single cell, each with an edge
frame, plus the LVS reference netlist of the tile.

Mirroring: the two rows share the N-well (row 1 is flipped in y), columns face each other with the
cells' x=0 edges (the left column is flipped in x). Inside an array the neighbours supply the N-well,
pSD and ThickGateOx that the cell stops at its boundary; at the tile's outer boundary `_frame` adds
them (NWell/pSD shapes that touch an outer edge are continued outward by NW.c1, ThickGateOx is grown
by the same amount), the way an array's edge cells will have to.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cells import bitcell as bitcell_netlist
from ..description import Bitcell
from ..tech import Technology, load_technology
from . import bitcell as bitcell_layout
from .draw import Pen, Rules, new_layout, save

COLUMN_PORTS = ("WBL", "WBLB", "RBL")
ROW_PORTS = ("WWL", "RWL")


@dataclass
class Tile:
    name: str
    rows: int
    cols: int
    ports: tuple[str, ...]
    width: int    # nm, without the frame
    height: int
    cell: bitcell_layout.Geometry


def tile_name(rows: int, cols: int) -> str:
    return f"zalvo_tile_{rows}x{cols}"


def placement(r: int, c: int, w: int, h: int) -> db.Trans:
    """Where cell (row r, column c) sits: flipped in x on even columns, in y on odd rows."""
    fx, fy = c % 2 == 0, r % 2 == 1
    x = (c + 1) * w if fx else c * w
    y = (r + 1) * h if fy else r * h
    if fx and fy:
        return db.Trans(db.Trans.R180, x, y)
    if fx:
        return db.Trans(db.Trans.M90, x, y)
    if fy:
        return db.Trans(db.Trans.M0, x, y)
    return db.Trans(x, y)


def _frame(layout: db.Layout, top: db.Cell, tech: Technology, bbox: db.Box) -> None:
    """Continue edge-touching NWell and pSD outward, and grow ThickGateOx, around the tile."""
    r = Rules(tech)
    pad = r.NW_c1
    pen = Pen(layout, top, tech)
    for name in ("NWell", "pSD"):
        reg = db.Region(top.begin_shapes_rec(pen.li(name))).merged()
        add = db.Region()
        for _ in range(2):   # second pass fills the corners from the first pass's extensions
            cur = reg + add
            for side in ("l", "r", "b", "t"):
                if side == "l":
                    probe, grow = db.Box(bbox.left, bbox.bottom, bbox.left + 1, bbox.top), (-pad, 0)
                elif side == "r":
                    probe, grow = db.Box(bbox.right - 1, bbox.bottom, bbox.right, bbox.top), (pad, 0)
                elif side == "b":
                    probe, grow = db.Box(bbox.left, bbox.bottom, bbox.right, bbox.bottom + 1), (0, -pad)
                else:
                    probe, grow = db.Box(bbox.left, bbox.top - 1, bbox.right, bbox.top), (0, pad)
                for poly in (cur & db.Region(probe)).each():
                    b = poly.bbox()
                    if side in "lr":
                        x0, x1 = sorted((b.left if side == "l" else b.right,
                                         (b.left if side == "l" else b.right) + grow[0]))
                        add.insert(db.Box(x0, b.bottom, x1, b.top))
                    else:
                        y0, y1 = sorted((b.bottom if side == "b" else b.top,
                                         (b.bottom if side == "b" else b.top) + grow[1]))
                        add.insert(db.Box(b.left, y0, b.right, y1))
        for poly in add.merged().each():
            top.shapes(pen.li(name)).insert(poly)
    top.shapes(pen.li("ThickGateOx")).insert(bbox.enlarged(pad, pad))


def build(rows: int = 2, cols: int = 2, cell: Bitcell | None = None,
          tech: Technology | None = None) -> tuple[db.Layout, Tile]:
    """A rows x cols tile with top-level labels per row/column. Up to two rows share one N-well and
    VDD strap; taller tiles (DRC of the bottom-to-bottom abutment) have one VDD net per row pair
    and only the first is labelled, so LVS takes tiles of one or two rows."""
    if rows < 1 or cols < 1:
        raise ValueError("a tile needs at least one row and one column")
    cell = cell or Bitcell()
    tech = tech or load_technology()
    ly = new_layout()
    bc, g = bitcell_layout.draw(ly, cell, tech)
    name = tile_name(rows, cols)
    top = ly.create_cell(name)
    pen = Pen(ly, top, tech)
    for r in range(rows):
        for c in range(cols):
            t = placement(r, c, g.width, g.height)
            top.insert(db.CellInstArray(bc.cell_index(), t))
            for port, (layer, x, y) in g.labels.items():
                if port not in cell.ports:
                    continue
                if port in COLUMN_PORTS:
                    label = f"{port}{c}" if r == 0 else None
                elif port in ROW_PORTS:
                    label = f"{port}{r}" if c == 0 else None
                else:
                    label = port if (r, c) == (0, 0) else None
                if label:
                    p = t * db.Point(x, y)
                    pen.text(layer, label, p.x, p.y)
    bbox = db.Box(0, 0, cols * g.width, rows * g.height)
    top.shapes(pen.li("prBoundary")).insert(bbox)
    _frame(ly, top, tech, bbox)
    return ly, Tile(name, rows, cols, tile_ports(rows, cols), bbox.width(), bbox.height(), g)


def tile_ports(rows: int, cols: int) -> tuple[str, ...]:
    return (tuple(f"{p}{c}" for c in range(cols) for p in COLUMN_PORTS)
            + tuple(f"{p}{r}" for r in range(rows) for p in ROW_PORTS) + ("VDD", "VSS"))


def netlist(rows: int = 2, cols: int = 2, cell: Bitcell | None = None) -> str:
    """LVS reference: the bitcell subckt (M devices) and the tile instancing it."""
    if rows > 2:
        raise ValueError("LVS tiles have one or two rows (one VDD strap)")
    cell = cell or Bitcell()
    lines = [bitcell_netlist.netlist(cell, form="lvs"),
             f".subckt {tile_name(rows, cols)} {' '.join(tile_ports(rows, cols))}"]
    for r in range(rows):
        for c in range(cols):
            nets = dict(WBL=f"WBL{c}", WBLB=f"WBLB{c}", RBL=f"RBL{c}", WWL=f"WWL{r}",
                        RWL=f"RWL{r}", VDD="VDD", VSS="VSS")
            lines.append(f"X_r{r}c{c} {' '.join(nets[p] for p in cell.ports)} {cell.name}")
    lines += [f".ends {tile_name(rows, cols)}", ""]
    return "\n".join(lines)


def cell_vehicle(cell: Bitcell | None = None, tech: Technology | None = None) -> tuple[db.Layout, str]:
    """The single cell as the top (for extraction and picture): no frame, the cell's own labels."""
    ly = new_layout()
    kc, _ = bitcell_layout.draw(ly, cell or Bitcell(), tech or load_technology())
    return ly, kc.name


def write(build_dir: Path, rows: int = 2, cols: int = 2, cell: Bitcell | None = None) -> dict:
    """Write cell GDS, tile GDS and the tile's reference netlist under build_dir; returns paths."""
    build_dir.mkdir(parents=True, exist_ok=True)
    cell = cell or Bitcell()
    ly, top = cell_vehicle(cell)
    cell_gds = build_dir / f"{top}.gds"
    save(ly, cell_gds)
    tly, t = build(rows, cols, cell)
    tile_gds = build_dir / f"{t.name}.gds"
    save(tly, tile_gds)
    tile_cdl = build_dir / f"{t.name}.cdl"
    if rows <= 2:
        tile_cdl.write_text(netlist(rows, cols, cell))
    cell_cdl = build_dir / f"{cell.name}.cdl"
    cell_cdl.write_text(bitcell_netlist.netlist(cell, form="lvs"))
    return dict(cell_gds=cell_gds, cell_top=top, cell_cdl=cell_cdl,
                tile_gds=tile_gds, tile_top=t.name, tile_cdl=tile_cdl)
