"""Critical glitch curves W(H) on the write wordline of an unselected row.

Method: the critical penetration curves of
*Estudi de la influència de les interconnexions en el disseny microelectrònic* (Moll Echeto, UPC),
chapter 8, section 8.1, applied to the 8T cell as the "memory element":
a trapezoidal pulse of amplitude H and width W on WWL either flips the stored value or not, and the
boundary W(H) between the two has a horizontal asymptote, the amplitude below which no width flips.

Bench (templates/glitch.cir.j2), stated once here:
- pulse: 0 -> H -> 0, rise = fall = EDGE_NS (0-100 %), W = width at half amplitude
  (flat top + EDGE_NS); shortest pulse W_MIN_NS, longest W_MAX_NS;
- verdict: sign of Q - QB SETTLE_NS after the pulse has ended (|Q - QB| under UNDECIDED of VDD is
  reported as undecided: the cell was still resolving);
- four conditions per corner: stored 1 and stored 0, bitlines (a) idle (both at VDD, the precharge
  level) or (b) as a neighbouring write leaves them (the bitline that helps the flip at 0 V);
- asymptote: WWL ramped 0 -> VDD in RAMP_NS (quasi-static), level at which Q - QB changes sign;
- search: per (corner, condition, H) a bracket [lo, hi] in W, lo the widest pulse seen not to flip,
  hi the narrowest seen to flip; each round tries PROBES widths spaced geometrically inside the
  bracket (a k-section of log W; bisection is PROBES = 1) until hi - lo <= max(RTOL * lo, ATOL_NS).
  The first round spans W_MIN_NS..W_MAX_NS; if W_MAX_NS does not flip, W(H) = inf (no flip).
  Probes of one round are packed into decks of up to CELLS_PER_DECK cells, each cell with its own
  WWL source, so one ngspice run decides many trials.

The spec figure `wwl_glitch` is lo at H = 0.5 VDD (the widest pulse verified not to flip: the true
boundary lies in (lo, hi]), worst of the four conditions, math.inf when W_MAX_NS does not flip.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..corners import CI_CORNERS, Corner, grid, parse
from ..description import Bank
from ..ngspice import BUILD, Deck, jobs, render, run_many
from ..results import Figure, run_stamp, save, stamp_text
from .bitcell import CellUnderTest

EDGE_NS = 0.1          # rise and fall time of the glitch, 0-100 %
DELAY_NS = 1.0         # hold before the pulse starts
SETTLE_NS = 30.0       # after the pulse, before Q - QB is read: many regeneration times even at SS
W_MIN_NS = EDGE_NS     # a triangle: no flat top
W_MAX_NS = 2000.0      # "very long" pulse: 2 us, against ns cell dynamics
RTOL = 0.05            # bracket tolerance, relative ...
ATOL_NS = 0.02         # ... or absolute, whichever is larger
PROBES = 7             # widths per bracket per round (first round: PROBES + 1 incl. both ends)
MAX_ROUNDS = 8
CELLS_PER_DECK = 32
RAMP_NS = 10000.0      # asymptote ramp; 10x slower moved the TT level by 2 mV (see glitch.md)
UNDECIDED = 0.25       # fraction of VDD
STEP_NS = 0.01         # printing step of tran; ngspice picks its own step under LTE control
SPEC_H = 0.5           # H / VDD of the wwl_glitch row
# Curve points: H = asym + f * (VDD - asym); dense near the asymptote where W(H) bends up. The
# point just below the asymptote checks it with pulses: W_MAX_NS there must not flip.
FRACTIONS = (-0.01, 0.003, 0.01, 0.03, 0.07, 0.15, 0.3, 0.5, 0.75, 1.0)

CONDITIONS = ((1, "idle"), (0, "idle"), (1, "write"), (0, "write"))


def cond_name(state: int, bitlines: str) -> str:
    return f"q{state}_{bitlines}"


# ---------------------------------------------------------------- search logic (no ngspice)
@dataclass
class Search:
    """Flip boundary in W at one (corner, condition, H). Assumes flip(W) is monotonic (wider flips
    more easily); a violation is recorded, and the bracket keeps the narrowest flip seen."""
    key: tuple
    w_min: float = W_MIN_NS
    w_max: float = W_MAX_NS
    rtol: float = RTOL
    atol: float = ATOL_NS
    lo: float = 0.0                 # widest width seen not to flip (0: none yet)
    hi: float = math.inf            # narrowest width seen to flip (inf: none yet)
    tried: dict = field(default_factory=dict)
    nonmonotonic: bool = False
    undecided: int = 0

    def record(self, w: float, flipped: bool) -> None:
        self.tried[w] = flipped
        flips = [x for x, f in self.tried.items() if f]
        self.hi = min(flips, default=math.inf)
        keeps = [x for x, f in self.tried.items() if not f]
        if any(x > self.hi for x in keeps):
            self.nonmonotonic = True
        self.lo = max((x for x in keeps if x < self.hi), default=0.0)

    @property
    def status(self) -> str:
        if not self.tried:
            return "pending"
        if self.hi <= self.w_min:
            return "below_min"      # even the shortest pulse flips: W(H) <= w_min
        if self.lo >= self.w_max:
            return "no_flip"        # the longest pulse does not flip: W(H) = inf
        if self.hi - self.lo <= max(self.rtol * self.lo, self.atol):
            return "bracketed"
        return "open"

    @property
    def done(self) -> bool:
        return self.status in ("below_min", "no_flip", "bracketed")

    def probes(self, k: int = PROBES) -> list[float]:
        if not self.tried:
            return geometric(self.w_min, self.w_max, k + 1)
        if self.done:
            return []
        return geometric(self.lo, self.hi, k + 2)[1:-1]

    @property
    def w(self) -> float:
        """Boundary estimate: geometric middle of the bracket; inf when nothing flips."""
        if self.status == "no_flip":
            return math.inf
        if self.status == "below_min":
            return self.w_min
        return math.sqrt(self.lo * self.hi)

    @property
    def w_safe(self) -> float:
        """Widest pulse verified not to flip (inf when none flips): the conservative figure."""
        return math.inf if self.status == "no_flip" else self.lo


def geometric(a: float, b: float, n: int) -> list[float]:
    """n points from a to b inclusive, equally spaced in log."""
    if n == 1:
        return [math.sqrt(a * b)]
    r = (b / a) ** (1.0 / (n - 1))
    return [round(a * r ** i, 6) for i in range(n - 1)] + [b]


def run_searches(searches: list[Search], evaluate, k: int = PROBES, max_rounds: int = MAX_ROUNDS,
                 log=None) -> list[Search]:
    """Drive the searches round by round. evaluate(list of (search, w)) -> list of (flipped,
    undecided); all searches of a round are handed over at once so they can share decks."""
    for rnd in range(max_rounds):
        todo = [(s, w) for s in searches for w in s.probes(k)]
        if not todo:
            break
        if log:
            log(f"round {rnd + 1}: {len(todo)} trials, "
                f"{sum(not s.done for s in searches)} open brackets")
        for (s, w), (flipped, undecided) in zip(todo, evaluate(todo)):
            s.record(w, flipped)
            s.undecided += bool(undecided)
    return searches


# ---------------------------------------------------------------- decks
def _cell(name: str, corner: Corner, state: int, bitlines: str, **kw) -> dict:
    # the bitline that helps the flip: WBL pulls Q (stored 1) down, WBLB pulls QB (stored 0) down
    low = bitlines == "write"
    return dict(name=name, wbl="bll" if (low and state == 1) else "blh",
                wblb="bll" if (low and state == 0) else "blh",
                q=corner.vdd if state else 0, qb=0 if state else corner.vdd,
                sign=1 if state else -1, **kw)


def _ctx(cut: CellUnderTest, title: str) -> dict:
    # SOA counting off: the models would print per Newton iteration; rated-voltage checks belong to
    # the write/read benches, this one asks only whether the stored value survives.
    return dict(title=title, view=cut.view, soa=False, cell=cut.cell_text, cell_name=cut.cell_name)


def ramp_deck(cut: CellUnderTest, corner: Corner) -> Deck:
    cells = [_cell(f"a{i}", corner, s, b) for i, (s, b) in enumerate(CONDITIONS)]
    text = render("glitch.cir.j2", corner, mode="ramp", cells=cells, ramp=RAMP_NS, step=1,
                  tmax=RAMP_NS / 1000, **_ctx(cut, "WWL glitch asymptote: slow WWL ramp"))
    return Deck(f"{cut.tag}_glitch_asym_{corner.name}", text,
                tuple(f"{p}_a{i}" for i in range(len(CONDITIONS)) for p in ("end", "h")))


def pulse_deck(cut: CellUnderTest, corner: Corner, trials: list[tuple[int, str, float, float]],
               name: str) -> Deck:
    """trials: (state, bitlines, H volts, W ns) per cell."""
    # flat top of at least 0.1 ps: ngspice reads a PULSE width of 0 as "not given" = tstop
    cells = [_cell(f"t{i}", corner, s, b, h=round(h, 5), flat=round(max(w - EDGE_NS, 1e-4), 6))
             for i, (s, b, h, w) in enumerate(trials)]
    wmax = max(t[3] for t in trials)
    tstop = DELAY_NS + wmax + EDGE_NS + SETTLE_NS
    # Step cap: fine for short pulses, coarser for long ones (the pulse edges are breakpoints
    # and the local-truncation-error control still shortens steps while a cell switches).
    tmax = min(max(wmax / 20, 0.05), 5.0)
    text = render("glitch.cir.j2", corner, mode="pulse", cells=cells, delay=DELAY_NS, edge=EDGE_NS,
                  step=STEP_NS, tstop=round(tstop, 4), tmax=tmax,
                  **_ctx(cut, "WWL glitch: one trapezoidal pulse per cell"))
    return Deck(name, text, tuple(f"end_t{i}" for i in range(len(trials))))


class Evaluator:
    """Turns a round's trials into decks (per corner, sorted by W so a deck's cells need similar
    simulated time), runs them in parallel and returns the verdicts."""

    def __init__(self, cut: CellUnderTest, corners: dict[str, Corner], build: Path | None):
        self.cut, self.corners, self.build, self.round = cut, corners, build, 0
        self.seconds = 0.0

    def __call__(self, todo):
        self.round += 1
        by_corner: dict[str, list[int]] = {}
        for idx, (s, w) in enumerate(todo):
            by_corner.setdefault(s.key[0], []).append(idx)
        decks, slots = [], []
        for cname, idxs in by_corner.items():
            c = self.corners[cname]
            idxs.sort(key=lambda i: todo[i][1])
            for j in range(0, len(idxs), CELLS_PER_DECK):
                chunk = idxs[j:j + CELLS_PER_DECK]
                trials = [(todo[i][0].key[1], todo[i][0].key[2], todo[i][0].key[3], todo[i][1])
                          for i in chunk]
                decks.append(pulse_deck(self.cut, c, trials,
                                        f"{self.cut.tag}_glitch_{cname}_r{self.round}_{j // CELLS_PER_DECK}"))
                slots.append((c, chunk))
        out: list = [None] * len(todo)
        for (c, chunk), res in zip(slots, run_many(decks, self.build)):
            self.seconds += res.seconds
            for k, i in enumerate(chunk):
                d = res[f"end_t{k}"]
                out[i] = (d < 0, abs(d) < UNDECIDED * c.vdd)
        return out


# ---------------------------------------------------------------- bench
@dataclass
class CornerResult:
    corner: Corner
    asym: dict = field(default_factory=dict)       # condition -> H volts, or None (no flip at VDD)
    searches: list = field(default_factory=list)

    def at(self, h_frac: float) -> list[Search]:
        return [s for s in self.searches if abs(s.key[3] - h_frac * self.corner.vdd) < 1e-6]


def heights(corner: Corner, asym: float | None, spec_only: bool) -> list[float]:
    """H values (V) to search at for one condition."""
    spec = round(SPEC_H * corner.vdd, 5)
    if spec_only:
        return [spec]
    if asym is None:     # nothing flips even at DC VDD: confirm with pulses at the two ends
        return sorted({spec, corner.vdd})
    # the spec point is searched even below the asymptote: pulses confirm what the ramp says
    return sorted({round(asym + f * (corner.vdd - asym), 5) for f in FRACTIONS} | {spec})


def glitch_bench(cut: CellUnderTest, corners, spec_only: bool = False, build: Path | None = None,
                 log=None) -> list[CornerResult]:
    corners = list(corners)
    log = log or (lambda m: None)
    log(f"asymptotes: {len(corners)} ramp decks ({RAMP_NS / 1000:g} us WWL ramp)")
    res = {c.name: CornerResult(c) for c in corners}
    for c, r in zip(corners, run_many([ramp_deck(cut, c) for c in corners], build)):
        for i, (s, b) in enumerate(CONDITIONS):
            h = r[f"h_a{i}"]
            res[c.name].asym[cond_name(s, b)] = None if h < 0 else h
    searches = []
    for c in corners:
        for s, b in CONDITIONS:
            for h in heights(c, res[c.name].asym[cond_name(s, b)], spec_only):
                srch = Search((c.name, s, b, h))
                searches.append(srch)
                res[c.name].searches.append(srch)
    run_searches(searches, Evaluator(cut, {c.name: c for c in corners}, build), log=log)
    for r in res.values():
        for s in r.searches:
            a = r.asym[cond_name(s.key[1], s.key[2])]
            if s.status != "no_flip" and (a is None or s.key[3] < a):
                log(f"WARNING {r.corner.name} {cond_name(s.key[1], s.key[2])}: a pulse of "
                    f"H = {s.key[3]:.3f} V flips below the ramp asymptote {a}")
            if s.nonmonotonic or s.undecided:
                log(f"WARNING {s.key}: nonmonotonic={s.nonmonotonic} undecided={s.undecided}")
    return [res[c.name] for c in corners]


def figures(results: list[CornerResult], view: str = "schematic") -> list[Figure]:
    """wwl_glitch: widest pulse at H = 0.5 VDD verified not to flip, worst of the four conditions."""
    out = []
    for r in results:
        at = r.at(SPEC_H)
        worst = min(at, key=lambda s: s.w_safe)
        detail = {cond_name(s.key[1], s.key[2]): dict(lo_ns=s.lo, hi_ns=s.hi, status=s.status)
                  for s in at}
        detail.update(h_v=SPEC_H * r.corner.vdd, worst=(cond_name(worst.key[1], worst.key[2]) if math.isfinite(worst.w_safe)
                             else "none flips up to W_max"),
                      asymptote_v=r.asym, edge_ns=EDGE_NS, w_def="width at half amplitude",
                      w_max_ns=W_MAX_NS, settle_ns=SETTLE_NS)
        out.append(Figure("wwl_glitch", r.corner.name, worst.w_safe, view, detail=detail))
    return out


def single_trial(cut: CellUnderTest, corner: Corner, state: int, bitlines: str, h: float, w: float,
                 build: Path | None = None) -> float:
    """Signed final separation (> 0 kept, < 0 flipped) of one pulse: a sanity check of the bench."""
    deck = pulse_deck(cut, corner, [(state, bitlines, h, w)],
                      f"{cut.tag}_glitch_single_{corner.name}_{cond_name(state, bitlines)}")
    return run_many([deck], build, progress=False)[0]["end_t0"]


# ---------------------------------------------------------------- outputs
CSV_FIELDS = ("corner", "process", "vdd_v", "temp_c", "state", "bitlines", "asym_v", "h_v",
              "h_frac", "w_lo_ns", "w_hi_ns", "w_ns", "status", "nonmonotonic", "undecided")


def _f(x) -> str:
    if x is None:
        return ""
    return "inf" if math.isinf(x) else f"{x:.5g}"


def write_csv(results: list[CornerResult], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(CSV_FIELDS)
        for r in results:
            c = r.corner
            for s in sorted(r.searches, key=lambda s: (s.key[1], s.key[2], s.key[3])):
                _, st, bl, h = s.key
                wr.writerow([c.name, c.process, c.vdd, c.temp, st, bl,
                             _f(r.asym[cond_name(st, bl)]), _f(h), f"{h / c.vdd:.4f}",
                             _f(s.lo), _f(s.hi), _f(s.w), s.status, int(s.nonmonotonic),
                             s.undecided])
    return path


def read_csv(path: Path) -> list[dict]:
    with open(path) as fh:
        return list(csv.DictReader(fh))


def plot(rows: list[dict], path: Path, title: str, max_bytes: int | None = None) -> Path:
    """W(H) per corner: one panel per corner for a few corners, one normalised panel for many."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(r["corner"] for r in rows))
    style = {"q1_write": ("C0", "-"), "q0_write": ("C1", "--"),
             "q1_idle": ("C2", "-"), "q0_idle": ("C3", "--")}
    few = len(corners) <= 6
    ncol = 2 if few else 1
    nrow = math.ceil(len(corners) / 2) if few else 1
    fig, axes = plt.subplots(nrow, ncol, figsize=(7.5, 2.6 * nrow if few else 5), squeeze=False)
    from matplotlib.ticker import NullFormatter
    for ax in axes.flat:
        ax.set_xscale("log")
        ax.set_xlim(W_MIN_NS, 100)
        ax.xaxis.set_minor_formatter(NullFormatter())   # minor labels overlap on short spans
        ax.set_xlabel("W, width at half amplitude (ns)")
        ax.set_ylabel("H (V)" if few else "H / VDD")
        ax.grid(True, which="both", lw=0.3)
    procs = {p: f"C{i}" for i, p in enumerate(("tt", "ss", "ff", "sf", "fs"))}
    for ci, cn in enumerate(corners):
        ax = axes.flat[ci] if few else axes.flat[0]
        mine = [r for r in rows if r["corner"] == cn]
        vdd = float(mine[0]["vdd_v"])
        for cond in style:
            pts = sorted((float(r["h_v"]), float(r["w_ns"])) for r in mine
                         if f"q{r['state']}_{r['bitlines']}" == cond and r["status"] != "no_flip")
            if not pts:
                continue
            hs, ws = zip(*pts)
            if few:
                col, ls = style[cond]
                ax.plot(ws, hs, ls, color=col, lw=1, label=cond)
            elif cond == "q1_write":   # grid: one line per corner, the stored-1 write case
                ax.plot(ws, [h / vdd for h in hs], color=procs[mine[0]["process"]], lw=0.6)
        if few:
            for cond, (col, _) in style.items():
                a = next((r["asym_v"] for r in mine
                          if f"q{r['state']}_{r['bitlines']}" == cond and r["asym_v"]), "")
                if a:
                    ax.axhline(float(a), color=col, lw=0.5, ls=":")
            ax.axhline(vdd, color="k", lw=0.5)
            ax.set_ylim(0, vdd * 1.05)
            idle = [r for r in mine if r["bitlines"] == "idle"]
            if idle and all(r["status"] == "no_flip" and not r["asym_v"] for r in idle):
                ax.text(0.97, 0.35, "idle bitlines: no flip\n(ramp and pulses to %g ns)" % W_MAX_NS,
                        transform=ax.transAxes, ha="right", fontsize=6)
            ax.set_title(cn, fontsize=9)
            ax.legend(fontsize=6, loc="lower right")
    if not few:
        for p, col in procs.items():
            axes.flat[0].plot([], [], color=col, label=p)
        axes.flat[0].legend(fontsize=7)
        axes.flat[0].set_title(f"{title}: stored 1, write-condition bitlines, all corners",
                               fontsize=9)
    else:
        for ax in list(axes.flat)[len(corners):]:
            ax.axis("off")
        fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=64)
    plt.close(fig)
    if max_bytes and path.stat().st_size > max_bytes:    # committed files stay under 50 KB
        raise RuntimeError(f"{path} is {path.stat().st_size} bytes, over 50 KB")
    return path


