"""Timing characterization of a bank for its Liberty views: setup and hold of every input class,
pin capacitance, internal pulse width, clock-to-DOUT, and idle leakage. Every number comes from
an ngspice run on the bank generated from the description.

- setup/hold: on the periphery (columns left out, they do not load the input latches), bisection of
  each pin's data edge against one rising CLK edge, both data polarities; pass = the input latch
  holds the new (setup) or the old (hold) value RESOLVE_NS after the edge;
- pins: charge drawn by each input over its own VDD step;
- clock-to-DOUT: the march bench (benches/bank.py), rising and falling DOUT separately;
- leakage: DC operating point of the whole bank idle (CLK low, inputs low).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import results
from ..cells import bank as bank_netlist
from ..corners import Corner
from ..description import Bank
from ..ngspice import BUILD, Deck, render, run_many
from .bank import EDGE_NS, _ports, march_bench, write_netlist

T_EDGE = 6.0         # ns, the CLK edge in the setup/hold decks
RESOLVE_NS = 4.0     # latch node read this long after the edge
CLK_FALL_NS = 75.0   # pins deck: CLK high from 30 ns, longer than the slowest access pulse
SEARCH = (-3.0, 5.0) # ns, range of data offsets searched (negative: after the edge)
TOL_NS = 0.02
# the latch node of one representative pin per input class (hierarchical ngspice names)
LATCH_NODE = {"addr": "xdut.xdec.aq0", "din": "xdut.xio0.dq", "we": "xdut.xctrl.weq",
              "ce": "xdut.xctrl.ceq"}
PIN_NET = {"addr": "a0", "din": "d0", "we": "we", "ce": "ce"}


def periphery_netlist(bank: Bank, build: Path) -> Path:
    d = build / "bank"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{bank.name}_periphery.sp"
    path.write_text(bank_netlist.netlist(bank, "ngspice", array=False))
    return path


def _tied(bank: Bank, used: set[str]) -> list[str]:
    """Input nets of the bench that no source drives: held at 0."""
    outs = {n for n in _ports(bank) if n.startswith("dout")} | {"vdd", "0"}
    return [n for n in _ports(bank) if n not in used and n not in outs]


@dataclass
class Bracket:
    lo: float    # offset known to fail
    hi: float    # offset known to pass

    @property
    def mid(self) -> float:
        return round((self.lo + self.hi) / 2, 4)

    @property
    def done(self) -> bool:
        return self.hi - self.lo <= TOL_NS


def _latch_deck(bank, corner, netlist, kind, rising, offsets, name) -> Deck:
    """One deck: every pin class with its own offset. Setup: data moves old -> new `offset` ns
    before the edge. Hold: data moves new -> old `offset` ns after the edge."""
    v = corner.vdd
    old, new = (0.0, v) if rising else (v, 0.0)
    pins = []
    for cls, off in offsets.items():
        t = T_EDGE - off - EDGE_NS / 2 if kind == "setup" else T_EDGE + off - EDGE_NS / 2
        v0, v1 = (old, new) if kind == "setup" else (new, old)
        pins.append(dict(net=PIN_NET[cls], t=round(t, 4), v0=v0, v1=v1, name=f"q_{cls}",
                         node=LATCH_NODE[cls]))
    used = {p["net"] for p in pins} | {"clk"}
    text = render("timing_latch.cir.j2", corner, title=f"{kind} time", view="schematic",
                  soa=False, netlist=str(netlist.resolve()), bank_name=bank.name, t_edge=T_EDGE,
                  t_read=RESOLVE_NS, edge=EDGE_NS, kind=kind, rising=rising, pins=pins,
                  tied=_tied(bank, used), dut_nets=_ports(bank))
    return Deck(name, text, tuple(p["name"] for p in pins))


def setup_hold(bank: Bank, corners: list[Corner], build: Path) -> dict:
    """{corner: {kind: {class: {"rise": ns, "fall": ns}}}} by bisection, all searches in step."""
    netlist = periphery_netlist(bank, build)
    keys = [(c, k, r) for c in corners for k in ("setup", "hold") for r in (True, False)]
    br = {(c.name, k, r, cls): Bracket(lo=SEARCH[0], hi=SEARCH[1])
          for c, k, r in keys for cls in LATCH_NODE}
    # the offsets of the range ends are assumed: check them in the first round
    rnd = 0
    while True:
        todo = [(c, k, r) for c, k, r in keys
                if any(not br[(c.name, k, r, cls)].done for cls in LATCH_NODE)]
        if not todo:
            break
        decks = []
        for c, k, r in todo:
            offs = {cls: (SEARCH[1] if rnd == 0 else br[(c.name, k, r, cls)].mid)
                    for cls in LATCH_NODE}
            decks.append(_latch_deck(bank, c, netlist, k, r, offs,
                                     f"{bank.name}_{k}_{'r' if r else 'f'}_{c.name}_{rnd}"))
        for (c, k, r), d, res in zip(todo, decks, run_many(decks, build)):
            for cls in LATCH_NODE:
                b = br[(c.name, k, r, cls)]
                val = res[f"q_{cls}"]
                # both tests pass when the latch holds the new value (high for rising data)
                ok = val > c.vdd / 2 if r else val < c.vdd / 2
                off = SEARCH[1] if rnd == 0 else b.mid
                if rnd == 0 and not ok:
                    raise RuntimeError(f"{d.name}: {cls} fails even {SEARCH[1]} ns from the edge")
                if rnd:
                    if ok:
                        b.hi = off
                    else:
                        b.lo = off
        rnd += 1
    out: dict = {}
    for c, k, r in keys:
        for cls in LATCH_NODE:
            out.setdefault(c.name, {}).setdefault(k, {}).setdefault(cls, {})[
                "rise" if r else "fall"] = br[(c.name, k, r, cls)].hi
    return out


def pins_and_pulse(bank: Bank, corners: list[Corner], build: Path) -> dict:
    netlist = periphery_netlist(bank, build)
    decks = []
    for c in corners:
        v = c.vdd
        # CE rises, WE pulses (its rising step measured), ADDR/DIN step, then CLK rises for a read
        pins = [dict(net="ce", pwl=f"0 0 5n 0 5.2n {v}", t0=4.5, t1=9.5, name="c_ce"),
                dict(net="we", pwl=f"0 0 10n 0 10.2n {v} 14n {v} 14.2n 0", t0=9.5, t1=13.5,
                     name="c_we"),
                dict(net="a0", pwl=f"0 0 15n 0 15.2n {v}", t0=14.5, t1=19.5, name="c_addr"),
                dict(net="d0", pwl=f"0 0 20n 0 20.2n {v}", t0=19.5, t1=24.5, name="c_din"),
                dict(net="clk", pwl=f"0 0 30n 0 30.2n {v} {CLK_FALL_NS}n {v} "
                                    f"{CLK_FALL_NS + EDGE_NS}n 0", t0=29.5, t1=30.5, name="c_clk")]
        used = {p["net"] for p in pins}
        text = render("pins.cir.j2", c, title="pins and pulse", view="schematic", soa=False,
                      netlist=str(netlist.resolve()), bank_name=bank.name, pins=pins,
                      tied=_tied(bank, used), dut_nets=_ports(bank), t_stop=CLK_FALL_NS + 60)
        decks.append(Deck(f"{bank.name}_pins_{c.name}", text,
                          tuple(p["name"] for p in pins) + ("pulse", "tsae", "trecover")))
    out = {}
    for c, res in zip(corners, run_many(decks, build)):
        out[c.name] = dict(
            pin_cap_ff={cls: abs(res[f"c_{cls}"]) / c.vdd * 1e15
                        for cls in ("ce", "we", "addr", "din", "clk")},
            pulse_ns=res["pulse"] * 1e9, clk_to_sae_ns=res["tsae"] * 1e9,
            pulse_recovery_ns=res["trecover"] * 1e9)
    return out


# DOUT states of the idle bank: the output latches hold the last read word, and the output driver
# leaks through its off device, the wide p when DOUT = 0: the state matters (Liberty per state).
DOUT_STATES = (1, 0)
# the initial operating point with every latch and cell fixed dominates: 16x16 took 1770 s on a
# machine loaded three times over its cores; 64x32 has eight times the cells: allow hours
LEAK_TIMEOUT_S = 4 * 3600


def _idle_state(bank: Bank, vdd: float, dout: int) -> list[tuple[str, float]]:
    """Initial levels of every bistable node of the idle schematic bank: the cells hold a
    checkerboard, every output latch holds DOUT = `dout` (its node X is SOUT = not DOUT)."""
    out = []
    for i in range(bank.bits):
        for r in range(bank.words):
            one = (r + i) % 2
            out += [(f"xdut.xcol{i}.xc{r}.q", vdd * one), (f"xdut.xcol{i}.xc{r}.qb", vdd * (1 - one))]
        out.append((f"xdut.xio{i}.xlo.x", vdd * (1 - dout)))
    return out


def leakage(bank: Bank, corners: list[Corner], build: Path, netlist: Path | None = None,
            tag: str = "", states: tuple[int, ...] = DOUT_STATES) -> dict:
    """Standby current of the whole bank idle (CLK and CE low, every input at 0 V, the array
    holding a checkerboard), from VDD, for DOUT all 1 and all 0: {corner: {leakage_uw,
    leakage_per_bit_pa (the worse state), states: {"DOUT=1": uW, "DOUT=0": uW}}}."""
    netlist = netlist or write_netlist(bank, build)
    keys = [(c, s) for c in corners for s in states]
    decks = [Deck(f"{bank.name}{tag}_leak_dout{s}_{c.name}",
                  render("bank_leakage.cir.j2", c, title="bank idle leakage", view="schematic",
                         soa=False, netlist=str(netlist.resolve()), bank_name=bank.name,
                         tied=_tied(bank, set()), dut_nets=_ports(bank),
                         cells=_idle_state(bank, c.vdd, s), dout=s, probes=[]), ("ileak",),
                  timeout=LEAK_TIMEOUT_S)
             for c, s in keys]
    amps: dict = {}
    for (c, s), res in zip(keys, run_many(decks, build)):
        amps.setdefault(c.name, {})[f"DOUT={s}"] = res["ileak"]
    out = {}
    for c in corners:
        worst = max(amps[c.name].values())
        out[c.name] = dict(leakage_uw=worst * c.vdd * 1e6,
                           leakage_per_bit_pa=worst / (bank.words * bank.bits) * 1e12,
                           leakage_states_uw={k: v * c.vdd * 1e6 for k, v in amps[c.name].items()})
    return out


def _p_devices(bank: Bank) -> list[tuple[str, str, str, str]]:
    """(ngspice instance path, gate subcircuit, size, source net) of every p device of the
    schematic bank, the bitcells of column 0 only (the array is regular)."""
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for ln in bank_netlist.netlist(bank, "ngspice").splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0] == ".subckt":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif t[0].startswith(".ends"):
            cur = None
        elif cur:
            subs[cur][1].append(t)
    out = []

    def walk(cell: str, path: str, nets: dict[str, str]) -> None:
        for t in subs[cell][1]:
            if t[5:6] == ["sg13_hv_pmos"]:
                size = "/".join(x.split("=")[1].rstrip("u") for x in t[6:8])
                out.append((f"{path}.{t[0].lower()}", cell, size, nets.get(t[3], t[3])))
            elif t[-1] in subs and not t[5:6] == ["sg13_hv_nmos"]:
                if t[-1] == bank.cell.name and not path.endswith("xcol0"):
                    continue
                inner = dict(zip(subs[t[-1]][0], [nets.get(x, x) for x in t[1:-1]]))
                walk(t[-1], f"{path}.{t[0].lower()}", inner)
    top = subs[bank.name][0]
    walk(bank.name, "xdut", dict(zip(top, top)))
    return out


def leakage_by_gate(bank: Bank, corner: Corner, build: Path, dout: int = 0) -> dict:
    """Where the idle current enters: per gate subcircuit and p-device size, the current each p
    device draws from VDD (its channel when its source is VDD, plus its drain-body path: junction
    and gate-induced drain leakage). Every current from VDD enters through a p device or a cell's
    pull-up, so these add up to the supply current (column 0's cells stand for every column)."""
    netlist = write_netlist(bank, build)
    devs = _p_devices(bank)
    probes = []
    for k, (path, _, _, src) in enumerate(devs):
        op = f"@n.{path}.nsg13_hv_pmos"
        expr = f"abs({op}[idb])" + (f" + abs({op}[ids])" if src == "VDD" else f" + abs({op}[isb])")
        probes.append((f"p{k}", expr))
    deck = Deck(f"{bank.name}_leakgates_dout{dout}_{corner.name}",
                render("bank_leakage.cir.j2", corner, title="bank idle leakage by gate",
                       view="schematic", soa=False, netlist=str(netlist.resolve()),
                       bank_name=bank.name, tied=_tied(bank, set()), dut_nets=_ports(bank),
                       cells=_idle_state(bank, corner.vdd, dout), dout=dout, probes=probes),
                ("ileak",) + tuple(p for p, _ in probes), timeout=LEAK_TIMEOUT_S)
    res, = run_many([deck], build)
    groups: dict[tuple[str, str], list] = {}
    for k, (path, cell, size, _) in enumerate(devs):
        scale = bank.bits if cell == bank.cell.name else 1
        g = groups.setdefault((cell, size), [0, 0.0])
        g[0] += scale
        g[1] += res[f"p{k}"] * scale
    return dict(total_a=res["ileak"], dout=dout,
                groups=sorted(((c, s, n, a) for (c, s), (n, a) in groups.items()),
                              key=lambda g: -g[3]))


def clk_to_dout(bank: Bank, corners: list[Corner], build: Path, netlist: Path | None = None,
                view: str = "schematic") -> dict:
    figs, fails = march_bench(bank, corners, netlist_path=netlist, view=view, tag=bank.name,
                              build=build)
    results.save(f"{bank.name}_march_{view}", figs, build)   # the march is a spec figure too
    out = {}
    for c in corners:
        acc = next(f for f in figs if f.row == "access_time" and f.corner == c.name)
        bad = dict(fails)[c.name]
        if bad or math.isinf(acc.value):
            raise RuntimeError(f"{bank.name} {c.name}: march failed ({len(bad)} errors): "
                               f"{bad[:3]}")
        d = acc.detail
        missing = [k for k in ("tpre_ns", "trec_ns", "tslew_ns") if k not in d]
        if missing:
            raise RuntimeError(f"{bank.name} {c.name}: march did not measure {missing}")
        swing = next(f for f in figs if f.row == "read_swing" and f.corner == c.name)
        out[c.name] = dict(access_ns=acc.value, rise_ns=d["rise_ns"], fall_ns=d["fall_ns"],
                           access_end_ns=d["tpre_ns"], rbl_recovery_ns=d["trec_ns"],
                           dout_slew_ns=d["tslew_ns"], read_swing_mv=swing.value,
                           period_ns=d["period_ns"], view=view)
    return out


def characterize(bank: Bank, corners: list[Corner], build: Path | None = None,
                 netlist: Path | None = None, view: str = "schematic") -> dict:
    build = build or BUILD
    sh = setup_hold(bank, corners, build)
    pp = pins_and_pulse(bank, corners, build)
    lk = leakage(bank, corners, build)
    cd = clk_to_dout(bank, corners, build, netlist, view)
    data = {c.name: dict(corner=dict(process=c.process, vdd=c.vdd, temp=c.temp), **sh[c.name],
                         **pp[c.name], **lk[c.name], **cd[c.name]) for c in corners}
    for ch in data.values():
        setup = max(max(v.values()) for v in ch["setup"].values())
        # CLK low must last the input latches' setup (inputs may change at the falling edge) and
        # the pulse delay line's recovery (else the next pulse starts late); the next edge must
        # wait for the access to end, RBL to recover and the inputs to settle
        ch["min_low_ns"] = max(setup, ch["pulse_recovery_ns"], 0.0)
        ch["min_period_ns"] = max(ch["access_end_ns"] + ch["rbl_recovery_ns"] + max(setup, 0.0),
                                  ch["pulse_ns"] + ch["min_low_ns"])
    d = build / "char"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{bank.name}.json").write_text(json.dumps(data, indent=1))
    return data
