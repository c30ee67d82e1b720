"""Supply-bounce bench: full-word writes and reads of a bank whose VDD and VSS reach the board
only through a pin inductance each (docs/bounce.md; dI/dt noise as in
*Técnicas de reducción del ruido de conmutación en circuitos integrados CMOS* (González Jiménez, UPC), section 7.1).

The deck (templates/bounce.cir.j2) runs the bank, normally the trimmed extracted layout as for the
march, with the march's clock and input timing. Patterns on the last word A (the top row) and its
neighbour B:

    main   W B=0, W A=1..1, W A=0, W A=1..1, R B, R A, R B, R A
           every write moves one bitline of every bit (WBL or WBLB, whatever the data); the reads
           after the first toggle every DOUT; the reads of B check the neighbour undisturbed
    short  W B=0, W A=1..1, R B, R A, R B
    sweep  the documents' kind of table: reads on which k = 1, 2, 4 ... bits of DOUT toggle,
           one falling (ground bounce) and one rising (VDD droop) read per k

Per cycle the deck measures the inner ground v(vssi) and the inner VDD v(vddi) against the board
(node 0, outside the VSS pin) in two windows, the inputs changing and the bank's own activity,
and the pin currents; DOUT is checked at the end of every cycle after the first read. Figures:
rows `ground_bounce` and `vdd_droop` (% VDD, worst bank window of the pattern), infinite when a
word reads wrong (the row then fails). Without stagger they are filed as `<row>_nostagger` (the
rows are stated with stagger on).

    zalvo bounce [--words 8 --bits 32] [--corners ...] [--sweep] [--short] [--no-stagger]
                 [--report DIR]
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import results, variant
from ..corners import UnknownCorner, parse
from ..description import Bank, DescriptionError, Periphery
from ..kit import KitMissing
from ..ngspice import BUILD, Deck, SimulationError, render, run_many
from ..results import Figure
from . import bank as B

PIN_L_NH = 1.0          # per supply pin, as in the worked example of *Técnicas de reducción del
                        # ruido de conmutación*, section 7.1
STEP = "10p"
# largest solver step: at 100 ps the peaks came out low by up to a third and moved from run to
# run; 20 ps repeats to the digit (docs/bounce.md section 3)
TMAX = "20p"
CORNERS = "ff_3.6V_-40C,ff_3.6V_125C"
DATASHEET_CORNERS = "tt_3.3V_27C,ss_2.0V_125C"


def words_ab(bank: Bank) -> tuple[int, int]:
    """The accessed word A (top row) and its neighbour B; both are kept by the march trim."""
    return bank.words - 1, bank.words - 2


def main_cycles(bank: Bank) -> list[B.Cycle]:
    a, b = words_ab(bank)
    full = (1 << bank.bits) - 1
    return [B.Cycle("W", b, 0), B.Cycle("W", a, full), B.Cycle("W", a, 0), B.Cycle("W", a, full),
            B.Cycle("R", b, 0), B.Cycle("R", a, full), B.Cycle("R", b, 0), B.Cycle("R", a, full)]


def short_cycles(bank: Bank) -> list[B.Cycle]:
    """The least that shows both supplies on a full-word read: every DOUT rises, then falls."""
    a, b = words_ab(bank)
    full = (1 << bank.bits) - 1
    return [B.Cycle("W", b, 0), B.Cycle("W", a, full), B.Cycle("R", b, 0), B.Cycle("R", a, full),
            B.Cycle("R", b, 0)]


def sweep_counts(bits: int) -> list[int]:
    return sorted({k for k in (1, 2, 4, 8, 16, 32) if k < bits} | {bits})


def sweep_cycles(bank: Bank) -> list[B.Cycle]:
    """R A (all ones) then, per k: B = ones except k bits; R B (k bits fall), R A (k bits rise)."""
    a, b = words_ab(bank)
    full = (1 << bank.bits) - 1
    cyc = [B.Cycle("W", a, full), B.Cycle("W", b, 0), B.Cycle("R", b, 0), B.Cycle("R", a, full)]
    for k in sweep_counts(bank.bits):
        word = full & ~((1 << k) - 1)
        cyc += [B.Cycle("W", b, word), B.Cycle("R", b, word), B.Cycle("R", a, full)]
    return cyc


INPUT_SETTLE_NS = 1.0    # the inputs' own ringing has died down (< 1 mV) this long before CLK


@dataclass
class CycleInfo:
    """One cycle's two windows: the inputs changing (t_in..t0, bench sources with 0.2 ns edges)
    and the bank's own activity from just before the CLK edge to the next input change (t0..t1)."""
    k: int
    op: str
    t_in: float          # ns, the inputs of this cycle change
    t0: float            # ns, bank window start
    t1: float
    rise: int = 0        # DOUT bits rising / falling in this cycle (reads after the first)
    fall: int = 0
    known: bool = True   # DOUT before the cycle is known (not the first read)


