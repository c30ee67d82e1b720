"""A PNG of the bitcell, drawn by KLayout's own renderer with the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from ..description import Bitcell
from ..kit import find_kit
from .tile import cell_vehicle

# drawn layers worth seeing; wells/implants are shown as outlines by the kit's .lyp styles
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (189, 0)}
MAX_BYTES = 50_000


def render(path: Path, cell: Bitcell | None = None, width_px: int = 420) -> Path:
    """Write the cell picture (PNG, kept under 50 kB) and return its path."""
    ly, top = cell_vehicle(cell)
    return save(ly, top, path, width_px)


def render_bank(path: Path, bank=None, width_px: int = 560) -> Path:
    """The bank's layout picture for the datasheet (PNG, kept under 50 kB)."""
    from ..description import Bank
    from .bank import build
    ly, plan = build(bank or Bank())
    return save(ly, plan.name, path, width_px, shown=BANK_SHOWN)


# the bank at datasheet size: wells, diffusion, poly and the routing metals; no vias or contacts
BANK_SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (189, 0)}


def save(ly: db.Layout, top: str, path: Path, width_px: int, shown: set | None = None) -> Path:
    """Render `top` of `ly` with the kit's layer colours into a PNG under MAX_BYTES."""
    shown = shown or SHOWN
    gds = path.with_name(path.stem + "_picture.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    try:
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(gds), True)
        view.load_layer_props(str(find_kit().lyp))
        cv = view.cellview(0)
        cv.cell = cv.layout().cell(top)
        it = view.begin_layers()
        while not it.at_end():
            lp = it.current()
            lp.visible = (lp.source_layer, lp.source_datatype) in shown
            view.set_layer_properties(it, lp)
            it.next()
        view.max_hier()
        view.zoom_fit()
        bb = ly.cell(top).bbox()
        h = int(width_px * bb.height() / bb.width())
        for w in (width_px, width_px * 3 // 4, width_px // 2, width_px // 3):
            view.save_image_with_options(str(path), w, int(h * w / width_px), 0, 0, 0,
                                         db.DBox(), False)
            if path.stat().st_size < MAX_BYTES:
                break
    finally:
        gds.unlink(missing_ok=True)
    return path
