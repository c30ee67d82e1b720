"""What is not met or not built: the list `zalvo spec --unmet` prints, and CI at its end.

One list in four parts, each item with its figure (a row's worst over its corners, or "not
built") and why it is listed:

- cell rows: rows measured on the bitcell, shared by every variant, that fail or are not measured
  at every corner the row names;
- variant rows: for each variant of the family (zalvo.generate.family), its size rows
  (zalvo.variant.SIZE_ROWS) that fail or are not measured;
- not built: what the specification lists as asked for and not built (spec.toml [[unbuilt]]),
  and each variant whose views from its own characterization (Liberty at every Liberty corner,
  Verilog, datasheet) are not committed under macros/, were made on another netlist or carry
  setup/hold not judged on the bank;
- listed misses: test cases that fail today, kept in tests/misses.toml with their reason, with
  what the last test run recorded for each (the plugin tests/misses.py writes that record).

Figures: the build folder's results, and the committed figures made on today's netlist of each
variant or of the cell (macros/<variant>/characterization.json, reports/bounce_figures.json,
reports/bitcell_figures.json). The list is empty only when everything is built and met. A file
it needs that is missing or does not parse stops it with an error: it is never printed short.
"""
from __future__ import annotations

import json
import math
import tomllib
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

from . import spec, variant
from .description import Bank
from .results import Figure, figures_from

ROOT = Path(__file__).resolve().parents[1]
MACROS = ROOT / "macros"
# the committed figures `zalvo bounce --report` and `zalvo report` write beside their reports
BOUNCE_FIGURES_FILE, CELL_FIGURES_FILE = "bounce_figures.json", "bitcell_figures.json"
BOUNCE_FIGURES = ROOT / "reports" / BOUNCE_FIGURES_FILE
CELL_FIGURES = ROOT / "reports" / CELL_FIGURES_FILE
MISSES = ROOT / "tests" / "misses.toml"
MISS_RECORD = "test_misses.json"     # in the build folder: what the last test run saw
PARTS = ("cell rows", "variant rows", "not built", "listed misses")


class ListError(RuntimeError):
    """The list cannot be made: a file it reads is missing or does not parse."""


@dataclass
class Item:
    part: str        # one of PARTS
    scope: str       # "cell", a variant tag, or a test file
    what: str        # row id, unbuilt id, "characterization", or a test name
    figure: str      # best figure with its unit, "not measured" or "not built"
    limit: str
    reason: str


@lru_cache(maxsize=None)
def fingerprint(bank: Bank) -> str:
    from .generate import fingerprint as fp
    return fp(bank)


def _read_json(path: Path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise ListError(f"{path.name}: {e}") from None


def macro_dir(bank: Bank) -> Path:
    """Where a variant's committed views lie (macros/zalvo_sram_64x32_nostagger/ for 64x32
    without stagger)."""
    return MACROS / variant.prefix(bank)


@lru_cache(maxsize=None)
def _committed_in(path: Path) -> str:
    """ (commit abc1234, 2026-12-17): the commit that last changed a committed file, when git
    knows it."""
    import subprocess
    try:
        r = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h, %ad",
                            "--date=short", "--", str(path)], capture_output=True, text=True,
                           timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return ""
    return f" (commit {r.stdout.strip()})" if r.returncode == 0 and r.stdout.strip() else ""


def committed_characterization(bank: Bank) -> list[Figure]:
    """Figures of the variant's committed characterization, when it was made on today's netlist."""
    path = macro_dir(bank) / "characterization.json"
    if not path.exists():
        return []
    data = _read_json(path)
    if data.get("fingerprint") != fingerprint(bank):
        return []
    src = dict(source=f"macros/{path.parent.name}/characterization.json{_committed_in(path)}")
    out = []
    for c, ch in data["corners"].items():
        out += [Figure("access_time", c, ch["access_ns"], ch.get("view", "schematic"), detail=src),
                Figure("read_swing", c, ch["read_swing_mv"], ch.get("view", "schematic"), detail=src),
                Figure("bank_leakage", c, ch["leakage_per_bit_pa"], "schematic", detail=src)]
    return out