def cycle_info(cycles: list[B.Cycle], clock: B.Clock) -> list[CycleInfo]:
    out, dout = [], None
    t_first = clock.period_ns
    for k, c in enumerate(cycles):
        t_edge = t_first + k * clock.period_ns
        ci = CycleInfo(k, c.op, round(t_edge - B.SETUP_NS, 3), round(t_edge - INPUT_SETTLE_NS, 3),
                       round(t_edge + clock.period_ns - B.SETUP_NS, 3))
        if c.op == "R":
            if dout is None:
                ci.known = False
            else:
                ci.rise = bin(c.data & ~dout).count("1")
                ci.fall = bin(dout & ~c.data).count("1")
            dout = c.data
        out.append(ci)
    return out


def _dut_nets(bank: Bank) -> list[str]:
    # the march's port map with the bank's supplies on the chip side of the pins
    return ["vddi" if n == "vdd" else "vssi" if n == "0" else n for n in B._ports(bank)]


def deck(bank: Bank, corner, netlist: Path, view: str, tag: str, pattern: str,
         tmax: str = TMAX) -> tuple[Deck, list[CycleInfo], B.MarchPlan]:
    cycles = {"main": main_cycles, "short": short_cycles, "sweep": sweep_cycles}[pattern](bank)
    clock = B.clock_for(corner)
    plan = B.plan(bank, cycles, corner.vdd, clock)
    info = cycle_info(cycles, clock)
    groups = [f"v(xdut.wen{g})" for g in range(bank.periphery.write_groups)]
    probes = groups + ["v(xdut.sae)"]
    outputs = [f"dout{i}" for i in range(bank.bits)]
    name = f"{tag}_bounce_{pattern}_{corner.name}" + ("" if tmax == TMAX else f"_tmax{tmax}")
    text = render("bounce.cir.j2", corner, title=f"supply bounce ({pattern}) on {bank.name}",
                  view=view, soa=False, netlist=str(netlist.resolve()), bank_name=bank.name,
                  cycles=cycles, clock=clock, setup_ns=B.SETUP_NS, edge_ns=B.EDGE_NS,
                  pin_l_nh=PIN_L_NH, sources=plan.sources, outputs=outputs, load_ff=B.LOAD_FF,
                  dut_nets=_dut_nets(bank), step=STEP, tmax=tmax,
                  t_stop_ns=plan.t_stop_ns, windows=info, checks=plan.checks,
                  saves=["v(vddi)", "v(vssi)", "i(lvdd)", "i(lvss)", "v(clk)",
                         *[f"v({o})" for o in outputs], *probes],
                  waves=["v(vssi)", "v(vddi)", "i(lvss)", "i(lvdd)", "v(clk)", *probes,
                         "v(dout0)"],
                  wave_file="waves.txt", settle_ns=INPUT_SETTLE_NS,
                  stagger=B.stagger_meas(bank, corner.vdd))
    expect = tuple(f"{m}{c.k}" for c in info for m in
                   ("gmax", "gmin", "dmax", "dmin", "gimax", "gimin", "dimax", "dimin")) + \
        tuple(m["name"] for m in plan.checks)
    return Deck(name, text, expect, timeout=7200), info, plan


def peak(vmax: float, vmin: float) -> float:
    """The larger excursion from zero of a window's maximum and minimum: a bounce (or pin
    current) either way counts."""
    return max(abs(vmax), abs(vmin))


