"""`zalvo bench`: run the bitcell benches and store their figures for `zalvo spec` and the report."""
from __future__ import annotations

import json
import sys
import time

from .. import results, spec
from ..corners import parse
from ..description import Bank
from ..ngspice import BUILD
from . import bitcell as B
from . import glitch

WHAT = ("area", "snm", "wtrip", "read", "disturb", "leakage", "retention", "glitch", "mc")
EXTRACTED = ("snm", "wtrip", "read", "leakage")   # re-run on the extracted cell


def extracted_cell(bank: Bank, build) -> B.CellUnderTest:
    """The cell under test from its Magic extraction (layout drawn from the same description)."""
    from ..signoff import pex
    path = pex.extract(cell=bank.cell, build=build)
    text = path.read_text()
    return B.CellUnderTest(bank, view="extracted", cell_text=text, split_text=pex.split(text),
                           tag="cell_pex", build=build)


def _row_corners(row_id: str, extra):
    """The corners the spec row needs, plus any the user asked for (e.g. the full grid)."""
    row = next(r for r in spec.load_table() if r.id == row_id)
    named = [parse(c) for c in row.corners]
    return named + [c for c in extra if c.name not in {n.name for n in named}]


def _mc_corners(row_id: str):
    row = next(r for r in spec.load_table() if r.id == row_id)
    return [parse(c) for c in row.mc_corners]


def cell_area(bank: Bank) -> B.BenchOut:
    """Area of the cell as drawn from the description (layout boundary)."""
    from ..layout import bitcell as cell_layout
    from ..layout.draw import new_layout
    _, g = cell_layout.draw(new_layout(), bank.cell)
    w, h = g.width / 1000, g.height / 1000
    return B.BenchOut([B.Figure("cell_area", "layout", g.area_um2, "layout",
                                detail=dict(width_um=w, height_um=h))])


def main(args) -> int:
    from ..cli import _corners
    what = list(WHAT) if "all" in args.what else args.what
    if "all" in args.what and args.view == "extracted":
        what = list(EXTRACTED)
    unknown = [w for w in what if w not in WHAT]
    if unknown:
        raise ValueError(f"unknown bench {unknown}; choose from {', '.join(WHAT)}")
    extra = [] if args.corners == "ci" else _corners(args.corners)
    suffix = "" if args.corners == "ci" else "_" + ("grid" if args.corners == "grid" else "custom")
    bank = Bank()
    build = args.build or BUILD
    if args.view == "extracted":
        cut = extracted_cell(bank, build)
        suffix += "_extracted"
        bad = [w for w in what if w not in EXTRACTED]
        if bad:
            raise ValueError(f"benches {bad} run on the schematic only; extracted: {EXTRACTED}")
    else:
        cut = B.CellUnderTest(bank, build=build)
    curves_dir = results.results_dir(build).parent / "curves"
    curves_dir.mkdir(parents=True, exist_ok=True)

    jobs = {
        "area": lambda: cell_area(bank),
        "snm": lambda: B.hold_snm_bench(cut, _row_corners("hold_snm", extra)),
        "wtrip": lambda: B.write_trip_bench(cut, _row_corners("write_trip", extra)),
        "read": lambda: B.read_swing_bench(cut, _row_corners("read_swing", extra)),
        "disturb": lambda: B.read_disturb_bench(cut, _row_corners("rwl_disturb", extra)),
        "leakage": lambda: B.leakage_bench(cut, _row_corners("leakage", extra)),
        "retention": lambda: B.retention_bench(cut),
        # the wwl_glitch figure only (H = 0.5 VDD); `zalvo glitch` draws the W(H) curves
        "glitch": lambda: B.BenchOut(glitch.figures(glitch.glitch_bench(
            cut, _row_corners("wwl_glitch", extra), spec_only=True, build=build))),
        "mc": lambda: B.mc_bench(cut, args.mc, args.seed, _mc_corners("hold_snm"),
                                 _mc_corners("write_trip")),
    }
    for w in what:
        t0 = time.monotonic()
        print(f"zalvo bench {w} ({cut.view}, corners: {args.corners})", file=sys.stderr, flush=True)
        out = jobs[w]()
        name = f"bitcell_{w}{suffix}" + ("" if w != "mc" else f"{args.mc}")
        results.save(name, out.figures, build)
        (curves_dir / f"{name}.json").write_text(json.dumps(out.curves, default=float))
        for f in out.figures:
            print(f"  {f.row:18} {f.corner:16} {f.kind:8} {f.value:10.4g}", file=sys.stderr)
        print(f"  done in {time.monotonic() - t0:.1f} s", file=sys.stderr, flush=True)
    return 0
