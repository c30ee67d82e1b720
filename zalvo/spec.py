"""The specification table (spec.toml) held against measured figures: `zalvo spec`."""
from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .corners import PROCESSES, TEMPERATURES
from .results import Figure

TABLE = Path(__file__).with_name("spec.toml")
CHECKS = {"ge": lambda v, l: v >= l, "le": lambda v, l: v <= l,
          "gt": lambda v, l: v > l, "lt": lambda v, l: v < l}
# Which end of a figure is worst, by the check's direction (worst() below: NaN first).
WORST = {"ge": min, "gt": min, "le": max, "lt": max}
SYM = {"ge": ">=", "le": "<=", "gt": ">", "lt": "<"}


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    unit: str
    check: str
    requested: float    # the figure as first requested
    limit: float        # the specification's limit: never eased
    reason: str
    corners: tuple[str, ...]
    mc_corners: tuple[str, ...] = ()
    view: str = ""      # when set, only figures of this view count (e.g. "extracted")

    def required(self) -> list[tuple[str, str]]:
        """(corner, kind) pairs that must be measured for the row to count."""
        names: list[str] = []
        for c in self.corners:
            names += ptgrid() if c == "ptgrid" else [c]
        return [(c, "nominal") for c in names] + [(c, "mc") for c in self.mc_corners]


def undecided(value: float) -> bool:
    """A figure that is not a number (NaN: a measurement that did not decide)."""
    return isinstance(value, float) and math.isnan(value)


def worst(check: str, items: list, key=lambda x: x):
    """The worst of `items` by the check's direction. An undecided figure is worse than any
    number: min and max alone would keep or drop a NaN by its place in the list (every
    comparison with it is false), so a NaN at one corner could hide behind the others."""
    nan = [x for x in items if undecided(key(x))]
    return nan[0] if nan else WORST[check](items, key=key)


def ptgrid() -> list[str]:
    return [f"{p}_{t:g}C" for p in PROCESSES for t in TEMPERATURES]


def load_table(path: Path = TABLE) -> list[Row]:
    data = tomllib.loads(path.read_text())
    rows = []
    for r in data["row"]:
        if r["check"] not in CHECKS:
            raise ValueError(f"spec row {r['id']}: check {r['check']!r} not in {list(CHECKS)}")
        if r["limit"] != r["requested"]:
            if CHECKS[r["check"]](r["requested"], r["limit"]):
                raise ValueError(f"spec row {r['id']}: limit {r['limit']:g} is eased from the "
                                 f"requested {r['requested']:g}; a limit is never eased")
            if not r.get("reason"):
                raise ValueError(f"spec row {r['id']}: limit stricter than requested without a "
                                 f"reason")
        rows.append(Row(r["id"], r["figure"], r["unit"], r["check"], r["requested"], r["limit"],
                        r.get("reason", ""), tuple(r["corners"]), tuple(r.get("mc_corners", ())),
                        r.get("view", "")))
    return rows


def unbuilt(path: Path = TABLE) -> list[dict]:
    """What the table lists as asked for and not built ([[unbuilt]]: id, what, limit)."""
    out = tomllib.loads(path.read_text()).get("unbuilt", [])
    for u in out:
        if not all(u.get(k) for k in ("id", "what", "limit")):
            raise ValueError(f"spec unbuilt entry without id, what or limit: {u}")
    return out


@dataclass
class Status:
    row: Row
    value: float | None = None        # worst measured value over the required corners
    corner: str = ""                  # where the worst value was measured
    view: str = ""
    missing: list[str] = field(default_factory=list)
    worst: Figure | None = None       # the figure that sets the row (its detail names its run)
    undecided: list[str] = field(default_factory=list)   # corners whose figure is NaN

    @property
    def measured(self) -> bool:
        return self.value is not None and not self.missing and not self.undecided

    @property
    def passed(self) -> bool:
        return self.measured and CHECKS[self.row.check](self.value, self.row.limit)

    @property
    def verdict(self) -> str:
        """pass / fail / not measured. A figure already beyond the limit fails the row even
        while other corners are still missing; so does an undecided (NaN) figure, which no
        check passes."""
        if self.value is not None and not CHECKS[self.row.check](self.value, self.row.limit):
            return "fail"
        return "pass" if self.passed else "not measured"


