"""Bank benches: a transistor-level march write/read and the access time, on the schematic
netlist or on an extracted one (same subcircuit name and ports).
"""
from __future__ import annotations

import math
import re

from dataclasses import dataclass, field
from pathlib import Path

from ..cells import bank as bank_netlist
from ..corners import Corner
from ..description import Bank
from ..ngspice import BUILD, Deck, render, run_many
from ..results import Figure

# March clock. CLK high must outlast the internal access pulse (it ends the pulse early otherwise)
# and CLK low must let the pulse delay line recover (a short low phase delays the next pulse: at
# SS 2.0 V 125 C a 70 ns period with 28 ns low moved the extracted access from 19.7 to 32.0 ns);
# the period must also cover the end of the access (PREB back on) and the RBL recovery. Measured on
# the trimmed extracted 16x16 bank (`zalvo generate` characterization): the access ends 50 ns after
# CLK at SS 2.0 V 125 C and 13-23 ns after it at 3.3-3.6 V; the pulse is 32 ns at SS 2.0 V 125 C
# and 8-14 ns at 3.3-3.6 V (schematic).
@dataclass(frozen=True)
class Clock:
    period_ns: float
    high_ns: float


CLOCK_LOW_V = Clock(90.0, 45.0)    # VDD below 2.5 V: the periphery is about three times slower
CLOCK = Clock(40.0, 20.0)


def clock_for(corner: Corner) -> Clock:
    return CLOCK_LOW_V if corner.vdd < 2.5 else CLOCK


SETUP_NS = 5.0        # inputs settle this long before the rising CLK edge
EDGE_NS = 0.2
LOAD_FF = 50.0        # DOUT load: a pin and a short route
# a guard against a hung run, not a limit of the bench: the 64x32's march at SS 2.0 V 125 C on its
# RC extraction was at 1.18 of 1.35 us after 3600 s on a loaded machine (2026-12-18)
MARCH_GUARD_S = 4 * 3600
STEP = "50p"         # print step; the solver limits its own step to TMAX
TMAX = "200p"


@dataclass(frozen=True)
class Conditions:
    """A march away from its own clock (clock_for), DOUT load and input setup: the views' limits
    held by this bench (tests/test_views_measured.py). setup_ns: {input class: ns}, keyed
    "ce", "addr", "din" and the write enable's class, how long before the rising CLK edge that
    class's inputs change (negative: after it)."""
    clock: Clock | None = None
    loads_ff: tuple = (LOAD_FF,)     # DOUT bit i carries loads_ff[i mod len]
    setup_ns: dict | None = None

    def load_of(self, bit: int) -> float:
        return self.loads_ff[bit % len(self.loads_ff)]

    def clock_at(self, corner: Corner) -> Clock:
        return self.clock or clock_for(corner)

    def setup_of(self, net: str) -> float:
        cls = {"c": "ce", "w": "we", "a": "addr", "d": "din"}[net[0]]
        return (self.setup_ns or {}).get(cls, SETUP_NS)


@dataclass
class Cycle:
    op: str            # "W", "R", or "N": no access (CE low; its inputs as a write of `data`,
    addr: int          # or with WE low when data is None)
    data: int | None = None   # written word, or expected read word