def ground_bounce_pct(vdd: float, vmax: float, vmin: float) -> float:
    """One window's ground bounce (% VDD): the inner ground's larger excursion from the board's,
    above or below it."""
    return 100 * peak(vmax, vmin) / vdd


def vdd_droop_pct(vdd: float, vmin: float, vmax: float) -> float:
    """One window's VDD droop (% VDD): the inner VDD's larger excursion from VDD, the droop below
    or the overshoot above."""
    return 100 * max(vdd - vmin, vmax - vdd) / vdd


def worst_pct(cycles: list[dict], key: str) -> float:
    """The worst cycle's figure `key` (a bounce, droop or peak current): the greatest."""
    return max(c[key] for c in cycles)


def cycle_figures(res, info: list[CycleInfo], vdd: float) -> list[dict]:
    """Per cycle: ground bounce and VDD droop in % VDD (bank window; `in_` the input window),
    peak pin currents in mA."""
    out = []
    v = res.values

    def pct(tag: str, k: int) -> tuple[float, float]:
        return (ground_bounce_pct(vdd, v[f"g{tag}max{k}"], v[f"g{tag}min{k}"]),
                vdd_droop_pct(vdd, v[f"d{tag}min{k}"], v[f"d{tag}max{k}"]))

    for c in info:
        g, d = pct("", c.k)
        gi, di = pct("i", c.k)
        out.append(dict(k=c.k, op=c.op, rise=c.rise, fall=c.fall, known=c.known,
                        ground_pct=g, droop_pct=d, in_ground_pct=gi, in_droop_pct=di,
                        vss_max_mv=1e3 * v[f"gmax{c.k}"], vss_min_mv=1e3 * v[f"gmin{c.k}"],
                        vdd_min_v=v[f"dmin{c.k}"], vdd_max_v=v[f"dmax{c.k}"],
                        ivss_peak_ma=1e3 * peak(v[f"imax{c.k}"], v[f"imin{c.k}"]),
                        ivdd_peak_ma=1e3 * peak(v[f"jmax{c.k}"], v[f"jmin{c.k}"])))
    return out


def data_errors(res, plan: B.MarchPlan, vdd: float) -> list[str]:
    bad = []
    for name, bit in plan.expect.items():
        v = res[name]
        if not (v > 0.8 * vdd if bit else v < 0.2 * vdd):
            bad.append(f"{name}: {v:.3g} V, expected {bit}")
    return bad


