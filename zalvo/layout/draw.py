"""Drawing helpers: integer nanometre boxes on named kit layers, snapped to the manufacturing grid.

All coordinates are integers in nm (database unit 1 nm); rule values come from `Technology.rule`
and are converted once by `Rules`, so a drawn edge is always a sum of grid-multiple numbers.
"""
from __future__ import annotations

import klayout.db as db

from ..tech import Technology

DBU = 0.001  # um per database unit


def nm(um: float, grid_nm: int = 5) -> int:
    """um -> nm, rounded up to the grid (a rule minimum is never undercut by rounding)."""
    n = int(round(um * 1000))
    return -(-n // grid_nm) * grid_nm


class Rules:
    """Kit rule values in nm, by kit rule name (`r.Cnt_a`)."""

    def __init__(self, tech: Technology):
        self.tech = tech
        self.grid = nm(tech.grid, 1)

    def __getattr__(self, name: str) -> int:
        if name.startswith("_"):
            raise AttributeError(name)
        return nm(self.tech.rule(name), self.grid)

    def area(self, name: str) -> int:
        """An area rule in nm^2."""
        return int(round(self.tech.rule(name) * 1e6))


class Pen:
    """Draws boxes and texts into one cell on the kit's layers."""

    def __init__(self, layout: db.Layout, cell: db.Cell, tech: Technology):
        self.layout, self.cell, self.tech = layout, cell, tech

    def li(self, name: str) -> int:
        lay, dt = self.tech.layer(name)
        return self.layout.layer(lay, dt)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: {(x0, y0, x1, y1)}")
        b = db.Box(x0, y0, x1, y1)
        self.cell.shapes(self.li(layer)).insert(b)
        return b

    def wire(self, layer: str, x0: int, y0: int, x1: int, y1: int, width: int, ext: int) -> None:
        """A straight wire from (x0, y0) to (x1, y1), `ext` past each end: one GDS path, less
        than half the bytes of the same rectangle as a boundary (the 64x32 file limit)."""
        self.cell.shapes(self.li(layer)).insert(
            db.Path([db.Point(x0, y0), db.Point(x1, y1)], width, ext, ext))

    def square(self, layer: str, cx: int, cy: int, size: int) -> db.Box:
        h = size // 2
        return self.box(layer, cx - h, cy - h, cx - h + size, cy - h + size)

    def text(self, layer: str, name: str, x: int, y: int) -> None:
        self.cell.shapes(self.li(layer)).insert(db.Text(name, db.Trans(x, y)))


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def save(ly: db.Layout, path) -> None:
    """Write `ly` to `path` (.gds, or .gds.gz compressed) without the write time GDS stamps on
    the library and every cell by default: the same design gives the same bytes, so a file size
    (docs/limits.md section 11) does not move with the date the file was made."""
    opt = db.SaveLayoutOptions()
    opt.set_format_from_filename(str(path))
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