def evaluate(rows: list[Row], figures: list[Figure]) -> list[Status]:
    out = []
    for row in rows:
        st = Status(row)
        mine = [f for f in figures if f.row == row.id and (not row.view or f.view == row.view)]
        cand = []
        for corner, kind in row.required():
            got = [f for f in mine if f.corner == corner and f.kind == kind]
            if not got:
                st.missing.append(corner + (" (MC)" if kind == "mc" else ""))
            cand += got
        if cand:
            w = worst(row.check, cand, key=lambda f: f.value)
            st.value, st.view, st.worst = w.value, w.view, w
            st.undecided = [_where(f) for f in cand if undecided(f.value)]
            st.corner = _where(w)
            if w.detail.get("variant"):      # a size-dependent figure: which variant sets it
                st.corner += f" {w.detail['variant']}"
            if len(cand) > 1 and all(f.value == w.value for f in cand):
                st.corner = f"all {len({f.corner for f in cand})} corners alike"
        out.append(st)
    return out


def _where(f: Figure) -> str:
    return f.corner + (" MC mean-3s" if f.kind == "mc" else "")


def fmt(v: float | None) -> str:
    """A figure as the tables print it."""
    if v is None:
        return "-"
    if undecided(v):
        return "NaN"
    if math.isinf(v):
        return "none flips" if v > 0 else "-inf"
    return f"{v:.4g}"


def report(statuses: list[Status]) -> str:
    sym = SYM
    head = f"{'row':18} {'figure':>11} {'unit':6} {'worst corner':50} {'limit':>9} " \
           f"{'requested':>9}  result"
    lines = [head, "-" * len(head)]
    for s in statuses:
        r = s.row
        lim = f"{sym[r.check]} {r.limit:g}"
        asked = f"{sym[r.check]} {r.requested:g}"
        if s.undecided:
            res = f"FAIL: not a number at {', '.join(s.undecided)}"
        elif s.verdict == "fail":
            res = "FAIL" + (f" (also not measured at {len(s.missing)} corners)" if s.missing else "")
        elif s.measured:
            res = "pass"
        elif s.value is not None:
            res = f"not measured at {', '.join(s.missing[:3])}" + ("..." if len(s.missing) > 3 else "")
        else:
            res = "not measured"
        src = ", committed" if s.worst and s.worst.detail.get("source") else ""
        corner = f"{s.corner} ({s.view}{src})" if s.corner else ""
        lines.append(f"{r.id:18} {fmt(s.value):>11} {r.unit:6} {corner:50} {lim:>9} {asked:>9}  {res}")
        if r.reason:
            lines.append(f"{'':18} limit stricter than requested: {r.reason}")
    n_pass = sum(s.passed for s in statuses)
    lines.append(f"{n_pass}/{len(statuses)} rows pass; rows not measured count as failing")
    return "\n".join(lines)


def as_json(statuses: list[Status]) -> str:
    return json.dumps([{
        "id": s.row.id, "figure": s.row.figure, "unit": s.row.unit, "check": s.row.check,
        "value": None if s.value is None or not math.isfinite(s.value) else s.value,
        "unbounded": s.value is not None and math.isinf(s.value),
        "corner": s.corner, "view": s.view, "limit": s.row.limit, "requested": s.row.requested,
        "source": s.worst.detail.get("source", "") if s.worst else "",
        "reason": s.row.reason, "measured": s.measured, "passed": s.passed,
        "verdict": s.verdict, "undecided": s.undecided,
        "missing": s.missing} for s in statuses], indent=1)