def fit(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """Least-squares line y = B x + A (the documents' table of noise against switching outputs)."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx if sxx else math.nan
    return b, my - b * mx


def summarize(bank: Bank, corner, view: str, cyc: list[dict], bad: list[str],
              skew_ns: float | None = None, tmax: str = TMAX,
              pattern: str = "main") -> list[Figure]:
    known = [c for c in cyc if c["op"] == "W" or c["known"]]
    writes = [c for c in known if c["op"] == "W"]
    reads = [c for c in known if c["op"] == "R"]
    from ..generate import fingerprint
    detail = dict(fingerprint=fingerprint(bank),
                  size=f"{bank.words}x{bank.bits}", stagger=bank.stagger,
                  groups=bank.periphery.write_groups, pin_l_nh=PIN_L_NH,
                  data_errors=len(bad), step=STEP, tmax=tmax, pattern=pattern,
                  period_ns=B.clock_for(corner).period_ns, stagger_ns=skew_ns, cycles=cyc)
    figs = []
    # the rows are stated with stagger on: a run with --no-stagger files its figures under rows
    # the table does not hold. A run with a finer solver step is a measurement of the same rows
    # (the table takes the worst)
    suffix = "" if bank.stagger else "_nostagger"
    for row, key in (("ground_bounce", "ground_pct"), ("vdd_droop", "droop_pct")):
        w = worst_pct(writes, key)
        r = worst_pct(reads, key)
        value = max(w, r) if not bad else math.inf    # a wrong word has no bounce figure
        inputs = worst_pct(cyc, "in_" + key)
        figs.append(Figure(row + suffix, corner.name, value, view,
                           detail=dict(detail, write_pct=w, read_pct=r, inputs_pct=inputs,
                                       worst="write" if w >= r else "read")))
    return figs


def sweep_table(cyc: list[dict], bits: int) -> list[dict]:
    """Per k: ground bounce of the read with k bits falling, VDD droop of the read with k rising."""
    rows = {}
    for c in cyc:
        if c["op"] != "R" or not c["known"]:
            continue
        if c["fall"] and not c["rise"]:
            rows.setdefault(c["fall"], {})["ground_pct"] = c["ground_pct"]
            rows[c["fall"]]["ivss_peak_ma"] = c["ivss_peak_ma"]
        if c["rise"] and not c["fall"]:
            rows.setdefault(c["rise"], {})["droop_pct"] = c["droop_pct"]
            rows[c["rise"]]["ivdd_peak_ma"] = c["ivdd_peak_ma"]
    return [dict(bits=k, **v) for k, v in sorted(rows.items())]


def netlist_for(bank: Bank, view: str, build: Path) -> Path:
    if view == "schematic":
        return B.write_netlist(bank, build / ("bank" if bank.stagger else "bank_nostagger"))
    from .run_bank import extracted_netlist
    # the bank without stagger has the same cell name: it gets its own extraction folder
    return extracted_netlist(bank, build if bank.stagger else build / "nostagger", True)


def run(bank: Bank, corners: list, view: str, build: Path, sweep: bool = False,
        short: bool = False, tmax: str = TMAX) -> tuple[list[Figure], dict]:
    net = netlist_for(bank, view, build)
    tag = f"{bank.name}_{view}" + ("" if bank.stagger else "_nostagger")
    decks, meta = [], []
    for c in corners:
        pattern = "short" if short else "main"
        d, info, plan = deck(bank, c, net, view, tag, pattern, tmax=tmax)
        decks.append(d)
        meta.append((pattern, c, info, plan))
    if sweep:
        c = corners[0]
        d, info, plan = deck(bank, c, net, view, tag, "sweep")
        decks.append(d)
        meta.append(("sweep", c, info, plan))
    figs, extra = [], {}
    for (pattern, c, info, plan), res in zip(meta, run_many(decks, build)):
        cyc = cycle_figures(res, info, c.vdd)
        bad = data_errors(res, plan, c.vdd)
        extra[(pattern, c.name)] = dict(cycles=cyc, errors=bad, waves=str(res.workdir / "waves.txt"),
                                        seconds=res.seconds)
        if pattern != "sweep":
            skew = B.stagger_ns(res.values)
            figs += summarize(bank, c, view, cyc, bad, skew, tmax, pattern)
        else:
            table = sweep_table(cyc, bank.bits)
            xs = [r["bits"] for r in table if "ground_pct" in r]
            gb, ga = fit(xs, [r["ground_pct"] for r in table if "ground_pct" in r])
            xd = [r["bits"] for r in table if "droop_pct" in r]
            db, da = fit(xd, [r["droop_pct"] for r in table if "droop_pct" in r])
            extra[(pattern, c.name)].update(table=table, ground_fit=(gb, ga), droop_fit=(db, da))
    return figs, extra


def measured(bank: Bank, build: Path) -> list[Figure]:
    """This bank's bounce figures (stagger as described), for the datasheet."""
    return [f for f in results.load(build, f"{variant.prefix(bank)}_bounce_*")
            if f.row in ("ground_bounce", "vdd_droop") and f.detail.get("stagger") == bank.stagger]


def result_name(bank: Bank, view: str) -> str:
    # the variant's own prefix: `zalvo spec --variant` finds the figures by it (zalvo/variant.py)
    return f"{variant.prefix(bank)}_bounce_{view}"


def add_arguments(ap: argparse.ArgumentParser) -> None:
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True)
    ap.add_argument("--view", choices=["schematic", "extracted"], default="extracted")
    ap.add_argument("--corners", default=CORNERS,
                    help=f"names, comma separated (default {CORNERS}; the datasheet adds "
                         f"{DATASHEET_CORNERS})")
    ap.add_argument("--sweep", action="store_true",
                    help="also the bounce against the number of DOUT bits switching (first corner)")
    ap.add_argument("--short", action="store_true",
                    help="five cycles (two writes, three reads: every DOUT rises then falls) in "
                         "place of the full pattern")
    ap.add_argument("--tmax", default=TMAX,
                    help=f"largest solver step (default {TMAX}; 100p runs three times faster and "
                         f"reads the peaks low; every run's figures count in the rows)")
    ap.add_argument("--report", metavar="DIR", type=Path, default=None,
                    help="only write DIR/bounce.md and its plots from the runs in the build folder")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.benches.bounce",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--build", type=Path, default=None)
    add_arguments(ap)
    return run_cli(ap.parse_args(argv))