def committed_bounce(bank: Bank) -> list[Figure]:
    """The variant's bounce figures in reports/bounce_figures.json made on today's netlist (a
    committed file: missing, it stops the list)."""
    runs = _read_json(BOUNCE_FIGURES)
    src = f"reports/{BOUNCE_FIGURES.name}{_committed_in(BOUNCE_FIGURES)}"
    out = []
    for name, figs in runs.items():
        if name.startswith(f"{variant.prefix(bank)}_bounce_"):
            out += [variant.own_row(_sourced(f, src), bank)
                    for f in figures_from(figs, BOUNCE_FIGURES.name)
                    if f.detail.get("fingerprint") == fingerprint(bank)]
    return out


def _sourced(f: Figure, source: str) -> Figure:
    """A committed figure, marked with the file (and commit) it was read from."""
    f.detail = dict(f.detail, source=source)
    return f


def committed_cell() -> list[Figure]:
    """The cell rows' figures of reports/bitcell_figures.json made on today's bitcell."""
    from .generate import cell_fingerprint
    fp = cell_fingerprint(Bank())
    src = f"reports/{CELL_FIGURES.name}{_committed_in(CELL_FIGURES)}"
    return [_sourced(f, src) for f in figures_from(_read_json(CELL_FIGURES), CELL_FIGURES.name)
            if f.detail.get("fingerprint") == fp]


def committed(bank: Bank) -> list[Figure]:
    return committed_characterization(bank) + committed_bounce(bank)


def _figure(s: spec.Status) -> str:
    if s.value is None:
        return "not measured"
    if s.undecided:
        return "not a number"
    if math.isinf(s.value):
        return "none flips" if s.value > 0 else "fails (no figure)"
    return f"{s.value:.4g} {s.row.unit}"


def _reason(s: spec.Status) -> str:
    miss = ", ".join(s.missing[:4]) + (f" and {len(s.missing) - 4} more" if len(s.missing) > 4
                                       else "")
    if s.undecided:
        return f"undecided (NaN) at {', '.join(s.undecided)}" + (f"; not measured at {miss}" if miss else "")
    if s.verdict == "fail":
        return f"fails at {s.corner} ({s.view})" + (f"; not measured at {miss}" if miss else "")
    return f"not measured at {miss}"


def _row_items(part: str, scope: str, statuses: list[spec.Status]) -> list[Item]:
    """One item per row measured and not met; the rows no run measured at all, one item."""
    bad = [s for s in statuses if not s.passed]
    items = [Item(part, scope, s.row.id, _figure(s), f"{spec.SYM[s.row.check]} {s.row.limit:g} "
                  f"{s.row.unit}", _reason(s)) for s in bad if s.value is not None]
    none = [s.row.id for s in bad if s.value is None]
    if none:
        items.append(Item(part, scope, ", ".join(none), "not measured", "",
                          "no run has measured " + ("it" if len(none) == 1 else "them")))
    return items


def _views_missing(bank: Bank) -> str | None:
    """Why the variant's characterized views are not built, or None when they are."""
    from .generate import LIBERTY_CORNERS
    from .views import liberty
    d = macro_dir(bank)
    char = d / "characterization.json"
    if not char.exists():
        return "no characterization of its own extracted bank"
    if _read_json(char).get("fingerprint") != fingerprint(bank):
        return "its characterization was made on another netlist than today's"
    want = [liberty.file_name(bank, c.name) for c in LIBERTY_CORNERS] + \
        [f"{bank.name}.v", f"{bank.name}_datasheet.md"]
    missing = [f for f in want if not (d / f).exists()]
    if missing:
        return f"missing {', '.join(missing)}"
    from .generate import read_char
    try:
        record = read_char(d)
    except (OSError, ValueError, KeyError) as e:
        raise ListError(f"{char.parent.name}: {e}") from None
    latch_only = [c for c, ch in record.get("corners", {}).items() if "window_tests" not in ch]
    if latch_only:
        return (f"setup/hold at {', '.join(latch_only)} are the input latches' instants, not "
                f"judged on the bank (benches/setup_hold.py): the Liberty may let ADDR, DIN, WE "
                f"or CE change where the bank misreads or miswrites")
    from .benches.setup_hold import class_tests
    want = set(class_tests(bank))
    partial = {c: sorted(want - {t for t, v in ch["window_tests"].items() if _judged(v)})
               for c, ch in record["corners"].items()}
    partial = {c: t for c, t in partial.items() if t}
    if partial:
        return ("setup/hold not judged on every path at every slew: " + "; ".join(
            f"{c} lacks {', '.join(t)}" for c, t in partial.items()) + " (entries missing, "
            "benches/setup_hold.py class_tests): the Liberty may let one address bit change "
            "where the bank misreads")
    return None


