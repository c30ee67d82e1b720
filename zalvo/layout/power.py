"""Supply helpers: via arrays and metal stacks between the drawn metals (Metal1..Metal5)."""
from __future__ import annotations

import klayout.db as db

from .draw import Pen, Rules

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


def via_array(pen: Pen, r: Rules, box: db.Box, level: int) -> int:
    """Fill `box` (the overlap of Metal<level> and Metal<level+1>) with Via<level>; returns the
    count. Spacing is the array rule (V*.b1), so any array size passes."""
    a = r.V1_a if level == 1 else r.Vn_a
    sp = r.V1_b1 if level == 1 else r.Vn_b1
    enc = r.V1_c1 if level == 1 else r.Vn_c1
    w, h = box.width() - 2 * enc, box.height() - 2 * enc
    nx, ny = (w + sp) // (a + sp), (h + sp) // (a + sp)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for Via{level} in {box}")
    x0 = box.left + enc + _g((w - nx * a - (nx - 1) * sp) // 2)
    y0 = box.bottom + enc + _g((h - ny * a - (ny - 1) * sp) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (a + sp), y0 + j * (a + sp)
            pen.box(VIAS[level - 1], x, y, x + a, y + a)
    return nx * ny


def stack(pen: Pen, r: Rules, box: db.Box, lo: int, hi: int) -> None:
    """Metal<lo> .. Metal<hi> joined inside `box`: the box drawn on every metal lo+1..hi-1 and via
    arrays between each pair (the end metals are expected to be drawn by the caller)."""
    for m in range(lo + 1, hi):
        pen.box(METALS[m - 1], box.left, box.bottom, box.right, box.top)
    for level in range(lo, hi):
        via_array(pen, r, box, level)


def _g(v: int) -> int:
    return v // 5 * 5