def run_cli(a) -> int:
    build = a.build or BUILD
    if a.report:
        print(report(build, a.report))
        return 0
    t0 = time.monotonic()
    try:
        per = Periphery(write_groups=min(Periphery().write_groups, a.bits))
        bank = Bank(words=a.words, bits=a.bits, stagger=a.stagger, periphery=per)
        corners = [parse(c) for c in a.corners.split(",")]
        figs, extra = run(bank, corners, a.view, build, a.sweep, a.short, a.tmax)
    except (DescriptionError, UnknownCorner, KitMissing, SimulationError) as e:
        print(f"zalvo bounce: error: {e}", file=sys.stderr)
        return 2
    # the short pattern and another step are runs of their own: they do not replace the main one
    name = (result_name(bank, a.view) + ("_short" if a.short else "")
            + ("" if a.tmax == TMAX else f"_tmax{a.tmax}"))
    results.update(name, figs, build)    # other corners' figures stay
    _write_detail(build, name, extra)
    for f in figs:
        d = f.detail
        print(f"{bank.name} {a.view} stagger {'on' if bank.stagger else 'off'} {f.corner}: "
              f"{f.row} {f.value:.2f} %VDD (writes {d['write_pct']:.2f}, reads {d['read_pct']:.2f}; "
              f"inputs switching {d['inputs_pct']:.2f}), "
              f"data errors {d['data_errors']}")
    for (pattern, c), e in extra.items():
        for err in e["errors"][:5]:
            print(f"   {pattern} {c}: {err}")
        if "table" in e:
            print(f"bounce against DOUT bits switching ({c}):")
            for r in e["table"]:
                print(f"  {r['bits']:3d} bits: ground {r.get('ground_pct', math.nan):.2f} %, "
                      f"VDD {r.get('droop_pct', math.nan):.2f} %")
            print(f"  slope: ground {e['ground_fit'][0]:.3f} %/bit, VDD {e['droop_fit'][0]:.3f} %/bit")
    print(f"done in {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return 0


def _write_detail(build: Path, name: str, extra: dict) -> None:
    d = results.results_dir(build).parent / "bounce"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{name}.json"
    out = json.loads(path.read_text()) if path.exists() else {}
    out.update({f"{p}/{c}": v for (p, c), v in extra.items()})
    path.write_text(json.dumps(out, indent=1, default=float))


if __name__ == "__main__":
    sys.exit(main())


# ---- report: reports/bounce.md and its plots, from build/bounce/*.json and the wave files ----

def load_waves(path: Path) -> dict[str, list[float]]:
    """A `wrdata` file with one time column and a header of vector names."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    cols = [[] for _ in names]
    for ln in lines[1:]:
        for col, v in zip(cols, ln.split()):
            col.append(float(v))
    return dict(zip(names, cols))


def _plot_waves(ax, waves: dict, t0: float, t1: float, vdd: float, groups: int, title: str):
    import numpy as np
    t = np.array(waves["time"]) * 1e9
    m = (t >= t0) & (t <= t1)
    ax.plot(t[m], 1e3 * np.array(waves["v(vssi)"])[m], label="VSS inside (mV)", lw=0.8)
    ax.plot(t[m], 1e3 * (np.array(waves["v(vddi)"])[m] - vdd), label="VDD inside - VDD (mV)", lw=0.8)
    lim = 50 * vdd   # 5 % of VDD in mV
    for s in (1, -1):
        ax.axhline(s * lim, color="r", ls="--", lw=0.6)
    ax.set_ylim(-1.3 * lim, 1.3 * lim)
    ax.set_xlabel("t (ns)")
    ax.set_ylabel("mV")
    ax.set_title(title, fontsize=8)
    ax2 = ax.twinx()
    for g in range(groups):
        ax2.plot(t[m], np.array(waves[f"v(xdut.wen{g})"])[m], lw=0.5, ls=":", label=f"WEN{g}")
    ax2.set_ylabel("group enables (V)", fontsize=7)
    ax2.set_ylim(-0.2, 4 * vdd)
    ax.legend(fontsize=6, loc="upper left")
    ax2.legend(fontsize=6, loc="upper right")


def _details(build: Path) -> dict[str, dict]:
    d = results.results_dir(build).parent / "bounce"
    return {p.stem: json.loads(p.read_text()) for p in sorted(d.glob("*.json"))} if d.is_dir() else {}


def _save_small(fig, path: Path) -> None:
    """A committed plot: 64-colour palette PNG, well under the 50 KB file limit."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image
    buf = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buf, format="png", dpi=80)
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("P", palette=Image.ADAPTIVE, colors=64).save(path, optimize=True)


