"""A PNG of the bitcell, drawn by KLayout's own renderer with the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from ..description import Bitcell
from ..kit import find_kit
from .draw import save as save_gds
from .tile import cell_vehicle

# drawn layers worth seeing; wells/implants are shown as outlines by the kit's .lyp styles
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (189, 0)}
# A picture is sized to its content: the widest rendering that stays within this budget, 70 % of
# the 50 KB file limit (a dense bank compresses worse than a sparse one of the same width).
PICTURE_BYTES = 35_000


def render(path: Path, cell: Bitcell | None = None, width_px: int = 420) -> Path:
    """Write the cell picture (PNG, kept under 50 kB) and return its path."""
    ly, top = cell_vehicle(cell)
    return save(ly, top, path, width_px)


def render_bank(path: Path, bank=None, width_px: int = 560, gds: Path | None = None) -> Path:
    """The bank's layout picture for the datasheet (PNG within PICTURE_BYTES), from its written
    GDS when given (no second layout build), else from the description."""
    from ..description import Bank
    bank = bank or Bank()
    if gds is not None:
        return _render(Path(gds), bank.name, path, width_px, BANK_SHOWN)
    from .bank import build
    ly, plan = build(bank)
    return save(ly, plan.name, path, width_px, shown=BANK_SHOWN)


# the bank at datasheet size: wells, diffusion, poly and the routing metals; no vias or contacts
BANK_SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (189, 0)}


def save(ly: db.Layout, top: str, path: Path, width_px: int, shown: set | None = None) -> Path:
    """Render `top` of `ly` with the kit's layer colours into a PNG within PICTURE_BYTES."""
    gds = path.with_name(path.stem + "_picture.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    save_gds(ly, gds)
    try:
        return _render(gds, top, path, width_px, shown or SHOWN)
    finally:
        gds.unlink(missing_ok=True)


def _render(gds: Path, top: str, path: Path, width_px: int, shown: set) -> Path:
    """Render `top` of the GDS file with the kit's layer colours; narrower until within budget."""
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
    bb = cv.cell.bbox()
    w = width_px
    while True:
        view.save_image_with_options(str(path), w, round(w * bb.height() / bb.width()), 0,
                                     0, 0, db.DBox(), False)
        if path.stat().st_size <= PICTURE_BYTES or w < 160:
            break
        w = int(w * 0.85)
    return path