def march(bank: Bank, short: bool = False) -> list[Cycle]:
    """Corner words (first, last) and their neighbours, both data values on every bit
    (first and last bit included), reads that check the neighbours stayed undisturbed.
    `short`: two words written with complementary data and read back, the least that measures
    the access time on every bit."""
    w, b = bank.words, bank.bits
    full = (1 << b) - 1
    pat = int("10" * (b // 2), 2) | 1 | (1 << (b - 1))   # alternating, first and last bit 1
    inv = full & ~pat
    first, last = 0, w - 1
    if short:
        return [Cycle("W", first, pat), Cycle("W", first + 1, inv),
                Cycle("R", first, pat), Cycle("R", first + 1, inv)]
    return [Cycle("W", first, pat), Cycle("W", last, inv), Cycle("W", first + 1, inv),
            Cycle("W", last - 1, pat),
            Cycle("R", first, pat), Cycle("R", last, inv), Cycle("R", first + 1, inv),
            Cycle("R", last - 1, pat),
            Cycle("W", first, inv), Cycle("W", last, pat),
            Cycle("R", first, inv), Cycle("R", last, pat),
            Cycle("R", first + 1, inv), Cycle("R", last - 1, pat)]


def march_ce(bank: Bank) -> list[Cycle]:
    """The short march with a cycle without access after the writes and one between the reads,
    their other inputs set so that an access would show (a write of word 1's data into word 0,
    then a read of word 1 while DOUT must keep word 0): CE falls and rises around the edges like
    the other inputs (tests/test_views_measured.py)."""
    w0, w1, r0, r1 = march(bank, short=True)
    return [w0, w1, Cycle("N", r0.addr, w1.data), r0, Cycle("N", r1.addr), r1]


def _pwl(levels: list[tuple[float, float]]) -> str:
    pts = []
    for t, v in levels:
        pts.append(f"{t:.4g}n {v:.4g}")
    return " ".join(pts)


@dataclass
class MarchPlan:
    sources: list[tuple[str, str]]
    checks: list[dict] = field(default_factory=list)
    delays: list[dict] = field(default_factory=list)
    probes: list[dict] = field(default_factory=list)  # RBL levels when SAE rises (read swing)
    rbl_read: dict = field(default_factory=dict)      # probe name -> bit value being read
    extra: list[str] = field(default_factory=list)     # meas lines: tpre, trec, tslew
    expect: dict = field(default_factory=dict)       # check name -> expected bit
    t_stop_ns: float = 0.0


def clk_pwl(n_cycles: int, vdd: float, clock: Clock, t0: float, ramps: list[float]) -> str:
    """CLK as a PWL: cycle k's edges ramp over ramps[k] ns, centred on the edge times (the 50 %
    crossing stays at t0 + k * period whatever the slew)."""
    pts = [(0.0, 0.0)]
    for k in range(n_cycles):
        te, r = t0 + k * clock.period_ns, ramps[k]
        pts += [(te - r / 2, 0.0), (te + r / 2, vdd),
                (te + clock.high_ns - r / 2, vdd), (te + clock.high_ns + r / 2, 0.0)]
    return _pwl(pts)


def plan(bank: Bank, cycles: list[Cycle], vdd: float, clock: Clock = CLOCK,
         internal: str = "xdut", clk_ramps: list[float] | None = None,
         cond: Conditions = Conditions()) -> MarchPlan:
    """The march's sources and measurements. `clk_ramps`: a CLK edge time per cycle (ns) instead
    of the EDGE_NS pulse train (the timing benches' slew tables); `cond`: each input class's
    setup."""
    n, b = bank.addr_bits, bank.bits
    period = clock.period_ns
    t0 = period  # first edge after one idle period (precharge, latches settle)

    def wave(values: list[int], net: str) -> str:
        pts, prev = [(0.0, values[0] * vdd)], values[0]
        for k, v in enumerate(values):
            if v != prev:
                te = t0 + k * period - cond.setup_of(net)
                pts += [(te, prev * vdd), (te + EDGE_NS, v * vdd)]
                prev = v
        return _pwl(pts)

    writes = [c.op == "W" or (c.op == "N" and c.data is not None) for c in cycles]
    clk = (clk_pwl(len(cycles), vdd, clock, t0, clk_ramps) if clk_ramps else
           f"PULSE(0 {vdd} {t0}n {EDGE_NS}n {EDGE_NS}n {clock.high_ns - EDGE_NS}n {period}n)")
    srcs = [("clk", clk), ("ce", wave([int(c.op != "N") for c in cycles], "ce")),
            ("we", wave([int(w) for w in writes], "we"))]
    for i in range(n):
        srcs.append((f"a{i}", wave([(c.addr >> i) & 1 for c in cycles], f"a{i}")))
    last = [0] * len(cycles)
    for k, c in enumerate(cycles):
        last[k] = c.data if writes[k] else (last[k - 1] if k else 0)
    for i in range(b):
        srcs.append((f"d{i}", wave([(last[k] >> i) & 1 for k in range(len(cycles))], f"d{i}")))
    p = MarchPlan(sources=srcs)
    # checks: after each read, DOUT = expected at the end of the cycle; after each write,
    # DOUT still holds the last read word.
    dout, prev_read = None, None
    for k, c in enumerate(cycles):
        t_edge = t0 + k * period
        if c.op == "R":
            dout = c.data
        if dout is None:
            continue
        for i in range(b):
            name = f"q{k}_{i}"
            p.checks.append(dict(name=name, node=f"dout{i}", t_ns=round(t_edge + period - 1, 3)))
            p.expect[name] = (dout >> i) & 1
            if c.op == "R" and prev_read is not None and ((prev_read ^ dout) >> i) & 1:
                p.delays.append(dict(name=f"acc{k}_{i}", node=f"dout{i}",
                                     td_ns=round(t_edge - 1, 3), rise=(dout >> i) & 1))
        if c.op == "R" and not p.probes:      # the first read: RBL at the sense time, every bit
            for i in range(b):
                name = f"rbl{k}_{i}"
                p.probes.append(dict(name=name, node=f"{internal}.rbl{i}", when=f"{internal}.sae",
                                     td_ns=round(t_edge, 3)))
                p.rbl_read[name] = (c.data >> i) & 1
            # end of the access (precharge back on) and RBL recovery of a bit that read 0
            zero = next(i for i in range(b) if not (c.data >> i) & 1)
            p.extra += [
                f"meas tran tpre trig v(clk) val={vdd / 2} td={t_edge - 1}n rise=1 "
                f"targ v({internal}.preb) val={vdd / 2} td={t_edge}n fall=1",
                f"meas tran trec trig v({internal}.preb) val={vdd / 2} td={t_edge}n fall=1 "
                f"targ v({internal}.rbl{zero}) val={0.9 * vdd} td={t_edge}n rise=1",
                f"meas tran tslew trig v(dout{zero}) val={0.8 * vdd} td={t_edge}n fall=1 "
                f"targ v(dout{zero}) val={0.2 * vdd} td={t_edge}n fall=1"]
        if c.op == "R":
            prev_read = dout
    p.t_stop_ns = t0 + len(cycles) * period
    return p


def transition_meas(delays: list[dict], vdd: float) -> list[str]:
    """20-80 % transition of every timed DOUT edge (tr<k>_<bit>, beside acc<k>_<bit>)."""
    out = []
    for m in delays:
        d = "rise" if m["rise"] else "fall"
        lo, hi = (0.2 * vdd, 0.8 * vdd) if m["rise"] else (0.8 * vdd, 0.2 * vdd)
        out.append(f"meas tran tr{m['name'][3:]} trig v({m['node']}) val={lo} td={m['td_ns']}n "
                   f"{d}=1 targ v({m['node']}) val={hi} td={m['td_ns']}n {d}=1")
    return out


def energy_meas(clock: Clock, k_write: int, k_read: int) -> list[str]:
    """Charge drawn from VDD over one write cycle and one read cycle (from 1 ns before each
    edge to 1 ns before the next): the access energy of the Liberty's internal power."""
    t0, per = clock.period_ns, clock.period_ns
    return [f"meas tran e_write integ i(VDD) from={t0 + k_write * per - 1}n "
            f"to={t0 + (k_write + 1) * per - 1}n",
            f"meas tran e_read integ i(VDD) from={t0 + k_read * per - 1}n "
            f"to={t0 + (k_read + 1) * per - 1}n"]


def energies(res, vdd: float, read_load_j: float) -> dict:
    """Write and read energy per access (pJ) from the energy_meas lines; the read's excludes the
    energy that charges the DOUT loads (C V^2 per rising bit: the flow's switching power)."""
    return dict(write_energy_pj=-res["e_write"] * vdd * 1e12,
                read_energy_pj=(-res["e_read"] * vdd - read_load_j) * 1e12,
                read_load_energy_pj=read_load_j * 1e12)


def edge_figures(delays: list[dict], values: dict) -> dict:
    """Slowest clock-to-DOUT and DOUT transition of each edge (ns) over the timed reads; NaN for
    an edge with no measured value."""
    out = {}
    for e, name in ((1, "rise"), (0, "fall")):
        ms = [m for m in delays if m["rise"] == e]
        for q, key in (("acc", "delay"), ("tr", "slew")):
            got = [values.get(f"{q}{m['name'][3:]}") for m in ms]
            got = [v for v in got if v is not None]
            out[f"{key}_{name}_ns"] = max(got) * 1e9 if got else math.nan
    return out


def access_ns(per_bit: list[float]) -> float:
    """The access time of one march (ns) from the clock-to-DOUT of every timed bit (s): the
    slowest of them, as a bank is only as fast as its slowest output."""
    return max(per_bit) * 1e9


def sense_margin_ns(t_sae: float, t_sout: list[float]) -> float:
    """SAE after the slowest sense of a read 0 (ns; negative: DOUT shows the precharged value
    first)."""
    return (t_sae - max(t_sout)) * 1e9


def rbl_worst_levels(ones: list[float], zeros: list[float]) -> tuple[float, float]:
    """The RBL levels at SAE rise (V) that the sense tells apart least: the lowest of the bits
    reading 1, the highest of the bits reading 0."""
    return min(ones), max(zeros)


def read_swing_mv(ones: list[float], zeros: list[float]) -> float:
    """The read swing (mV): the worst pair of bits, the lowest read-1 level against the highest
    read-0 level."""
    one, zero = rbl_worst_levels(ones, zeros)
    return 1000 * (one - zero)


def _ports(bank: Bank) -> list[str]:
    nets = []
    for port in bank_netlist.ports(bank):
        if port.startswith("ADDR["):
            nets.append("a" + port[5:-1])
        elif port.startswith("DIN["):
            nets.append("d" + port[4:-1])
        elif port.startswith("DOUT["):
            nets.append("dout" + port[5:-1])
        elif port == "VSS":
            nets.append("0")
        else:
            nets.append(port.lower())
    return nets


def saved_nodes(p: MarchPlan, extra: list[str] = ()) -> list[str]:
    """The vectors the march's measurements (and `extra` meas lines) read: the deck saves these
    only. A source current i(V) is the vector V#branch."""
    nodes = {"clk"} | {m["node"] for m in p.checks + p.delays + p.probes}
    nodes |= {m["when"] for m in p.probes}
    for ln in [*p.extra, *extra]:
        nodes |= set(re.findall(r"v\(([^)]+)\)", ln))
        nodes |= {f"{v.lower()}#branch" for v in re.findall(r"i\(([^)]+)\)", ln)}
    return sorted(nodes)


def sense_nodes(bank: Bank, netlist_path: Path, view: str, internal: str = "xdut") -> dict:
    """{bit: the node of its sense inverter's output}. The extraction leaves SOUT unnamed: it is
    the drain of the only n device gated by RBL<bit> (the read stacks are gated by RWL)."""
    if view != "extracted":
        return {i: f"{internal}.sout{i}" for i in range(bank.bits)}
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)
    text = netlist_path.read_text()
    top = text[text.index(f".subckt {bank.name} "):]
    out = {}
    for ln in top.splitlines():
        t = ln.split()
        if len(t) > 5 and t[0][0] in "Xx" and t[5] == "sg13_hv_nmos":
            m = re.fullmatch(r"RBL(\d+)", base(t[2]))
            if m:
                out[int(m.group(1))] = (t[1] if base(t[3]) == "VSS" else t[3]).lower()
    if len(out) != bank.bits:
        raise RuntimeError(f"found the sense output of {len(out)} bits of {bank.bits}")
    return {i: f"{internal}.{n}" for i, n in out.items()}


def _sense_meas(bank: Bank, cycles: list[Cycle], vdd: float, clock: Clock,
                nodes: dict) -> list[str]:
    """The first read's sense margin: SAE rising against the slowest sense of a read 0."""
    k, c = next((k, c) for k, c in enumerate(cycles) if c.op == "R")
    t_edge = clock.period_ns * (1 + k)
    zeros = [i for i in range(bank.bits) if not (c.data >> i) & 1]
    lines = [f"meas tran tsae when v(xdut.sae)={vdd / 2} rise=1 td={t_edge}n"]
    lines += [f"meas tran tsout{i} when v({nodes[i]})={vdd / 2} rise=1 td={t_edge}n"
              for i in zeros]
    return lines


STAGGER_MEAS = (("skew", "rise"), ("skewf", "fall"))


def stagger_meas(bank: Bank, vdd: float) -> list[str]:
    """The write stagger's cost: first to last write-group enable on the first write, both edges
    (the last group's bitline restore ends this much after the first's: the minimum period pays
    it, views/liberty.py). The march and the bounce deck both carry these lines."""
    last = bank.periphery.write_groups - 1
    if not last:
        return []
    return [f"meas tran {n} trig v(xdut.wen0) val={vdd / 2} {e}=1 "
            f"targ v(xdut.wen{last}) val={vdd / 2} {e}=1" for n, e in STAGGER_MEAS]


def stagger_ns(values: dict) -> float | None:
    """The stagger measured by `stagger_meas` (ns, the later edge), None without write groups."""
    got = [values.get(n) for n, _ in STAGGER_MEAS if values.get(n) is not None]
    return max(got) * 1e9 if got else None


def march_deck(bank: Bank, corner: Corner, netlist_path: Path, view: str, tag: str,
               short: bool = False, cond: Conditions = Conditions(),
               cycles: list[Cycle] | None = None) -> tuple[Deck, MarchPlan]:
    """`cycles`: another march than march(bank, short)."""
    cyc = cycles or march(bank, short)
    clock = cond.clock_at(corner)
    p = plan(bank, cyc, corner.vdd, clock, cond=cond)
    p.extra += _sense_meas(bank, cyc, corner.vdd, clock, sense_nodes(bank, netlist_path, view))
    p.extra += stagger_meas(bank, corner.vdd)
    # the Liberty's entries at the march's edge and load, measured again by this bench: every
    # edge's transition, and the energy of the second write and of the first read on which
    # every bit toggles (the table deck's cycles, timing.py)
    p.extra += transition_meas(p.delays, corner.vdd)
    p.extra += energy_meas(clock, 1, first_toggling_read(cyc))
    text = render("bank_march.cir.j2", corner, title=f"march on {bank.name}", view=view,
                  soa=False, netlist=str(netlist_path.resolve()), bank_name=bank.name,
                  cycles=cyc, clock=clock, setup_ns=cond.setup_ns or SETUP_NS, edge_ns=EDGE_NS,
                  sources=p.sources, outputs=[f"dout{i}" for i in range(bank.bits)],
                  loads={f"dout{i}": cond.load_of(i) for i in range(bank.bits)},
                  dut_nets=_ports(bank), step=STEP, tmax=TMAX,
                  t_stop_ns=p.t_stop_ns, checks=p.checks, delays=p.delays, probes=p.probes,
                  extra=p.extra, extra_names=[ln.split()[2] for ln in p.extra],
                  saved=saved_nodes(p))
    # access and swing measurements may be absent when the bank misreads: the march decides
    expect = tuple(m["name"] for m in p.checks)
    return Deck(f"{tag}_march_{corner.name}", text, expect, timeout=MARCH_GUARD_S), p


def first_toggling_read(cycles: list[Cycle]) -> int:
    """The second read: the march's reads alternate complementary words, so every bit toggles."""
    return [k for k, c in enumerate(cycles) if c.op == "R"][1]


def read_load_j(cycles: list[Cycle], k: int, vdd: float, load_ff) -> float:
    """Energy that read k puts into the DOUT loads: C V^2 per bit rising from the read before;
    load_ff(bit) is each bit's load."""
    prev = next(c.data for c in reversed(cycles[:k]) if c.op == "R")
    rising = cycles[k].data & ~prev
    return sum(load_ff(i) * 1e-15 * vdd ** 2 for i in range(rising.bit_length()) if rising >> i & 1)


def write_netlist(bank: Bank, build: Path) -> Path:
    d = build / "bank"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{bank.name}.sp"
    path.write_text(bank_netlist.netlist(bank, "ngspice"))
    return path


def march_bench(bank: Bank, corners: list[Corner], netlist_path: Path | None = None,
                view: str = "schematic", tag: str = "bank", build: Path | None = None,
                short: bool = False):
    build = build or BUILD
    netlist_path = netlist_path or write_netlist(bank, build)
    decks, plans = zip(*[march_deck(bank, c, netlist_path, view, tag, short=short)
                         for c in corners])
    figures, failures = [], []
    for c, p, res in zip(corners, plans, run_many(list(decks), build)):
        figs, bad = read_march(bank, c, p, res, view, short)
        figures += figs
        failures.append((c.name, bad))
    return figures, failures


def read_march(bank: Bank, c: Corner, p: MarchPlan, res, view: str, short: bool = False,
               cond: Conditions = Conditions(),
               cycles: list[Cycle] | None = None) -> tuple[list[Figure], list[str]]:
    """The figures of one march deck (access time with its details, read swing) and the list of
    its wrong DOUT checks."""
    bad = []
    for name, bit in p.expect.items():
        v = res[name]
        ok = v > 0.8 * c.vdd if bit else v < 0.2 * c.vdd
        if not ok:
            bad.append(f"{name}: {v:.3g} V, expected {bit}")
    acc = [res.values.get(m["name"]) for m in p.delays]
    # a bank that reads wrong data has no access time: the row fails
    ok = acc and not bad and None not in acc
    t_acc = access_ns(acc) if ok else float("inf")
    edge = edge_figures(p.delays, res.values)
    cyc = cycles or march(bank, short)
    power = (energies(res.values, c.vdd, read_load_j(cyc, first_toggling_read(cyc), c.vdd,
                                                     cond.load_of))
             if None not in (res.values.get("e_write"), res.values.get("e_read")) else {})
    clock = cond.clock_at(c)
    figures = [Figure("access_time", c.name, t_acc, view,
                      detail=dict(reads_checked=len(p.delays), march_errors=len(bad),
                                  rise_ns=edge["delay_rise_ns"], fall_ns=edge["delay_fall_ns"],
                                  slew_rise_ns=edge["slew_rise_ns"],
                                  slew_fall_ns=edge["slew_fall_ns"], loads_ff=list(cond.loads_ff),
                                  edge_ns=EDGE_NS, **power,
                                  **{f"{k}_ns": res.values[k] * 1e9 for k in
                                     ("tpre", "trec", "tslew") if res.values.get(k)},
                                  period_ns=clock.period_ns, clk_high_ns=clock.high_ns,
                                  step=STEP, tmax=TMAX))]
    if cond.setup_ns:
        figures[0].detail.update(setup_ns=dict(cond.setup_ns))
    if len(set(cond.loads_ff)) > 1:     # each load's own slowest edges
        figures[0].detail.update(by_load={
            str(c): edge_figures([m for m in p.delays if cond.load_of(int(m["node"][4:])) == c],
                                 res.values) for c in set(cond.loads_ff)})
    sout = [v for k, v in res.values.items() if k.startswith("tsout") and v is not None]
    skew = stagger_ns(res.values)
    if skew is not None:
        figures[0].detail.update(stagger_ns=skew)
    if sout and res.values.get("tsae") is not None:
        # on the first read (_sense_meas)
        figures[0].detail.update(sense_margin_ns=sense_margin_ns(res["tsae"], sout),
                                 tsae_ns=res["tsae"] * 1e9)
    lv = {n: res.values.get(n) for n in p.rbl_read}
    if None not in lv.values():
        ones = [v for n, v in lv.items() if p.rbl_read[n]]
        zeros = [v for n, v in lv.items() if not p.rbl_read[n]]
        one, zero = rbl_worst_levels(ones, zeros)
        figures.append(Figure("read_swing", c.name, read_swing_mv(ones, zeros), view,
                              detail=dict(where=f"{bank.name} bank, at SAE rise",
                                          rbl_read1_min_v=one, rbl_read0_max_v=zero)))
    return figures, bad