def _data(e: dict) -> str:
    return "correct" if not e["errors"] else f"{len(e['errors'])} errors"


def report(build: Path, out: Path) -> Path:
    """reports/bounce.md with the per-run table, the waveforms stagger on and off and the
    bounce-against-bits plot, from what `zalvo bounce` left in build/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = _details(build)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# Supply bounce (regenerated by `zalvo bounce --report`)", "",
             "Bench: zalvo/benches/bounce.py (templates/bounce.cir.j2); hand analysis and reading "
             "of these figures: docs/bounce.md. VDD and VSS each through 1 nH to the board, no "
             "added decoupling; the bank's own window of a cycle runs from 1 ns before CLK to the "
             "next input change, the inputs' window (bench sources, 0.2 ns edges) is shown apart. "
             "A `_nostagger` run is the bank generated without stagger: write groups and both "
             "DOUT halves in phase. Each run is `zalvo bounce --words W --bits B --corners C` "
             "on the trimmed extracted bank (`_short`: with `--short`; `_nostagger`: with "
             "`--no-stagger`), named in the table by its results name and its run (command, "
             "date, commit).",
             "", "| run | corner | solver step | writes ground / VDD (%) | reads ground / VDD (%) | "
             "inputs ground / VDD (%) | peak I(VSS pin) write / read (mA) | data | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    committed = {}
    for name, run in runs.items():
        figs = results.load(build, name)
        committed[name] = [_small(f) for f in figs]
        step = {f.corner: f.detail.get("tmax", "?") for f in figs}
        stamp = {f.corner: results.run_text(f) for f in figs}
        for key, e in run.items():
            pattern, corner = key.split("/")
            if pattern == "sweep":
                continue
            cyc = [c for c in e["cycles"] if c["op"] == "W" or c["known"]]
            w = [c for c in cyc if c["op"] == "W"]
            r = [c for c in cyc if c["op"] == "R"]
            mx = worst_pct
            lines.append(
                f"| {name} | {corner} | {step.get(corner, '?')} | "
                f"{mx(w, 'ground_pct'):.2f} / {mx(w, 'droop_pct'):.2f} | "
                f"{mx(r, 'ground_pct'):.2f} / {mx(r, 'droop_pct'):.2f} | "
                f"{mx(e['cycles'], 'in_ground_pct'):.2f} / "
                f"{mx(e['cycles'], 'in_droop_pct'):.2f} | "
                f"{mx(w, 'ivss_peak_ma'):.1f} / {mx(r, 'ivss_peak_ma'):.1f} | "
                f"{_data(e)} | {stamp.get(corner, 'not recorded')} |")
    # waveforms of the first full-word write, stagger on and off, where both were run
    pairs = {}
    for name, run in runs.items():
        size = name.split("_bounce")[0].replace("_nostagger", "")
        for key, e in run.items():
            if not key.startswith("sweep/") and Path(e["waves"]).exists():
                pairs.setdefault((size, key), {})["off" if "nostagger" in name else "on"] = e
    for (size, key), pr in pairs.items():
        if len(pr) < 2:
            continue
        corner = key.split("/")[1]
        vdd = float(corner.split("_")[1][:-1])
        fig, axes = plt.subplots(2, 2, figsize=(9, 5.6))
        for row, st in enumerate(("on", "off")):
            wv = load_waves(Path(pr[st]["waves"]))
            groups = sum(1 for k in wv if k.startswith("v(xdut.wen"))
            cyc = pr[st]["cycles"]
            worst = lambda c: max(c["ground_pct"], c["droop_pct"])
            cw = max((c for c in cyc if c["op"] == "W"), key=worst)
            cr = max((c for c in cyc if c["op"] == "R" and c["known"]), key=worst)
            period = 40.0 if vdd >= 2.5 else 90.0
            for col, c in enumerate((cw, cr)):
                t_edge = period * (c["k"] + 1)
                _plot_waves(axes[row][col], wv, t_edge - 1, t_edge + 0.6 * period, vdd, groups,
                            f"{size} stagger {st}, {corner}: {'write' if c['op'] == 'W' else 'read'}"
                            f" cycle {c['k']}")
        png = f"bounce_{size}_{corner}.png"
        _save_small(fig, out / png)
        lines += ["", f"## {size}, {corner}: stagger on (top) and off (bottom)", "",
                  f"![waveforms]({png})"]
    # bounce against the number of DOUT bits switching
    sweeps = [(name, key, e) for name, run in runs.items() for key, e in run.items()
              if key.startswith("sweep/")]
    if not sweeps:
        lines += ["", "## Bounce against the number of DOUT bits switching", "",
                  "Not in this build: `zalvo bounce --sweep` runs it (docs/bounce.md)."]
    if sweeps:
        fig, ax = plt.subplots(figsize=(4.8, 3.4))
        lines += ["", "## Bounce against the number of DOUT bits switching", "",
                  "Least-squares line N = B x + A, as the tables of *Estudi de la influència de "
                  "les interconnexions en el disseny microelectrònic*, chapter 7 (section 7.4), fit "
                  "noise against the number of switching outputs (x bits switching).",
                  "", "| run | corner | bits | ground (% VDD), k bits falling | "
                  "VDD (% VDD), k bits rising |", "|---|---|---|---|---|"]
        for name, key, e in sweeps:
            corner = key.split("/")[1]
            xs = [r["bits"] for r in e["table"]]
            for r in e["table"]:
                lines.append(f"| {name} | {corner} | {r['bits']} | "
                             f"{r.get('ground_pct', float('nan')):.2f} | "
                             f"{r.get('droop_pct', float('nan')):.2f} |")
            gb, ga = e["ground_fit"]
            db, da = e["droop_fit"]
            lines.append(f"| {name} | {corner} | slope B, offset A | {gb:.3f} %/bit, {ga:.2f} % | "
                         f"{db:.3f} %/bit, {da:.2f} % |")
            ax.plot(xs, [r.get("ground_pct") for r in e["table"]], "o-", label=f"{name} ground")
            ax.plot(xs, [r.get("droop_pct") for r in e["table"]], "s--", label=f"{name} VDD")
        ax.axhline(5, color="r", ls="--", lw=0.7, label="limit")
        ax.set_xlabel("DOUT bits switching")
        ax.set_ylabel("% VDD")
        ax.legend(fontsize=6)
        _save_small(fig, out / "bounce_bits.png")
        lines += ["", "![bounce against bits](bounce_bits.png)"]
    path = out / "bounce.md"
    path.write_text("\n".join(lines) + "\n")
    # the rows' figures, small, for the list of unmet figures (zalvo/unmet.py): each names the
    # netlist it was measured on by its fingerprint, so a changed bank drops its old figures
    from ..unmet import BOUNCE_FIGURES_FILE
    (out / BOUNCE_FIGURES_FILE).write_text(json.dumps(committed, indent=1, default=float) + "\n")
    return path


def _small(f: Figure) -> dict:
    from dataclasses import asdict
    d = asdict(f)
    d["detail"] = {k: v for k, v in f.detail.items() if k != "cycles"}
    return d
