"""Planted layout faults: the sign-off must catch each, and pass the clean layout.

  rbl_short     a Metal2 bridge from RBL0 to the VSS line in cell (0,0) of the tile -> LVS must fail
  cnt_e         the Q gate contact moved 50 nm toward the P-row Activ (its Metal1 patched so that only
                the spacing is wrong): rule Cnt.e, "Cont on GatPoly space to Activ" >= 0.14 um, now
                0.09 um -> DRC must fail and report Cnt.e

    python -m zalvo.signoff.faults        # clean DRC+LVS, then both faults
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..description import Bitcell
from ..kit import KitMissing
from ..layout import tile
from ..layout.draw import Pen, Rules
from ..tech import load_technology
from .drc import run_drc
from .lvs import run_lvs
from .tools import BUILD, ToolMissing

CNT_E_SHIFT = 50   # nm toward the Activ: 0.14 -> 0.09 um


@dataclass
class Vehicle:
    gds: Path
    top: str
    cdl: Path


def _write(ly: db.Layout, t: tile.Tile, name: str, cell: Bitcell, build: Path | None) -> Vehicle:
    d = (build or BUILD) / "faults" / name
    d.mkdir(parents=True, exist_ok=True)
    gds, cdl = d / f"{t.name}.gds", d / f"{t.name}.cdl"
    ly.write(str(gds))
    cdl.write_text(tile.netlist(t.rows, t.cols, cell))
    return Vehicle(gds, t.name, cdl)


def rbl_short(cell: Bitcell | None = None, build: Path | None = None) -> Vehicle:
    cell = cell or Bitcell()
    tech = load_technology()
    ly, t = tile.build(2, 2, cell, tech)
    g = t.cell
    xs = (g.labels["RBL"][1], g.labels["VSS"][1])
    y, h = g.marks["m2_free_y"], Rules(tech).Mn_a
    bridge = db.Box(min(xs), y - h // 2, max(xs), y + h // 2)
    top = ly.cell(t.name)
    Pen(ly, top, tech).box("Metal2", *_coords(placement_of(t) * bridge))
    return _write(ly, t, "rbl_short", cell, build)


def cnt_e(cell: Bitcell | None = None, build: Path | None = None) -> Vehicle:
    cell = cell or Bitcell()
    tech = load_technology()
    r = Rules(tech)
    ly, t = tile.build(2, 2, cell, tech)
    bc = ly.cell(cell.name)
    pen = Pen(ly, bc, tech)
    old = db.Box(*t.cell.marks["q_gate_contact"])
    shapes = bc.shapes(pen.li("Cont"))
    hits = [s for s in shapes.each() if s.box == old]
    if len(hits) != 1:
        raise RuntimeError("Q gate contact not found in the cell")
    new = old.moved(0, CNT_E_SHIFT)
    shapes.erase(hits[0])
    shapes.insert(new)
    # keep the contact covered and end-capped by Metal1, so Cnt.e is the only broken rule
    pen.box("Metal1", new.left - r.M1_c1, old.bottom, new.right + r.M1_c1, new.top)
    gap = (t.cell.marks["p_row_bottom"] - new.top) / 1000
    if gap >= tech.rule("Cnt_e"):
        raise AssertionError("the moved contact still meets Cnt.e")
    return _write(ly, t, "cnt_e", cell, build)


def placement_of(t: tile.Tile) -> db.Trans:
    return tile.placement(0, 0, t.cell.width, t.cell.height)


def _coords(b: db.Box) -> tuple[int, int, int, int]:
    return b.left, b.bottom, b.right, b.top


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.faults", description=__doc__.split("\n")[0])
    ap.add_argument("--mp", type=int, default=1)
    ap.add_argument("--skip-clean", action="store_true", help="only the faulty layouts")
    a = ap.parse_args(argv)
    ok = True
    try:
        if not a.skip_clean:
            out = tile.write(BUILD / "layout")
            d = run_drc(out["tile_gds"], out["tile_top"], BUILD / "faults" / "clean" / "drc", a.mp)
            lv = run_lvs(out["tile_gds"], out["tile_top"], out["tile_cdl"], BUILD / "faults" / "clean" / "lvs")
            print(f"clean      DRC {'PASS' if d.passed else 'FAIL'}  LVS {'PASS' if lv.passed else 'FAIL'}")
            ok &= d.passed and lv.passed
        v = rbl_short()
        lv = run_lvs(v.gds, v.top, v.cdl, BUILD / "faults" / "rbl_short" / "lvs")
        print(f"rbl_short  LVS {'PASS (fault MISSED)' if lv.passed else 'FAIL (caught)'}")
        ok &= not lv.passed
        v = cnt_e()
        d = run_drc(v.gds, v.top, BUILD / "faults" / "cnt_e" / "drc", a.mp)
        print(f"cnt_e      DRC violations {d.violations} -> "
              f"{'caught' if 'Cnt.e' in d.violations else 'MISSED'}")
        ok &= "Cnt.e" in d.violations
    except (KitMissing, ToolMissing, RuntimeError) as e:
        print(f"faults: {e}", file=sys.stderr)
        return 2
    print("faults-layout PASS" if ok else "faults-layout FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
