"""Setup and hold of every input class, judged on what the bank does.

Per corner, grid point (data ramp x CLK ramp, DATA_RAMPS_NS x SETUP_CLK_RAMPS_NS), kind (setup,
hold) and data transition (rise, fall: Liberty's rise/fall_constraint), in two steps:

1. The latch instant (templates/timing_latch.cir.j2): on the periphery alone, bisection of the
   offset at which the input latch of one pin of each class takes the new value (every class in
   step in one deck). The bank's window lies around it, so the search below starts there; it
   tries that end too, since a whole bus moving at once can shift the instant (16x16, DIN
   falling at TT: the old data is still written 0.03 ns inside the one-pin instant).
2. The window (templates/timing_window.cir.j2): on the bank with its array (the rows the tests
   use complete, every other row trimmed to its load, benches/trim.py), the offset at which the
   bank does the access of the new (setup) or the old (hold) input values and nothing else
   (bisected at the smallest slews, tried elsewhere: setup_hold): DOUT and the cells as that access leaves them once its pulse is over, and every other
   wordline below WL_FRAC of VDD throughout. The input latches close after the access pulse has
   started, so a transition that the latch still takes can raise the old row's wordline first or
   reach the write drivers too late: the window is wider than the latch's instant.

Each class has the tests of the accesses its pins can change, on every path its pins take to the
array (class_tests()); its Liberty figure is the largest, strictest, of its tests'. Edges are
linear 0-100 % ramps; the Liberty tables index them by their 20-80 % slew (SLEW_OF_RAMP).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .. import results
from ..cells import bank as bank_netlist
from ..cells import column
from ..corners import Corner
from ..description import Bank
from ..ngspice import Deck, render, run_many
from . import trim
from .bank import EDGE_NS, LOAD_FF, _ports

# The slew grid of the constraint tables: the edges of the clock-to-DOUT tables (timing.py).
# 9 points x 2 kinds x 2 data edges x 4 corners.
DATA_RAMPS_NS = (EDGE_NS, 1.0, 3.0)
SETUP_CLK_RAMPS_NS = DATA_RAMPS_NS
SLEW_OF_RAMP = 0.6   # 20-80 % of a linear ramp
TOL_NS = 0.02        # every bisection stops with hi - lo within this

# --- step 1: the latch instant, periphery only --------------------------------------------------
# ns, the CLK edge in the latch decks: the slowest data ramp must fit before it
T_EDGE = 6.0 + (max(DATA_RAMPS_NS + SETUP_CLK_RAMPS_NS) - EDGE_NS) / 2
RESOLVE_NS = 4.0     # latch node read this long after the edge
# solver step limit of the latch decks: 100 ps against the print step's 10 ps gave the 16 setup
# and hold figures of 16x16 at SS 2.0 V 125 C identical, at a third of the time
LATCH_TMAX = "100p"
SEARCH = (-3.0, 5.0) # ns, range of data offsets searched (negative: after the edge)
# the latch node of one representative pin per input class (hierarchical ngspice names); every
# pin of a class has the same latch on the same clock lines
LATCH_NODE = {"addr": "xdut.xdec.aq0", "din": "xdut.xio0.dq", "we": "xdut.xctrl.weq",
              "ce": "xdut.xctrl.ceq"}
PIN_NET = {"addr": "a0", "din": "d0", "we": "we", "ce": "ce"}

# --- step 2: the window, on the bank ---------------------------------------------------------------
# the tests of each class: the accesses a late or early change of its pins can turn into another
# (class_tests(): ADDR also once per address bit)
TESTS = {"addr_read": "addr", "addr_write": "addr", "din": "din", "we": "we",
         "ce_read": "ce", "ce_write": "ce"}
# what class_tests() adds to TESTS, for the part's key
ADDR_TESTS = "ADDR: every bit moving, and each bit alone (addr<i>_read, addr<i>_write)"
# a wordline other than the access's own counts as raised above this fraction of VDD: below the
# threshold of the access devices at every corner, so no cell of another row conducts
WL_FRAC = 0.1
# the first search step beyond the latch instant (ns); a bracket end that does not hold moves by
# doubling steps
WINDOW_STEP_NS = 0.08
WINDOW_MAX_TRIES = 24
# single tries at a grid point off the anchor (setup_hold) before it is bisected, each a step
# further than the last
TRIES_OFF_ANCHOR = 2
WINDOW_TMAX = "100p"
T_START_NS = 1.0     # the first ramp of a window try starts here (states set by .ic)


def bench_key() -> str:
    """What the setup/hold figures depend on besides the netlist and the pulse: a change redoes
    them (timing.characterize caches each part under such a key)."""
    return repr((DATA_RAMPS_NS, SETUP_CLK_RAMPS_NS, TOL_NS, T_EDGE, LATCH_TMAX, SEARCH,
                 RESOLVE_NS, TESTS, ADDR_TESTS, WL_FRAC, WINDOW_STEP_NS, WINDOW_TMAX, T_START_NS,
                 LOAD_FF, "window judged on the bank", "searched at (0, 0), tried elsewhere",
                 TRIES_OFF_ANCHOR))


def judge_after_ns(pulse_ns: float) -> float:
    """When a window try reads DOUT and the cells, after the CLK edge: the internal access pulse
    (its width measured on the periphery, pins.cir.j2) and a margin for the wordlines to fall and
    the cells to settle."""
    return round(1.1 * pulse_ns + 1.0, 3)


def periphery_netlist(bank: Bank, build: Path) -> Path:
    d = build / "bank"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{bank.name}_periphery.sp"
    path.write_text(bank_netlist.netlist(bank, "ngspice", array=False))
    return path


def class_tests(bank: Bank) -> dict[str, str]:
    """{test: class}: TESTS, and for ADDR a read and a write with each address bit moving alone.
    With every bit moving, the old row is deselected through the fastest predecoder path; one
    bit alone deselects it through its own, and the bits of the chunk gated by the enables
    (decoder.py) reach the row gates last (16x16 at TT: ADDR[3] alone falling 0.25 ns after CLK
    read neither word where every bit moving at that offset read the new one, case
    c-addr-onebit). The class's entry is the largest over them. DIN, WE and CE need no more:
    each DIN bit has its own latch and driver, and a bit moving with the others takes the same
    path as alone; WE and CE are one pin each."""
    out = dict(TESTS)
    for i in range(bank.addr_bits):
        out[f"addr{i}_read"] = out[f"addr{i}_write"] = "addr"
    return out


def class_of(test: str) -> str:
    """The input class of a test name (addr3_read -> addr)."""
    if test in TESTS:
        return TESTS[test]
    if re.fullmatch(r"addr\d+_(read|write)", test):
        return "addr"
    raise ValueError(f"unknown window test {test!r}")


def window_rows(bank: Bank, test: str = "addr_read") -> tuple[int, int]:
    """The two rows a window test uses: every address bit differs between them, or, for a test
    of one address bit (addr<i>_...), that bit alone."""
    m = re.fullmatch(r"addr(\d+)_(read|write)", test)
    if m:
        return 0, 1 << int(m.group(1))
    return 0, bank.words - 1


def window_netlist(bank: Bank, build: Path, rows: tuple[int, int] | None = None) -> Path:
    """The bank with `rows` (default: window_rows()) complete and every other row trimmed to its
    load."""
    rows = tuple(sorted(rows or window_rows(bank)))
    d = build / "bank"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{bank.name}_window{'' if rows == window_rows(bank) else '_rows%d_%d' % rows}.sp"
    path.write_text(trim.trim_schematic(bank_netlist.netlist(bank, "ngspice"), set(rows),
                                        bank.cell.name))
    return path


def tied(bank: Bank, used: set[str]) -> list[str]:
    """Input nets of a bench that no source drives: held at 0."""
    outs = {n for n in _ports(bank) if n.startswith("dout")} | {"vdd", "0"}
    return [n for n in _ports(bank) if n not in used and n not in outs]


def search_rounds() -> int:
    """Halvings of the SEARCH range until it is within TOL_NS."""
    return math.ceil(math.log2((SEARCH[1] - SEARCH[0]) / TOL_NS))


def captures_high(kind: str, rising: bool) -> bool:
    """Whether the latch passes by holding VDD. `rising` is the data transition the deck makes,
    as Liberty's rise/fall_constraint name it: setup passes when the latch takes the value after
    it, hold when the latch keeps the value before it."""
    return rising if kind == "setup" else not rising


def latch_deck(bank, corner, netlist, kind, rising, name, clk_ramp=EDGE_NS,
               data_ramp=EDGE_NS, search=SEARCH, rounds: int | None = None) -> Deck:
    """One deck: the bisection of every pin class's latch instant over `search`, all classes in
    step, in ngspice's own control loop. With rounds=0 it only tries the offset search[1]
    (far_<class>: the latch node there)."""
    rounds = search_rounds() if rounds is None else rounds
    v0, v1 = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    pins = [dict(cls=cls, net=PIN_NET[cls], node=LATCH_NODE[cls], v0=v0, v1=v1,
                 t0=round(T_EDGE - data_ramp / 2, 4)) for cls in LATCH_NODE]
    used = {p["net"] for p in pins} | {"clk"}
    text = render("timing_latch.cir.j2", corner, title=f"{kind} time", view="schematic",
                  soa=False, netlist=str(netlist.resolve()), bank_name=bank.name, t_edge=T_EDGE,
                  t_read=RESOLVE_NS, clk_edge=clk_ramp, data_edge=data_ramp, kind=kind,
                  rising=rising, high=captures_high(kind, rising), pins=pins, tmax=LATCH_TMAX,
                  search=search, rounds=rounds, tied=tied(bank, used), dut_nets=_ports(bank))
    expect = tuple(f"{k}_{cls}" for cls in LATCH_NODE for k in ("far", "lo", "hi"))
    return Deck(name, text, expect, timeout=3600)


def grid_points() -> list[tuple[int, int]]:
    return [(di, ci) for di in range(len(DATA_RAMPS_NS)) for ci in range(len(SETUP_CLK_RAMPS_NS))]


def latch_instants(bank: Bank, corners: list[Corner], build: Path,
                   grid: list[tuple[int, int]]) -> dict:
    """{(corner, kind, rising, grid point): {class: (lo, hi)}}: each latch's bracket, lo failing
    and hi passing, within TOL_NS."""
    netlist = periphery_netlist(bank, build)
    keys = [(c.name, k, r, g) for c in corners for k in ("setup", "hold") for r in (True, False)
            for g in grid]
    by_name = {c.name: c for c in corners}
    decks = [latch_deck(bank, by_name[c], netlist, k, r,
                        f"{bank.name}_latch_{k}_{'r' if r else 'f'}_d{di}c{ci}_{c}",
                        clk_ramp=SETUP_CLK_RAMPS_NS[ci], data_ramp=DATA_RAMPS_NS[di])
             for c, k, r, (di, ci) in keys]
    out = {}
    for (c, k, r, g), d, res in zip(keys, decks, run_many(decks, build)):
        out[(c, k, r, g)] = {}
        for cls in LATCH_NODE:
            # the far end of the range is assumed to pass: a latch that fails there is broken
            far = res[f"far_{cls}"]
            if (far > by_name[c].vdd / 2) != captures_high(k, r):
                raise RuntimeError(f"{d.name}: {cls} fails even {SEARCH[1]} ns from the edge")
            lo, hi = res[f"lo_{cls}"], res[f"hi_{cls}"]
            if not hi - lo <= TOL_NS * (1 + 1e-6):
                raise RuntimeError(f"{d.name}: {cls} bisection did not close")
            out[(c, k, r, g)][cls] = (lo, hi)
    return out


# --- what the bank does on one CLK edge --------------------------------------------------------
@dataclass(frozen=True)
class Inputs:
    ce: int
    write: int
    addr: int
    din: int


@dataclass(frozen=True)
class Stimulus:
    """One test's transition: the input values before and after it, the words of the rows in the
    netlist before the edge (every other row is trimmed or, in a full netlist, holds 0) and the
    word the output latches hold."""
    before: Inputs
    after: Inputs
    contents: dict
    dout: int


@dataclass(frozen=True)
class Outcome:
    """What the bank must show once the access is over: DOUT, each listed row's word, and the
    wordlines allowed above WL_FRAC ("r3": RWL of row 3, "w3": WWL of row 3)."""
    dout: int
    contents: dict
    raised: frozenset


def outcome(stim: Stimulus, inp: Inputs) -> Outcome:
    """The access that `inp` asks for, done on the bank as `stim` leaves it before the edge."""
    if not inp.ce:
        return Outcome(stim.dout, dict(stim.contents), frozenset())
    if inp.write:
        return Outcome(stim.dout, {**stim.contents, inp.addr: inp.din},
                       frozenset({f"w{inp.addr}"}))
    return Outcome(stim.contents.get(inp.addr, 0), dict(stim.contents),
                   frozenset({f"r{inp.addr}"}))


def patterns(bank: Bank) -> tuple[int, int, int]:
    """Three words that differ pairwise on some bit: P (bits 0, 2, 4, ... set), its complement,
    and Q (the lower half set)."""
    full = (1 << bank.bits) - 1
    p = sum(1 << i for i in range(0, bank.bits, 2))
    return p, full & ~p, (1 << (bank.bits // 2)) - 1


def stimulus(bank: Bank, test: str, rising: bool) -> Stimulus:
    """The transition of one test (class_tests()). Rows a, b = window_rows() hold P and its
    complement, the output latches Q. ADDR: the address moves between a and b, every bit or one
    bit alone (a read, or a write of Q). DIN: a write of a, every bit from 0 to 1 or back. WE
    and CE: an access of a, writing the complement of P (every bit of a flips in a write)."""
    if test not in class_tests(bank):
        raise ValueError(f"unknown window test {test!r} (tests: {', '.join(class_tests(bank))})")
    a, b = window_rows(bank, test)
    p, np_, q = patterns(bank)
    full = (1 << bank.bits) - 1
    lo, hi = (0, 1) if rising else (1, 0)
    if class_of(test) == "addr":
        wr = int(test.endswith("_write"))
        ra, rb = (a, b) if rising else (b, a)
        before, after = Inputs(1, wr, ra, q), Inputs(1, wr, rb, q)
    elif test == "din":
        before, after = Inputs(1, 1, a, full * lo), Inputs(1, 1, a, full * hi)
    elif test == "we":
        before, after = Inputs(1, lo, a, np_), Inputs(1, hi, a, np_)
    elif test in ("ce_read", "ce_write"):
        wr = int(test == "ce_write")
        before, after = Inputs(lo, wr, a, np_), Inputs(hi, wr, a, np_)
    return Stimulus(before, after, {a: p, b: np_}, q)


def _levels(bank: Bank, inp: Inputs, vdd: float) -> dict[str, float]:
    lv = {"ce": inp.ce * vdd, "we": inp.write * vdd}
    lv.update({f"a{i}": ((inp.addr >> i) & 1) * vdd for i in range(bank.addr_bits)})
    lv.update({f"d{i}": ((inp.din >> i) & 1) * vdd for i in range(bank.bits)})
    return lv


def cell_nodes(bank: Bank, row: int, bit: int) -> tuple[str, str]:
    c = "xdut." + column.cell_path(bit, row, bank.bits // bank.periphery.write_groups)
    return f"{c}.q", f"{c}.qb"


def initial_state(bank: Bank, stim: Stimulus, vdd: float, rows) -> list[tuple[str, float]]:
    """.ic of every cell of `rows` (their words in `stim`, 0 elsewhere), the replica cells of those
    rows (0, as every write leaves them) and the output latches (node X = not DOUT)."""
    out = []
    for r in rows:
        word = stim.contents.get(r, 0)
        for i in range(bank.bits):
            q, qb = cell_nodes(bank, r, i)
            one = (word >> i) & 1
            out += [(q, vdd * one), (qb, vdd * (1 - one))]
        out += [(f"xdut.xrep.xc{r}.q", 0.0), (f"xdut.xrep.xc{r}.qb", vdd)]
    out += [(f"xdut.xio{i}.xlo.x", vdd * (1 - ((stim.dout >> i) & 1))) for i in range(bank.bits)]
    return out


def window_deck(bank: Bank, corner: Corner, netlist: Path, stim: Stimulus, kind: str, name: str,
                t_after: float, clk_ramp: float = EDGE_NS, data_ramp: float = EDGE_NS,
                bracket: tuple[float, float] | None = None, tries: list[float] | None = None,
                rows=None, load_ff: float = LOAD_FF, title: str = "",
                want: Outcome | None = None, lo_fails: bool = False) -> Deck:
    """One deck of the window bench: a bisection over `bracket` (lo expected to fail, hi to pass;
    results lo, hi, stage, tries, moved; `lo_fails`: lo has failed already, so it is not tried) or
    single `tries` (ok<k>, and every reading of try k).
    `rows`: the rows the netlist holds cells of (default: those `stim` holds). `want`: what a
    try must show, in place of the outcome of the access the kind asks for (the tests of the
    verdict)."""
    v = corner.vdd
    rows = sorted(rows if rows is not None else stim.contents)
    before, after = _levels(bank, stim.before, v), _levels(bank, stim.after, v)
    moving = [(n, (before[n], after[n])) for n in before if before[n] != after[n]]
    if not moving:
        raise ValueError(f"{name}: the stimulus moves no input")
    static = [(n, before[n]) for n in before if before[n] == after[n]]
    static += [(n, 0.0) for n in tied(bank, set(before) | {"clk"})]
    want = want or outcome(stim, stim.after if kind == "setup" else stim.before)
    douts = [dict(name=f"mo{i}", node=f"dout{i}", high=(want.dout >> i) & 1)
             for i in range(bank.bits)]
    cells = []
    for r in rows:
        word = want.contents.get(r, 0)
        for i in range(bank.bits):
            q, qb = cell_nodes(bank, r, i)
            cells.append(dict(name=f"mc{r}_{i}", q=q, qb=qb, high=(word >> i) & 1))
    wls = [dict(name=f"m{k}{r}", node=f"xdut.{k}{r}") for r in range(bank.words)
           for k in ("r", "w") if f"{k}{r}" not in want.raised]
    lo, hi = bracket or (0.0, 0.0)
    text = render("timing_window.cir.j2", corner, title=f"{kind} window of {bank.name}",
                  title2=title or name, view="schematic", soa=False,
                  netlist=str(netlist.resolve()), bank_name=bank.name, kind=kind,
                  moving=moving, static=static, loads=[(f"dout{i}", load_ff)
                                                       for i in range(bank.bits)],
                  dut_nets=_ports(bank), ics=initial_state(bank, stim, v, rows),
                  clk_edge=clk_ramp, data_edge=data_ramp, t_start=T_START_NS, t_after=t_after,
                  wl_frac=WL_FRAC, douts=douts, cells=cells, wls=wls, tmax=WINDOW_TMAX,
                  tries=tries, lo=round(lo, 4), hi=round(hi, 4), tol=TOL_NS, lo_fails=lo_fails,
                  max_tries=WINDOW_MAX_TRIES)
    if tries is not None:
        expect = tuple(f"ok{k}" for k in range(len(tries)))
    else:
        expect = ("lo", "hi", "stage", "tries", "moved")
    return Deck(name, text, expect, timeout=4 * 3600)


def strictest(values: list[float]) -> float:
    """A class's figure from its tests' figures: the largest setup or hold is the requirement
    that holds for every access the class's pins can change."""
    return max(values)