def _interp_w(pts: list[tuple[float, float]], x: float) -> float:
    """W at H/VDD = x on a measured curve (log W linear in H between points); inf below it."""
    pts = sorted(pts)
    if not pts or x < pts[0][0]:
        return math.inf
    for (x0, w0), (x1, w1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            if math.isinf(w0) or math.isinf(w1):
                return w1 if x == x1 else math.inf
            t = (x - x0) / (x1 - x0) if x1 > x0 else 0
            return math.exp(math.log(w0) + t * (math.log(w1) - math.log(w0)))
    return pts[-1][1] if x >= pts[-1][0] else math.inf


def worst_w_ns(rows: list[dict]) -> float:
    """The narrowest width verified not to flip (w_lo, ns) over table rows, inf where none flips
    up to W_max: the worst of their conditions."""
    return min(math.inf if r["status"] == "no_flip" else float(r["w_lo_ns"]) for r in rows)


def envelope(rows: list[dict]) -> dict:
    """Lowest asymptote and lowest W(H) over all corners and conditions (the hold-time answer)."""
    asy = [(float(r["asym_v"]) / float(r["vdd_v"]), float(r["asym_v"]), r["corner"],
            f"q{r['state']}_{r['bitlines']}") for r in rows if r["asym_v"]]
    lowest_frac = min(asy) if asy else None
    lowest_volt = min(asy, key=lambda a: a[1]) if asy else None
    curves: dict = {}
    for r in rows:
        k = (r["corner"], f"q{r['state']}_{r['bitlines']}")
        # conservative: the widest width verified not to flip
        w = math.inf if r["status"] == "no_flip" else float(r["w_lo_ns"])
        curves.setdefault(k, []).append((float(r["h_frac"]), w))
    table = []
    for x in (0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0):
        best = (math.inf, "", "")
        for (cn, cond), pts in curves.items():
            w = _interp_w(pts, x)
            if w < best[0]:
                best = (w, cn, cond)
        table.append((x,) + best)
    return dict(lowest_frac=lowest_frac, lowest_volt=lowest_volt, table=table)


def markdown(ci_rows: list[dict], grid_rows: list[dict] | None, seconds: dict,
             runs: dict | None = None) -> str:
    L = ["# WWL glitch: critical curves W(H) of the 8T cell", "",
         "Written by `python -m zalvo.benches.glitch` (zalvo/benches/glitch.py); do not edit by hand.",
         "Method: critical penetration curves W(H) of *Estudi de la influència de les "
         "interconnexions en el disseny microelectrònic* (Moll Echeto, UPC), chapter 8, "
         "section 8.1, with the cell as the memory element.",
         "Runs: " + "; ".join(f"{k}: {stamp_text(r)}" for k, r in (runs or {}).items())
         if runs else "Runs: not recorded (tables made before runs were named).", "",
         "## Bench", "",
         f"- Schematic view of `zalvo_bitcell8t` (zalvo/description.py sizes), PSP models of the kit, "
         f"corner sections of cornerMOShv.lib; ideal sources in the bench only.",
         f"- Pulse on WWL: trapezoid, rise = fall = {EDGE_NS * 1000:g} ps (0-100 %), "
         f"W = width at half amplitude (flat top + {EDGE_NS * 1000:g} ps), "
         f"W from {W_MIN_NS:g} ns to {W_MAX_NS:g} ns; verdict = sign of Q - QB {SETTLE_NS:g} ns "
         f"after the pulse.",
         "- Bitlines: `idle` = both at VDD (precharge level); `write` = the bitline on the side that "
         "helps the flip at 0 V, the other at VDD (what a neighbouring write leaves).",
         f"- Search: k-section of log W with {PROBES} probes per bracket per round, stop at "
         f"hi - lo <= max({RTOL:.0%} of lo, {ATOL_NS * 1000:g} ps). `w_lo` = widest pulse seen not "
         f"to flip, `w_hi` = narrowest seen to flip; tables give w_lo (conservative).",
         f"- Asymptote: WWL ramped 0 -> VDD in {RAMP_NS / 1000:g} us; the WWL level where Q - QB "
         f"changes sign (a 100 us ramp moved it by 2 mV at TT 3.3 V 27 C).",
         "- H points: asymptote + (-1, 0.3, 1, 3, 7, 15, 30, 50, 75, 100) % of (VDD - asymptote), "
         "plus 0.5 VDD; the point below the asymptote checks it with pulses up to W_max.",
         ""]

    def asym_table(rows, title):
        L.extend([f"## {title}", "",
                  "| corner | asymptote q1/q0 write (V) | (%VDD) | idle bitlines | "
                  "W at 0.5 VDD, worst (ns) | W at VDD, write q1 / q0 (ns) |",
                  "|---|---|---|---|---|---|"])
        for cn in dict.fromkeys(r["corner"] for r in rows):
            mine = [r for r in rows if r["corner"] == cn]
            vdd = float(mine[0]["vdd_v"])
            a = {f"q{r['state']}_{r['bitlines']}": r["asym_v"] for r in mine}
            aw = [float(a[k]) for k in ("q1_write", "q0_write") if a.get(k)]
            idle = ("no flip at DC VDD" if not (a.get("q1_idle") or a.get("q0_idle"))
                    else f"{a.get('q1_idle') or '-'} / {a.get('q0_idle') or '-'} V")
            half = [r for r in mine if abs(float(r["h_frac"]) - 0.5) < 1e-3]
            wh = worst_w_ns(half)
            full = {f"q{r['state']}_{r['bitlines']}": r for r in mine
                    if abs(float(r["h_frac"]) - 1) < 1e-3}
            wv = " / ".join(_f(float(full[k]["w_lo_ns"])) if full.get(k) and full[k]["status"]
                            != "no_flip" else "inf" for k in ("q1_write", "q0_write"))
            L.append(f"| {cn} | {' / '.join(f'{x:.3f}' for x in aw) or 'none'} | "
                     f"{' / '.join(f'{100 * x / vdd:.1f}' for x in aw) or '-'} | {idle} | "
                     f"{'inf (no flip up to %g ns)' % W_MAX_NS if math.isinf(wh) else _f(wh)} | {wv} |")
        L.append("")

    asym_table(ci_rows, "CI corners: asymptotes and figures")
    L.extend(["Curves: `reports/glitch_wh.png`; all points: `reports/glitch_ci.csv` "
              "(columns w_lo_ns, w_hi_ns bracket the boundary; status no_flip = W_max did not flip).",
              "", "### W(H) at the CI corners, write-condition bitlines (w_lo, ns)", "",
              "| corner | condition | H (V): w_lo (ns) |", "|---|---|---|"])
    for cn in dict.fromkeys(r["corner"] for r in ci_rows):
        for cond in ("q1_write", "q0_write"):
            pts = [r for r in ci_rows if r["corner"] == cn and f"q{r['state']}_{r['bitlines']}" == cond]
            s = ", ".join(f"{float(r['h_v']):.3f}: "
                          f"{'inf' if r['status'] == 'no_flip' else _f(float(r['w_lo_ns']))}"
                          for r in sorted(pts, key=lambda r: float(r["h_v"])))
            L.append(f"| {cn} | {cond} | {s} |")
    L.append("")
    if grid_rows:
        asym_table(grid_rows, "Full PVT grid (45 corners, `make glitch`)")
    rows = grid_rows or ci_rows
    env = envelope(rows)
    scope = "all 45 PVT corners" if grid_rows else "the four CI corners"
    L.extend(["## Hold-time answer: the largest WWL glitch the row drivers may leave on an "
              "unselected row", ""])
    idle_flips = [r for r in rows if r["bitlines"] == "idle"
                  and (r["asym_v"] or r["status"] != "no_flip")]
    idle_note = ("Idle bitlines (both at VDD) did not flip at any corner run, neither on the DC "
                 "ramp nor with pulses up to W_max at 0.5 VDD and VDD: the envelope is set by rows "
                 "whose bitlines a neighbouring write has pulled to 0 V." if not idle_flips else
                 f"Idle bitlines flipped at {len(idle_flips)} points (see the tables).")
    if env["lowest_frac"]:
        f, v, cn, cond = env["lowest_frac"]
        fv, vv, cnv, condv = env["lowest_volt"]
        L.append(f"Over {scope}, both stored values and both bitline conditions:")
        L.append("")
        L.append(f"- Any width is safe below the lowest asymptote: **{100 * f:.1f} % of VDD** "
                 f"({v:.3f} V at {cn}, {cond}); in volts the lowest is **{vv:.3f} V** at {cnv} "
                 f"({100 * fv:.1f} % of its VDD).")
        L.append("- Above it, the envelope of the shortest flipping width (w_lo, lowest over "
                 "corners; log-W interpolated between measured H points):")
        L.append("")
        L.append("| H / VDD | shortest width that may flip (ns) | corner, condition |")
        L.append("|---|---|---|")
        for x, w, c2, cond2 in env["table"]:
            L.append(f"| {x:.2f} | {'none flips' if math.isinf(w) else _f(w)} | "
                     f"{c2 + ', ' + cond2 if c2 else '-'} |")
        wv = env["table"][-1]
        L.append("")
        L.append(f"Envelope for the row drivers: a glitch on an unselected WWL is safe at any "
                 f"width while it stays below {100 * f:.1f} % of VDD (and below {vv:.3f} V in "
                 f"absolute terms). Above that the width budget is short: a glitch reaching VDD "
                 f"flips the worst cell from {_f(wv[1])} ns on ({wv[2]}), which is about two "
                 f"{EDGE_NS * 1000:g} ps edges, so no useful width can be granted above the "
                 f"asymptote. Requirement derived for the row drivers: unselected WWL below "
                 f"{100 * SPEC_H:.0f} % of VDD at any width (the wwl_glitch row), which keeps "
                 f"{100 * (f - SPEC_H):.1f} % of VDD of margin to the lowest asymptote. "
                 + idle_note)
    else:
        L.append(f"No condition flipped at any amplitude up to VDD at {scope}.")
    L.append("")
    if seconds:
        L.append("Run times (shared 8-core machine, other jobs running): " + ", ".join(
            f"{k} {v[0]} s with ZALVO_JOBS={v[1] if len(v) > 1 else '?'}" for k, v in seconds.items()))
        L.append("")
    return "\n".join(L)


# ---------------------------------------------------------------- entry point
def _corners(text: str) -> list[Corner]:
    if text == "ci":
        return list(CI_CORNERS)
    if text == "grid":
        return grid()
    return [parse(t) for t in text.split(",")]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.benches.glitch",
                                 description="Critical WWL glitch curves W(H) of the 8T cell.")
    ap.add_argument("--corners", default="ci",
                    help="ci (default, 4 corners), grid (45 PVT corners) or names, comma separated")
    ap.add_argument("--build", type=Path, default=None, help="build directory (default: build)")
    ap.add_argument("--reports", type=Path, default=None,
                    help="where glitch.md, glitch_wh.png and glitch_ci.csv go (default: reports/ "
                         "for --corners ci or grid, none for named corners)")
    ap.add_argument("--spec-only", action="store_true",
                    help="only H = 0.5 VDD (the wwl_glitch figure), no curves")
    args = ap.parse_args(argv)
    build = args.build or BUILD
    corners = _corners(args.corners)
    kind = args.corners if args.corners in ("ci", "grid") else "custom"
    log = lambda m: print(f"glitch: {m}", file=sys.stderr, flush=True)
    log(f"{len(corners)} corners ({kind}), build {build}")
    t0 = time.monotonic()
    cut = CellUnderTest(Bank(), tag="cell")
    res = glitch_bench(cut, corners, spec_only=args.spec_only, build=build, log=log)
    elapsed = time.monotonic() - t0
    figs = figures(res, cut.view)
    save("glitch" if kind == "ci" else f"glitch_{kind}", figs, build)
    out = build / "glitch"
    csv_path = write_csv(res, out / f"glitch_{kind}.csv")
    log(f"done in {elapsed:.0f} s; table {csv_path}")
    for r in res:
        log(f"  {r.corner.name:14} asymptote " + ", ".join(
            f"{k} {'none' if v is None else f'{v:.3f} V'}" for k, v in r.asym.items()))
    for f in figs:
        log(f"  wwl_glitch {f.corner:14} {f.value:.4g} ns (worst {f.detail['worst']})")
    if args.spec_only:
        return 0
    reports = args.reports or (Path("reports") if kind in ("ci", "grid") else None)
    plot(read_csv(csv_path), out / f"glitch_wh_{kind}.png", f"WWL glitch W(H), {kind} corners")
    (out / f"seconds_{kind}.txt").write_text(f"{elapsed:.0f} {jobs()}\n")
    (out / f"run_{kind}.json").write_text(json.dumps(run_stamp()))
    if reports:
        ci_csv, grid_csv = out / "glitch_ci.csv", out / "glitch_grid.csv"
        if not ci_csv.exists():
            log("no CI table yet: run --corners ci first for the report")
            return 0
        reports.mkdir(parents=True, exist_ok=True)
        ci_rows = read_csv(ci_csv)
        grid_rows = read_csv(grid_csv) if grid_csv.exists() else None
        (reports / "glitch_ci.csv").write_text(ci_csv.read_text())
        plot(ci_rows, reports / "glitch_wh.png", "WWL glitch W(H), CI corners (schematic)",
             max_bytes=50_000)
        secs, runs = {}, {}
        for k in ("ci", "grid"):
            p = out / f"seconds_{k}.txt"
            if p.exists():
                secs[f"{k} corners"] = p.read_text().split()
            r = out / f"run_{k}.json"
            if r.exists():
                runs[f"{k} corners"] = json.loads(r.read_text())
        (reports / "glitch.md").write_text(markdown(ci_rows, grid_rows, secs, runs))
        log(f"report {reports / 'glitch.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