def _judged(tables: dict) -> bool:
    """Whether one window test's tables {kind: {edge: [[ns]]}} hold a figure at every entry."""
    try:
        rows = [r for k in ("setup", "hold") for e in ("rise", "fall") for r in tables[k][e]]
    except (KeyError, TypeError):
        return False
    return bool(rows) and all(v is not None for r in rows for v in r)


def misses(path: Path | None = None) -> list[dict]:
    """tests/misses.toml (or `path`): each listed test case with its reason."""
    path = path or MISSES
    if not path.exists():
        raise ListError(f"{path.name} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ListError(f"{path.name}: {e}") from None
    out = data.get("miss", [])
    for m in out:
        if not m.get("test") or not m.get("reason") or "::" not in m["test"]:
            raise ListError(f"{path.name}: an entry without test or reason: {m}")
    return out


def _miss_items(build: Path | None) -> list[Item]:
    from .results import results_dir
    rec_path = results_dir(build).parent / MISS_RECORD
    record = _read_json(rec_path) if rec_path.exists() else {}
    items = []
    for m in misses():
        where, name = m["test"].split("::", 1)
        got = record.get(m["test"])
        if got is None:
            seen = "not run in this build"
        elif got["outcome"] == "failed":
            seen = f"fails as listed: {got['message']}"
        else:
            seen = "NOW PASSES: take it off tests/misses.toml"
        items.append(Item("listed misses", where, name, seen, "", " ".join(m["reason"].split())))
    return items


def build_list(build: Path | None = None) -> list[Item]:
    from .generate import family
    rows = spec.load_table()
    size_rows = [r for r in rows if r.id in variant.SIZE_ROWS]
    cell_rows = [r for r in rows if r.id not in variant.SIZE_ROWS]
    items = _row_items("cell rows", "cell",
                       spec.evaluate(cell_rows, variant.load(build) + committed_cell()))
    for bank in family():
        tag = variant.tag(bank)
        figs = variant.load(build, tag) + committed(bank)
        items += _row_items("variant rows", tag, spec.evaluate(size_rows, figs))
    for u in spec.unbuilt():
        items.append(Item("not built", "family", u["id"], "not built", u["limit"], u["what"]))
    for bank in family():
        why = _views_missing(bank)
        if why:
            items.append(Item("not built", variant.tag(bank), "characterization", "not built",
                              "Liberty x4, Verilog, datasheet", why))
    return items + _miss_items(build)


def as_text(items: list[Item]) -> str:
    lines = []
    for part in PARTS:
        mine = [i for i in items if i.part == part]
        lines.append(f"-- {part}: {len(mine) or 'none'}")
        for i in mine:
            lim = "" if not i.limit else f" (asked: {i.limit})" if part == "not built" \
                else f" (limit {i.limit})"
            lines.append(f"  {i.scope:16} {i.what:22} {i.figure:>14}{lim}: {i.reason}")
    lines.append(f"unmet: {len(items)} items" if items else
                 "unmet: none (every row met, everything built)")
    return "\n".join(lines)


def as_json(items: list[Item]) -> str:
    return json.dumps({p: [asdict(i) for i in items if i.part == p] for p in PARTS}, indent=1)
