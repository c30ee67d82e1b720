"""Bitcell characterization benches: hold SNM, write trip, read swing, read disturb, retention,
leakage, and mismatch Monte Carlo. Each bench renders decks from templates/, runs them in parallel
and returns spec figures (results.Figure) plus the raw curves the report plots.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..cells import bitcell as bitcell_netlist
from ..cells import column as column_netlist
from ..corners import CI_CORNERS, PROCESSES, TEMPERATURES, Corner
from ..description import Bank
from ..ngspice import Deck, render, run_many
from ..results import Figure
from .butterfly import hold_snm, lobes, smaller_lobe

# Bench timing, stated once. The write-trip ramp is slow enough to be quasi-static: the cell flips
# in about a nanosecond, while WWL moves VDD per microsecond, i.e. a few mV during the flip.
WRITE_RAMP = "1u"
WRITE_STEP = "1n"
DC_STEP = 0.005               # V, butterfly sweep step (finer at low VDD)
EDGE_NS = 0.2                 # RWL / precharge edges in the read benches
READ_STEP = "10p"
DISTURB_US = 10               # RWL held high for 10 us, far longer than any access cycle
RETENTION_TOL = 0.01          # V, bisection tolerance of the retention search
SNM_FLOOR = 0.005             # V: below this a lobe is numerical noise of the 5 mV sweep


@dataclass
class CellUnderTest:
    """What a bench simulates: the description, and the netlist view of the cell (schematic by
    default; the extraction flow passes the extracted subcircuit with the same name and ports)."""
    bank: Bank
    view: str = "schematic"
    cell_text: str = ""
    half_text: str = ""
    split_text: str = ""       # extracted cell cut open at Q (signoff.pex.split); SNM uses it
    tag: str = "cell"          # prefix of deck names (the extracted cell's: cell_pex)
    build: Path | None = None  # where the decks run (default: the runner's BUILD)

    def __post_init__(self):
        if not self.cell_text:
            self.cell_text = bitcell_netlist.netlist(self.bank.cell)
        if not self.half_text:
            self.half_text = bitcell_netlist.half_subckt(self.bank.cell).text()

    @property
    def cell_name(self) -> str:
        return self.bank.cell.name

    @property
    def half_name(self) -> str:
        return self.bank.cell.name + "_half"


@dataclass
class BenchOut:
    figures: list[Figure] = field(default_factory=list)
    curves: dict = field(default_factory=dict)


def _pct(v: float, vdd: float) -> float:
    return 100.0 * v / vdd


def _common(cut: CellUnderTest, title: str, soa: bool = True) -> dict:
    return dict(title=title, view=cut.view, soa=soa, cell=cut.cell_text, cell_name=cut.cell_name,
                half=cut.half_text, half_name=cut.half_name)


def mc_stats(values: list[float], check: str) -> dict:
    """A Monte Carlo row's figure from its samples: for a `ge` row mean - 3 sigma (n - 1) and the
    least sample, for a `le` row mean + 3 sigma and the greatest, the end a limit is judged on."""
    a = np.asarray(values, float)
    mean, sigma = float(a.mean()), float(a.std(ddof=1)) if len(a) > 1 else 0.0
    bound = mean - 3 * sigma if check == "ge" else mean + 3 * sigma
    worst = float(a.min() if check == "ge" else a.max())
    return dict(mean=mean, sigma=sigma, worst=worst, n=len(a), bound=bound)


# ---------------------------------------------------------------- hold SNM
def _snm_deck(cut: CellUnderTest, corner: Corner, samples: int = 0, seed: int = 1) -> Deck:
    step = round(min(DC_STEP, corner.vdd / 200), 6)  # keep >= 200 points at low VDD
    text = render("hold_snm.cir.j2", corner, step=step, samples=samples, seed=seed,
                  **_common(cut, "hold SNM, butterfly curves", soa=False))
    kind = f"mc{samples}" if samples else "nom"
    return Deck(f"{cut.tag}_snm_{kind}_{corner.name}", text,
                ("vin",) + tuple(f"outa_{i}" for i in range(max(samples, 1))))


def _snm_samples(res, n: int) -> list[float]:
    return [hold_snm(res["vin"], res[f"outa_{i}"], res[f"outb_{i}"]) for i in range(n)]


def _split_curves(res) -> tuple[list, list, list]:
    """Both transfer curves from one sweep of the split cell, on the sweep grid:
    inverter A is Q(QB) (resampled at QB = vin), inverter B is QB(QIN)."""
    x = np.asarray(res["vin"])
    qb, q = np.asarray(res["qb"]), np.asarray(res["q"])
    order = np.argsort(qb)
    out_a = np.interp(x, qb[order], q[order])
    return list(x), list(out_a), list(qb)


def hold_snm_bench(cut: CellUnderTest, corners=CI_CORNERS) -> BenchOut:
    out = BenchOut()
    if cut.split_text:
        name = cut.cell_name + "_split"
        decks = [Deck(f"{cut.tag}_snmsplit_{c.name}",
                      render("hold_snm_split.cir.j2", c, split=cut.split_text, split_name=name,
                             step=round(min(DC_STEP, c.vdd / 200), 6),
                             **_common(cut, "hold SNM, butterfly on the split extracted cell",
                                       soa=False)),
                      ("vin", "qb", "q")) for c in corners]
        runs = [dict(zip(("vin", "outa_0", "outb_0"), _split_curves(r))) for r in run_many(decks, cut.build)]
    else:
        runs = run_many([_snm_deck(cut, c) for c in corners], cut.build)
    for c, res in zip(corners, runs):
        a, b = lobes(res["vin"], res["outa_0"], res["outb_0"])
        snm = smaller_lobe((a, b))
        out.figures.append(Figure("hold_snm", c.name, _pct(snm, c.vdd), cut.view,
                                  detail=dict(snm_v=snm, lobes_v=[a, b])))
        out.curves[c.name] = dict(vin=res["vin"], a=res["outa_0"], b=res["outb_0"], snm=snm)
    return out


# ---------------------------------------------------------------- write trip
def _wt_deck(cut: CellUnderTest, corner: Corner, samples: int = 0, seed: int = 1) -> Deck:
    text = render("write_trip.cir.j2", corner, step=WRITE_STEP, ramp=WRITE_RAMP,
                  samples=samples, seed=seed, **_common(cut, "write trip by WWL sweep"))
    kind = f"mc{samples}" if samples else "nom"
    n = max(samples, 1)
    return Deck(f"{cut.tag}_wtrip_{kind}_{corner.name}", text,
                tuple(f"end{s}_{i}" for i in range(n) for s in (0, 1)))


def _wt_margins(res, corner: Corner, n: int) -> list[tuple[float, dict]]:
    """Margin (V) per sample: VDD - WWL at the flip, the worse of writing 0 and writing 1.
    A cell that does not flip with WWL at VDD has margin 0 and says so in the detail."""
    out = []
    for i in range(n):
        m, d = [], {}
        for s in (0, 1):
            if res[f"end{s}_{i}"] < 0:              # flipped
                wwl = res.values.get(f"wwl{s}_{i}")
                if wwl is None:
                    raise RuntimeError(f"{res.name}: cell flipped but the WWL level was not measured")
                m.append(corner.vdd - wwl)
                d[f"wwl_flip_write{1 - s}"] = wwl
            else:
                m.append(0.0)
                d[f"write{1 - s}"] = "no flip with WWL at VDD"
        out.append((min(m), d))
    return out


def write_trip_bench(cut: CellUnderTest, corners=CI_CORNERS) -> BenchOut:
    out = BenchOut()
    decks = [_wt_deck(cut, c) for c in corners]
    for c, res in zip(corners, run_many(decks, cut.build)):
        (margin, d), = _wt_margins(res, c, 1)
        d.update(margin_v=margin, soa=res.soa)
        out.figures.append(Figure("write_trip", c.name, _pct(margin, c.vdd), cut.view, detail=d))
    return out


# ---------------------------------------------------------------- Monte Carlo
def mc_bench(cut: CellUnderTest, samples: int, seed: int, snm_corners, wt_corners) -> BenchOut:
    """Mismatch MC (kit's mos_<c>_mismatch sections, setseed + mc_source): hold SNM and write trip."""
    out = BenchOut()
    mm = lambda c: replace(c, mismatch=True)
    decks = [_snm_deck(cut, mm(c), samples, seed) for c in snm_corners]
    decks += [_wt_deck(cut, mm(c), samples, seed) for c in wt_corners]
    res = run_many(decks, cut.build)
    for c, r in zip(snm_corners, res[:len(snm_corners)]):
        vals = [_pct(v, c.vdd) for v in _snm_samples(r, samples)]
        st = mc_stats(vals, "ge")
        out.figures.append(Figure("hold_snm", c.name, st["bound"], cut.view, "mc",
                                  dict(st, seed=seed)))
        out.curves[f"hold_snm {c.name}"] = vals
    for c, r in zip(wt_corners, res[len(snm_corners):]):
        vals = [_pct(m, c.vdd) for m, _ in _wt_margins(r, c, samples)]
        st = mc_stats(vals, "ge")
        out.figures.append(Figure("write_trip", c.name, st["bound"], cut.view, "mc",
                                  dict(st, seed=seed)))
        out.curves[f"write_trip {c.name}"] = vals
    return out


# ---------------------------------------------------------------- read
def read_swing_bench(cut: CellUnderTest, corners=CI_CORNERS) -> BenchOut:
    bank = cut.bank
    col = bank.column
    words = col.words
    colsub = column_netlist.subckt(col, bank.cell, bank.periphery).text()
    xa = column_netlist.instance("A", words, dict(WBL="hi", WBLB="hi", R0="rwl", RBL="rbla",
                                                  PREB="preb", SOUT="sensea", VDD="vdd"))
    xb = column_netlist.instance("B", words, dict(WBL="hi", WBLB="hi", R0="rwl", RBL="rblb",
                                                  PREB="preb", SOUT="senseb", VDD="vdd"))
    t_pre, t_rwl = 2.0, 3.0
    decks = []
    for c in corners:
        text = render("read_column.cir.j2", c, column=colsub, xa=xa, xb=xb, words=words,
                      # an extracted cell carries its own RBL wiring; the schematic gets an estimate
                      rbl_cap_ff=0 if cut.view == "extracted" else round(col.rbl_cap_per_cell_ff * words, 3),
                      sense_ns=col.sense_time_ns, t_pre=t_pre, t_rwl=t_rwl, tr=EDGE_NS,
                      step=READ_STEP, t_stop=t_rwl + col.sense_time_ns + 2,
                      **_common(cut, "read bitline swing on a column"))
        decks.append(Deck(f"{cut.tag}_read_{c.name}", text, ("va", "vb", "swing")))
    out = BenchOut()
    for c, res in zip(corners, run_many(decks, cut.build)):
        out.figures.append(Figure("read_swing", c.name, 1000 * res["swing"], cut.view,
                                  detail=dict(rbl_read1_v=res["va"], rbl_read0_v=res["vb"],
                                              sense_ns=col.sense_time_ns, soa=res.soa)))
    return out


def rwl_disturb_pct(vdd: float, min1: float, min0: float, end1: float,
                    end0: float) -> tuple[float, bool]:
    """The rwl_disturb figure (%VDD) from the Q/QB separations of the cell storing 1 and the cell
    storing 0 (V): the smaller transient minimum while both keep their state; when either
    flipped, the smaller final separation (negative), not the transient minimum. With whether
    both kept it."""
    kept = end1 > 0 and end0 > 0
    return (_pct(min(min1, min0), vdd) if kept else _pct(min(end1, end0), vdd)), kept


def read_disturb_bench(cut: CellUnderTest, corners=CI_CORNERS) -> BenchOut:
    decks = []
    for c in corners:
        text = render("read_disturb.cir.j2", c, width_us=DISTURB_US, tr=EDGE_NS, step="2n",
                      pre=cut.bank.column.precharge, **_common(cut, "read-port disturb"))
        decks.append(Deck(f"{cut.tag}_rdist_{c.name}", text, ("min1", "min0", "end1", "end0")))
    out = BenchOut()
    for c, res in zip(corners, run_many(decks, cut.build)):
        value, kept = rwl_disturb_pct(c.vdd, res["min1"], res["min0"], res["end1"], res["end0"])
        out.figures.append(Figure("rwl_disturb", c.name, value, cut.view,
                                  detail=dict(pulse_us=DISTURB_US, state_kept=kept,
                                              min_sep_store1_v=res["min1"],
                                              min_sep_store0_v=res["min0"])))
    return out


# ---------------------------------------------------------------- retention
def retention_bench(cut: CellUnderTest, vmax: float = 1.2, vmin: float = 0.05) -> BenchOut:
    """Lowest VDD at which hold SNM > SNM_FLOOR, per process x temperature, by bisection.

    All 15 corners advance one bisection step per round, so each round is one parallel batch.
    Bisection assumes SNM grows with VDD above the retention point (true of a CMOS latch).
    """
    pts = [(p, t) for p in PROCESSES for t in TEMPERATURES]

    def holds(batch):
        decks = [_snm_deck(cut, Corner(p, v, t)) for (p, t), v in batch]
        return [hold_snm(r["vin"], r["outa_0"], r["outb_0"]) for r in run_many(decks, cut.build)]

    ends = holds([(pt, v) for pt in pts for v in (vmin, vmax)])
    lo = {pt: vmin for pt in pts}
    hi = {pt: vmax for pt in pts}
    snm_hi = {pt: ends[2 * i + 1] for i, pt in enumerate(pts)}
    out = BenchOut()
    live = []
    for i, pt in enumerate(pts):
        if snm_hi[pt] <= SNM_FLOOR:
            hi[pt] = math.inf           # does not hold even at vmax: the row fails
        elif ends[2 * i] > SNM_FLOOR:
            hi[pt] = vmin               # holds at the bottom of the range
        else:
            live.append(pt)
    while live:
        mids = [(pt, round((lo[pt] + hi[pt]) / 2, 4)) for pt in live]
        for (pt, v), snm in zip(mids, holds(mids)):
            if snm > SNM_FLOOR:
                hi[pt], snm_hi[pt] = v, snm
            else:
                lo[pt] = v
        live = [pt for pt in live if hi[pt] - lo[pt] > RETENTION_TOL]
    for p, t in pts:
        out.figures.append(Figure("retention_voltage", f"{p}_{t:g}C", hi[(p, t)], cut.view,
                                  detail=dict(tolerance_v=RETENTION_TOL, floor_v=SNM_FLOOR,
                                              fails_below_v=lo[(p, t)],
                                              snm_at_vret_v=snm_hi[(p, t)])))
    return out


# ---------------------------------------------------------------- leakage
def worse_state(totals: dict) -> int:
    """The stored value whose cell leaks more (totals: {state: pA}): the leakage row's figure."""
    return max(totals, key=totals.get)


def leakage_bench(cut: CellUnderTest, corners=CI_CORNERS) -> BenchOut:
    decks = []
    for c in corners:
        text = render("leakage.cir.j2", c, **_common(cut, "hold leakage per bit"))
        decks.append(Deck(f"{cut.tag}_leak_{c.name}", text,
                          tuple(f"{p}{s}" for p in ("q", "ivdd", "iwbl", "iwblb", "irbl")
                                for s in (1, 0))))
    out = BenchOut()
    for c, res in zip(corners, run_many(decks, cut.build)):
        if not (res["q1"] > c.vdd / 2 > res["q0"]):
            raise RuntimeError(f"{res.name}: the cells did not hold their states in the op point")
        paths = {s: {p: 1e12 * res[f"{p}{s}"] for p in ("ivdd", "iwbl", "iwblb", "irbl")}
                 for s in (1, 0)}
        totals = {s: sum(v.values()) for s, v in paths.items()}
        worse = worse_state(totals)
        out.figures.append(Figure("leakage", c.name, totals[worse], cut.view,
                                  detail=dict(worse_state=worse, paths_pA=paths,
                                              totals_pA=totals, soa=res.soa)))
    return out
