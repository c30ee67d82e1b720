"""DRC with the kit's full KLayout deck: main + extra ("maximal") rules, no density (a tile is not a
finished chip area), nothing waived. The verdict is read per rule from the report databases, and the
runner's exit status must agree with it.

    python -m zalvo.signoff.drc                      # 2x2 tile, written from the description
    python -m zalvo.signoff.drc --gds X.gds --top T  # any layout
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from ..kit import KitMissing, find_kit
from .tools import BUILD, ToolMissing, fresh_dir, kit_python, need, need_file, run


@dataclass
class DrcResult:
    top: str
    counts: dict[str, int]              # every rule category in the reports -> violations
    seconds: float
    run_dir: Path
    returncode: int
    reports: list[Path] = field(default_factory=list)

    @property
    def violations(self) -> dict[str, int]:
        return {k: v for k, v in sorted(self.counts.items()) if v}

    @property
    def passed(self) -> bool:
        return not self.violations

    def table(self) -> str:
        lines = [f"DRC {self.top}: {len(self.counts)} rule categories checked, "
                 f"{sum(self.violations.values())} violations, {self.seconds:.0f} s ({self.run_dir})"]
        if self.violations:
            w = max(len(k) for k in self.violations)
            lines += [f"  {k:<{w}}  {v}" for k, v in self.violations.items()]
        lines.append("DRC PASS" if self.passed else "DRC FAIL")
        return "\n".join(lines)


def read_counts(reports: list[Path]) -> dict[str, int]:
    """Violations per rule category. The merged *_full report repeats the per-table ones, so a
    category's count is the largest seen in any report, never a sum."""
    counts: dict[str, int] = {}
    for path in reports:
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for cat in db.each_category():
            counts[cat.name()] = max(counts.get(cat.name(), 0), cat.num_items())
    return counts


def run_drc(gds: Path, top: str, run_dir: Path | None = None, mp: int = 1,
            threads: int = 1) -> DrcResult:
    """Run the deck; `threads` goes to the runner's --density_thr, which sets the thread count of
    every deck it runs: with more than one thread klayout 0.30.8 crashed or hung now and then here
    (about 1 run in 6), with one it never did and was no slower on this small layout."""
    kit = find_kit()
    deck = need_file(kit.run_drc, "kit DRC runner run_drc.py")
    need("klayout", "the kit's DRC runner calls the klayout binary")
    gds = need_file(Path(gds).resolve(), "layout")
    run_dir = fresh_dir((run_dir or BUILD / "signoff" / "drc" / top).resolve())
    cmd = [kit_python(), str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density", f"--mp={mp}", f"--density_thr={threads}"]
    r = run(cmd, run_dir / "drc.log", timeout=900)
    if r.returncode != 0 and "Backtrace:" in r.log.read_text(errors="replace"):
        # klayout 0.30.8 now and then crashes while freeing the deck's layouts after the checks;
        # one rerun in a fresh directory, the crash log kept beside it
        crash = run_dir.with_name(run_dir.name + "_crashed")
        fresh_dir(crash)
        r.log.rename(crash / "drc.log")
        fresh_dir(run_dir)
        r = run(cmd, run_dir / "drc.log", timeout=900)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"DRC produced no report database (exit {r.returncode}); see {r.log}")
    res = DrcResult(top, read_counts(reports), r.seconds, run_dir, r.returncode, reports)
    if res.passed != (r.returncode == 0):
        raise RuntimeError(f"DRC runner exit {r.returncode} disagrees with its reports "
                           f"({sum(res.violations.values())} violations); see {r.log}")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.drc", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, help="layout to check (default: write the tile first)")
    ap.add_argument("--top", help="top cell of --gds")
    ap.add_argument("--rows", type=int, default=2)
    ap.add_argument("--cols", type=int, default=2)
    ap.add_argument("--mp", type=int, default=1, help="deck partitions in parallel (1 is fastest here: each partition re-derives the layers)")
    ap.add_argument("--threads", type=int, default=1, help="klayout threads per deck (see run_drc)")
    ap.add_argument("--run-dir", type=Path)
    a = ap.parse_args(argv)
    try:
        if a.gds:
            if not a.top:
                ap.error("--top is required with --gds")
            gds, top = a.gds, a.top
        else:
            from ..layout import tile
            out = tile.write(BUILD / "layout", a.rows, a.cols)
            gds, top = out["tile_gds"], out["tile_top"]
        res = run_drc(gds, top, a.run_dir, a.mp, a.threads)
    except (KitMissing, ToolMissing, RuntimeError) as e:
        print(f"drc: {e}", file=sys.stderr)
        return 2
    print(res.table())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