def _window_name(bank: Bank, corner: str, test: str, kind: str, rising: bool, g) -> str:
    return f"{bank.name}_window_{test}_{kind}_{'r' if rising else 'f'}_d{g[0]}c{g[1]}_{corner}"


def _searched(d, res) -> float:
    """A search deck's answer, its passing end; a search that did not close stops the run."""
    if res["stage"] != 2 or not res["hi"] - res["lo"] <= TOL_NS * (1 + 1e-6):
        raise RuntimeError(f"{d.name}: the window search did not close in "
                           f"{res['tries']:.0f} tries (lo {res['lo']}, hi {res['hi']})")
    return round(res["hi"], 4)


def setup_hold(bank: Bank, corners: list[Corner], build: Path, pulse_ns: dict[str, float],
               grid: list[tuple[int, int]] | None = None, tests=None,
               known: dict | None = None) -> dict:
    """{corner: {setup_table, hold_table: {class: {"rise"|"fall": [[ns per CLK ramp] per data
    ramp]}}, setup, hold: {class: {edge: ns}} at the march's edges (grid point 0, 0),
    latch_table: {class: {edge: [[the latch instant]]}}, window_tests: {test: {kind: {edge:
    [[ns]]}}}, window_searched: {test: {kind: {edge: [[1: bisection, 0: a single try
    passed]]}}}, data_ramp_ns, setup_clk_ramp_ns, setup_hold_run}} on the grid (or on its points
    `grid`, (data ramp index, CLK ramp index), which must hold (0, 0)), for the tests `tests`
    (default: class_tests(); a class without a test is left out). `pulse_ns`: the internal
    pulse per corner (pins_and_pulse), which sets when a try is judged. `known`: {corner:
    record} of an earlier run on the same netlist and bench (a committed characterization):
    its entries of these tests are taken as they are and not run again (None: not known).

    The tests of TESTS (every pin of the class moving) are bisected at grid point (0, 0), the
    anchor, from the latch's instant there. Every other point is tried at its own latch instant
    plus the anchor's distance from its latch and TOL_NS: a pass makes that offset the entry (a
    transition that early is shown to be taken, or late to be ignored; the window itself may
    lie up to the try's distance closer to the edge); after a fail the next try is
    WINDOW_STEP_NS further, TRIES_OFF_ANCHOR tries in all, and a point whose tries all fail is
    bisected from the last. A try costs a seventh of a bisection: the 16x16's 864 bisections
    took more than four hours on seven cores.

    At the anchor a test of one address bit alone is tried first at its class's entry from
    those tests: a pass leaves the class's entry as it is (that bit's path is no slower there),
    a fail is bisected from it, so every anchor entry of a class is a bisection. At every other
    point it is tried at the class's entry there moved by as much as its own anchor entry lies
    beyond the class's, then as above (a second try, then a bisection)."""
    grid = grid or grid_points()
    anchor = (0, 0)
    if anchor not in grid:
        raise ValueError("the setup/hold grid must hold the anchor point (0, 0)")
    tests = list(tests or class_tests(bank))
    stamp = results.run_stamp()      # the run that made these figures (a cached part may be older)
    netlists = {t: window_netlist(bank, build, window_rows(bank, t)) for t in tests}
    by_name = {c.name: c for c in corners}
    kinds = [(k, r) for k in ("setup", "hold") for r in (True, False)]
    found: dict = {}
    searched: set = set()
    for c in corners:        # what an earlier run judged
        rec = (known or {}).get(c.name, {})
        for t in tests:
            for k, r in kinds:
                e = "rise" if r else "fall"
                tab = rec.get("window_tests", {}).get(t, {}).get(k, {}).get(e)
                for g in grid if tab else ():
                    if tab[g[0]][g[1]] is not None:
                        found[(c.name, t, k, r, g)] = tab[g[0]][g[1]]
                        if rec["window_searched"][t][k][e][g[0]][g[1]]:
                            searched.add((c.name, t, k, r, g))

    def deck(c, t, k, r, g, name, **how):
        return window_deck(bank, by_name[c], netlists[t], stimulus(bank, t, r), k, name,
                           judge_after_ns(pulse_ns[c]), clk_ramp=SETUP_CLK_RAMPS_NS[g[1]],
                           data_ramp=DATA_RAMPS_NS[g[0]], **how)

    def search(points, start, lo_fails=False):
        """{point: answer} of a search of each point (corner, test, kind, rising, g) from
        start[point], its failing end (the latch's, to be tried too) or a failed try."""
        decks = [deck(*p, _window_name(bank, *p), bracket=(start[p], start[p] + WINDOW_STEP_NS),
                      lo_fails=lo_fails) for p in points]
        searched.update(points)
        return {p: _searched(d, res) for p, d, res in zip(points, decks, run_many(decks, build))}

    def tried(points, offset, rounds):
        """Single tries of each point at offset[point], a failing one again WINDOW_STEP_NS
        further, `rounds` tries in all: the points whose tries all failed, offset[point] their
        last try."""
        for k in range(rounds):
            decks = [deck(*q, _window_name(bank, *q) + ("_try" if k == 0 else f"_try{k}"),
                          tries=[offset[q]]) for q in points]
            still = []
            for q, res in zip(points, run_many(decks, build)):
                if res["ok0"] == 1:
                    found[q] = offset[q]
                else:
                    still.append(q)
                    if k + 1 < rounds:
                        offset[q] = round(offset[q] + WINDOW_STEP_NS, 4)
            points = still
        return points

    def todo(ts, points=grid):
        return [(c.name, t, k, r, g) for c in corners for t in ts for k, r in kinds
                for g in points if (c.name, t, k, r, g) not in found]

    lead = [t for t in tests if t in TESTS]
    latch = None
    if todo(lead):
        latch = latch_instants(bank, corners, build, grid)

        def lat(q):
            return latch[(q[0], q[2], q[3], q[4])][class_of(q[1])]

        # the every-pin tests: bisected at the anchor from the latch's instant, tried elsewhere
        # at the anchor's distance from the latch
        at = todo(lead, [anchor])
        found.update(search(at, {q: lat(q)[0] for q in at}))
        others = todo(lead)
        offset = {q: round(lat(q)[1] + found[q[:4] + (anchor,)] - lat(q[:4] + (anchor,))[1]
                           + TOL_NS, 4) for q in others}
        failed = tried(others, offset, TRIES_OFF_ANCHOR)
        found.update(search(failed, offset, lo_fails=True))

    def entry(q):
        """The class's entry at q's point from its every-pin tests."""
        mine = [found.get(q[:1] + (t,) + q[2:]) for t in lead if class_of(t) == class_of(q[1])]
        if not mine or None in mine:
            raise ValueError(f"{_window_name(bank, *q)}: no entry of its class's every-pin test "
                             "to start from")
        return strictest(mine)

    # one bit alone, at the anchor: tried at the class's entry, bisected from there if it fails
    offset = {q: entry(q) for q in todo(tests, [anchor])}
    failed = tried(list(offset), offset, 1)
    found.update(search(failed, offset, lo_fails=True))
    # and elsewhere: tried at the class's entry moved by as much as its anchor entry lies beyond
    # the class's there
    others = todo(tests)
    offset = {q: round(entry(q) + found[q[:4] + (anchor,)] - entry(q[:4] + (anchor,)), 4)
              for q in others}
    failed = tried(others, offset, TRIES_OFF_ANCHOR)
    found.update(search(failed, offset, lo_fails=True))
    n = len(DATA_RAMPS_NS), len(SETUP_CLK_RAMPS_NS)
    empty = lambda: [[None] * n[1] for _ in range(n[0])]
    per_test: dict = {}
    how: dict = {}
    for (c, t, k, r, (di, ci)), v in found.items():
        edge = "rise" if r else "fall"
        (per_test.setdefault(c, {}).setdefault(t, {}).setdefault(k, {})
         .setdefault(edge, empty()))[di][ci] = v
        (how.setdefault(c, {}).setdefault(t, {}).setdefault(k, {})
         .setdefault(edge, empty()))[di][ci] = int((c, t, k, r, (di, ci)) in searched)
    out: dict = {}
    for c in corners:
        rec = out.setdefault(c.name, dict(data_ramp_ns=list(DATA_RAMPS_NS),
                                          setup_clk_ramp_ns=list(SETUP_CLK_RAMPS_NS)))
        rec["window_tests"] = per_test[c.name]
        rec["window_searched"] = how[c.name]
        if latch is None:
            rec["latch_table"] = (known or {})[c.name]["latch_table"]
        else:
            lt = rec["latch_table"] = {}
            for (cn, k, r, (di, ci)), by_cls in latch.items():
                if cn == c.name and k == "setup":
                    for cls, (lo, hi) in by_cls.items():
                        lt.setdefault(cls, {}).setdefault("rise" if r else "fall",
                                                          empty())[di][ci] = round(hi, 4)
        rec.update(class_tables(per_test[c.name]))
        rec["setup_hold_run"] = stamp
        if known and c.name in known:
            rec["setup_hold_known_run"] = known[c.name]["setup_hold_run"]
    return out


