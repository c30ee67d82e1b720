"""python -m zalvo.layout: write the bitcell and tile GDS, the tile's LVS netlist and the cell picture."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..kit import KitMissing
from ..signoff.tools import BUILD
from . import tile
from .picture import render


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.layout", description=__doc__.split(":")[1].strip())
    ap.add_argument("--out", type=Path, default=BUILD / "layout", help="output folder")
    ap.add_argument("--rows", type=int, default=2)
    ap.add_argument("--cols", type=int, default=2)
    ap.add_argument("--png", type=Path, help="picture path (default: <out>/bitcell_layout.png)")
    a = ap.parse_args(argv)
    try:
        out = tile.write(a.out, a.rows, a.cols)
        png = render(a.png or a.out / "bitcell_layout.png")
    except KitMissing as e:
        print(f"layout: {e}", file=sys.stderr)
        return 2
    from .bitcell import draw
    from .draw import new_layout
    _, g = draw(new_layout())
    print(f"cell {out['cell_top']}: {g.width / 1000:.3f} x {g.height / 1000:.3f} um = "
          f"{g.area_um2:.2f} um^2")
    for k in ("cell_gds", "tile_gds", "tile_cdl"):
        print(f"  {out[k]}")
    print(f"  {png} ({png.stat().st_size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