def class_tables(per_test: dict) -> dict:
    """{setup_table, hold_table: {class: {edge: [[ns]]}}, setup, hold: {class: {edge: ns}}} from
    the tests' tables {test: {kind: {edge: [[ns]]}}}: each entry the strictest of the class's
    tests (None where one of its TESTS has none; a test of one address bit not judged at an
    entry is left out of it, and zalvo spec --unmet lists the record as not judged on every
    path), the scalars at grid point (0, 0)."""
    rec = {}
    for k in ("setup", "hold"):
        tab = rec[f"{k}_table"] = {}
        for cls in dict.fromkeys(class_of(t) for t in per_test):
            mine = [per_test[t][k] for t in per_test if class_of(t) == cls]
            lead = [per_test[t][k] for t in per_test if t in TESTS and TESTS[t] == cls]

            def entry(e, di, ci):
                if not lead or None in [m[e][di][ci] for m in lead]:
                    return None
                return strictest([v for m in mine if (v := m[e][di][ci]) is not None])
            tab[cls] = {e: [[entry(e, di, ci) for ci in range(len(row))]
                            for di, row in enumerate(mine[0][e])]
                        for e in ("rise", "fall")}
        rec[k] = {cls: {e: tab[cls][e][0][0] for e in ("rise", "fall")} for cls in tab}
    return rec
