"""Timing characterization of a bank for its Liberty views: setup and hold of every input class,
pin capacitance, internal pulse width, clock-to-DOUT, access energy and idle leakage. Every number
comes from an ngspice run on the bank generated from the description.

- setup/hold (setup_hold.py): bisection of each input class's transition against one rising CLK
  edge, both data polarities, judged on what the bank does (the access of the new or the old
  inputs done, no other wordline raised), on a grid of data edge x CLK edge (3 x 3);
- pins: charge drawn by each input over its own VDD step;
- clock-to-DOUT: the march bench (benches/bank.py), rising and falling DOUT separately, at the
  march's CLK edge and DOUT load (the scalar figures and the access-time row);
- clock-to-DOUT tables: one deck per corner on the same netlist: two words written, then read in
  turn so every bit toggles on every read; each pair of reads has its own CLK edge (CLK_RAMPS_NS)
  and each DOUT bit its own load (LOADS_FF, bit i gets LOADS_FF[i % 3]): one deck covers the
  whole CLK slew x load grid, both DOUT edges; the same deck gives the DOUT transitions and the
  energy drawn from VDD by one write and one read cycle (access energy);
- leakage: the whole bank idle (CLK low, inputs low), each cell held by a fading current kick,
  the supply current read once every node has settled (templates/bank_leakage.cir.j2).

Edges are linear 0-100 % ramps; the Liberty tables index them by their 20-80 % slew (SLEW_OF_RAMP).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import results, variant
from ..cells import bank as bank_netlist
from ..cells import column
from ..corners import Corner
from ..description import Bank
from ..ngspice import BUILD, Deck, render, run_many
from .bank import (EDGE_NS, LOAD_FF, MARCH_GUARD_S, SETUP_NS, STEP, TMAX, Cycle, _ports,
                   clock_for, energies, energy_meas, first_toggling_read, march, march_bench, plan,
                   read_load_j, saved_nodes, transition_meas, write_netlist)
from .setup_hold import SLEW_OF_RAMP, bench_key, periphery_netlist, setup_hold, tied

# The slew x load grid of the Liberty tables (ramps 0-100 %, ns; loads fF). The first entries are
# the march's own edge and a light load; 150 fF brackets the load at which the access time reaches
# its limit at SS 2.0 V 125 C (max_capacitance). The setup/hold grid is setup_hold.py's.
CLK_RAMPS_NS = (EDGE_NS, 1.0, 3.0)
LOADS_FF = (10.0, 50.0, 150.0)
CLK_FALL_NS = 75.0   # pins deck: CLK high from 30 ns, longer than the slowest access pulse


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
                      tied=tied(bank, used), dut_nets=_ports(bank), t_stop=CLK_FALL_NS + 60)
        decks.append(Deck(f"{bank.name}_pins_{c.name}", text,
                          tuple(p["name"] for p in pins) + ("pulse", "trecover")))
    out = {}
    for c, res in zip(corners, run_many(decks, build)):
        out[c.name] = dict(
            pin_cap_ff={cls: abs(res[f"c_{cls}"]) / c.vdd * 1e15
                        for cls in ("ce", "we", "addr", "din", "clk")},
            pulse_ns=res["pulse"] * 1e9, pulse_recovery_ns=res["trecover"] * 1e9)
    return out


# the AC pin bench: one frequency well below every internal pole, the pin at both rails
PIN_AC_HZ = 1e6
PIN_NETS = {"ce": "ce", "we": "we", "addr": "a0", "din": "d0", "clk": "clk"}


def pins_ac(bank: Bank, corner: Corner, build: Path) -> dict:
    """Input capacitance of each class (fF) by small signal (templates/pin_ac.cir.j2): the mean
    of the pin at 0 V and at VDD, the other inputs at 0 V. A second bench beside the charge
    bench (pins_and_pulse) that writes the Liberty's capacitance."""
    netlist = periphery_netlist(bank, build)
    decks, keys = [], []
    for cls, net in PIN_NETS.items():
        for bias in (0.0, corner.vdd):
            text = render("pin_ac.cir.j2", corner, title=f"pin capacitance of {net}, AC",
                          view="schematic", soa=False, netlist=str(netlist.resolve()),
                          bank_name=bank.name, pin=net, bias=bias, freq=PIN_AC_HZ,
                          tied=tied(bank, {net}), dut_nets=_ports(bank))
            decks.append(Deck(f"{bank.name}_pinac_{net}_{bias:g}_{corner.name}", text, ("cpin",)))
            keys.append(cls)
    out: dict = {}
    for cls, res in zip(keys, run_many(decks, build)):
        out.setdefault(cls, []).append(res["cpin"] * 1e15)
    return {cls: sum(v) / len(v) for cls, v in out.items()}


# DOUT states of the idle bank: the output latches hold the last read word, and the output driver
# leaks through its off device, the wide p when DOUT = 0: the state matters (Liberty per state).
DOUT_STATES = (1, 0)
# the idle decks: a 1 mA kick into every cell's high node (templates/bank_leakage.cir.j2: above
# the on current of any cell device at every corner, so no other state holds), faded out over
# KICK_END_NS, and the current averaged over LEAK_WINDOW_NS, after the last node has settled
# (16x16 at FF 3.6 V 125 C: flat to 0.01 % from 13 ns on)
KICK_MA = 1.0
KICK_END_NS = (1.0, 5.0)
LEAK_WINDOW_NS = (15.0, 20.0)
LEAK_TIMEOUT_S = 4 * 3600


def _idle_state(bank: Bank, vdd: float, dout: int) -> dict:
    """Levels of the bistables of the idle schematic bank: {"cells": both nodes of every cell
    (a checkerboard; the replica cells 0, as every write leaves them), "latches": the output
    latches' node X holding DOUT = `dout` (X is SOUT = not DOUT)}."""
    cells, latches = [], []
    for i in range(bank.bits):
        for r in range(bank.words):
            one = (r + i) % 2
            cell = "xdut." + column.cell_path(i, r, bank.bits // bank.periphery.write_groups)
            cells += [(f"{cell}.q", vdd * one), (f"{cell}.qb", vdd * (1 - one))]
        latches.append((f"xdut.xio{i}.xlo.x", vdd * (1 - dout)))
    for r in range(bank.words):
        cells += [(f"xdut.xrep.xc{r}.q", 0.0), (f"xdut.xrep.xc{r}.qb", vdd)]
    return dict(cells=cells, latches=latches)


def _leak_deck(bank: Bank, corner: Corner, netlist: Path, dout: int, name: str,
               probes: list[tuple[str, str]] = (), ic_cells: bool = False) -> Deck:
    text = render("bank_leakage.cir.j2", corner, title="bank idle leakage", view="schematic",
                  soa=False, netlist=str(netlist.resolve()), bank_name=bank.name,
                  tied=tied(bank, set()), dut_nets=_ports(bank),
                  **_idle_state(bank, corner.vdd, dout), dout=dout, probes=list(probes),
                  ic_cells=ic_cells, kick=f"{KICK_MA}m", kick_end=KICK_END_NS,
                  window=LEAK_WINDOW_NS)
    return Deck(name, text, ("ileak",) + tuple(p for p, _ in probes), timeout=LEAK_TIMEOUT_S)


def standby_leakage(amps: dict, vdd: float, cells: int) -> dict:
    """The standby figures from the idle current of each DOUT state (A): the worse state's power
    (uW) and current per cell (pA), and each state's power."""
    worst = max(amps.values())
    return dict(leakage_uw=worst * vdd * 1e6, leakage_per_bit_pa=worst / cells * 1e12,
                leakage_states_uw={k: v * vdd * 1e6 for k, v in amps.items()})


def leakage(bank: Bank, corners: list[Corner], build: Path, netlist: Path | None = None,
            tag: str = "", states: tuple[int, ...] = DOUT_STATES, ic_cells: bool = False) -> dict:
    """Standby current of the whole bank idle (CLK and CE low, every input at 0 V, the array
    holding a checkerboard), from VDD, for DOUT all 1 and all 0: {corner: {leakage_uw,
    leakage_per_bit_pa (the worse state), states: {"DOUT=1": uW, "DOUT=0": uW}}}. With
    `ic_cells` every cell node is fixed by .ic instead of the kicks (the bench it replaced, whose
    cost grows with the square of the bank: a reference for small banks)."""
    netlist = netlist or write_netlist(bank, build)
    keys = [(c, s) for c in corners for s in states]
    decks = [_leak_deck(bank, c, netlist, s, f"{bank.name}{tag}_leak_dout{s}_{c.name}",
                        ic_cells=ic_cells) for c, s in keys]
    amps: dict = {}
    for (c, s), res in zip(keys, run_many(decks, build)):
        amps.setdefault(c.name, {})[f"DOUT={s}"] = res["ileak"]
    return {c.name: standby_leakage(amps[c.name], c.vdd, bank.words * bank.bits) for c in corners}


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
    deck = _leak_deck(bank, corner, netlist, dout,
                      f"{bank.name}_leakgates_dout{dout}_{corner.name}", probes)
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
                view: str = "schematic", rc: bool = False) -> dict:
    figs, fails = march_bench(bank, corners, netlist_path=netlist, view=view, tag=bank.name,
                              build=build)
    for f in figs:
        f.detail.update(rc=rc, trimmed=view == "extracted")
    # a spec figure too, named as `zalvo bank march` names its own
    results.update(f"{variant.prefix(bank)}_march_{view}{'_rc' if rc else ''}", figs, build)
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
                           period_ns=d["period_ns"], view=view,
                           **({"extraction": "RC"} if rc else {}))
        if "stagger_ns" in d:
            out[c.name]["stagger_ns"] = d["stagger_ns"]
    return out


def table_cycles(bank: Bank) -> tuple[list[Cycle], list[float]]:
    """Two words written with complementary data, then read in turn: from the second read on,
    every bit toggles on every read. Each pair of toggling reads gets one CLK ramp, so every bit
    rises once and falls once at each CLK slew. Returns the cycles and each cycle's CLK ramp."""
    first = march(bank, short=True)          # W a P, W b ~P, R a P, R b ~P
    a, b = first[2], first[3]
    cyc = first[:3] + [b, a] * len(CLK_RAMPS_NS)
    ramps = [CLK_RAMPS_NS[0]] * 3 + [CLK_RAMPS_NS[(k - 3) // 2] for k in range(3, len(cyc))]
    return cyc, ramps


def table_load(bit: int) -> float:
    return LOADS_FF[bit % len(LOADS_FF)]


def table_entries(delays: list[dict], res, ramps: list[float]) -> dict:
    """The clock-to-DOUT and DOUT transition tables ({delay,slew}_{rise,fall}: [CLK ramp][load],
    ns) of one table deck: each entry the slowest of the bits timed at its CLK ramp (ramps[k] of
    read k) and load, each DOUT edge on its own. `res`: the deck's results by name (s)."""
    nc, nl = len(CLK_RAMPS_NS), len(LOADS_FF)
    tab = {f"{q}_{e}": [[0.0] * nl for _ in range(nc)] for q in ("delay", "slew")
           for e in ("rise", "fall")}
    for m in delays:
        k, bit = map(int, m["name"][3:].split("_"))
        ci, li = CLK_RAMPS_NS.index(ramps[k]), LOADS_FF.index(table_load(bit))
        e = "rise" if m["rise"] else "fall"
        tab[f"delay_{e}"][ci][li] = max(tab[f"delay_{e}"][ci][li], res[m["name"]] * 1e9)
        tab[f"slew_{e}"][ci][li] = max(tab[f"slew_{e}"][ci][li],
                                       res[f"tr{m['name'][3:]}"] * 1e9)
    return tab


def dout_table(bank: Bank, corners: list[Corner], build: Path, netlist: Path | None = None,
               view: str = "schematic") -> dict:
    """Clock-to-DOUT and DOUT transition (rise/fall, [CLK ramp][load]), and the energy of one
    write and one read cycle, per corner. The read energy excludes the energy that charges the
    external DOUT loads (C V^2 per rising bit): that is the tool's switching power."""
    netlist = netlist or write_netlist(bank, build)
    cyc, ramps = table_cycles(bank)
    decks, plans = [], []
    for c in corners:
        clock = clock_for(c)
        v = c.vdd
        p = plan(bank, cyc, v, clock, clk_ramps=ramps)
        # a write after the first, the first toggling read (march edge)
        k_rd = first_toggling_read(cyc)
        extra = energy_meas(clock, 1, k_rd) + transition_meas(p.delays, v)
        names = [ln.split()[2] for ln in extra]
        text = render("bank_march.cir.j2", c, view=view, soa=False,
                      title=f"clock-to-DOUT tables of {bank.name}: CLK edges {ramps} ns by "
                            f"cycle, DOUT loads {LOADS_FF} fF by bit (bit i: load i mod 3)",
                      netlist=str(netlist.resolve()), bank_name=bank.name,
                      cycles=cyc, clock=clock, setup_ns=SETUP_NS, edge_ns=EDGE_NS,
                      sources=p.sources, outputs=[f"dout{i}" for i in range(bank.bits)],
                      loads={f"dout{i}": table_load(i) for i in range(bank.bits)},
                      dut_nets=_ports(bank), step=STEP, tmax=TMAX,
                      t_stop_ns=p.t_stop_ns, checks=p.checks, delays=p.delays, probes=[],
                      extra=extra, extra_names=names, saved=saved_nodes(p, extra))
        expect = tuple(m["name"] for m in p.checks + p.delays) + tuple(names)
        decks.append(Deck(f"{bank.name}_doutlut_{view}_{c.name}", text, expect,
                          timeout=MARCH_GUARD_S))
        plans.append((p, k_rd))
    out = {}
    for c, (p, k_rd), res in zip(corners, plans, run_many(decks, build)):
        bad = [n for n, bit in p.expect.items()
               if not (res[n] > 0.8 * c.vdd if bit else res[n] < 0.2 * c.vdd)]
        if bad:
            raise RuntimeError(f"{bank.name} {c.name}: clock-to-DOUT table deck misread {bad[:3]}")
        tab = table_entries(p.delays, res, ramps)
        out[c.name] = dict(
            dout_table=dict(clk_ramp_ns=list(CLK_RAMPS_NS), load_ff=list(LOADS_FF), **tab),
            **energies(res, c.vdd, read_load_j(cyc, k_rd, c.vdd, table_load)))
    return out


def netlist_name(ch: dict) -> str:
    """The netlist a corner's clock-to-DOUT was measured on, as the views name it."""
    return ch["view"] + (" (RC)" if ch.get("extraction") == "RC" else
                         " (C only)" if ch["view"] == "extracted" else "")


def march_point(ch: dict) -> tuple[int, int]:
    """(CLK ramp, load) indices of the march's own edge and DOUT load in the tables."""
    lut = ch["dout_table"]
    return lut["clk_ramp_ns"].index(EDGE_NS), lut["load_ff"].index(LOAD_FF)


def clk_to_dout_ns(ch: dict) -> dict:
    """Clock-to-DOUT per DOUT edge at the march's CLK edge and load: the Liberty's entries, the
    figures the datasheet quotes."""
    i, j = march_point(ch)
    return {e: ch["dout_table"][f"delay_{e}"][i][j] for e in ("rise", "fall")}


def worst_access_ns(char: dict) -> float:
    """The slowest access the characterization measured, either bench (the table deck at the
    march point, the march itself), any corner and edge: the Verilog model's T_ACCESS."""
    return max(max(max(clk_to_dout_ns(ch).values()), ch["access_ns"]) for ch in char.values())


def max_transition_ns(ch: dict) -> float:
    """The library's max transition (default_max_transition): the largest CLK slew of its
    tables, the largest input transition the tables were measured at."""
    return max(ch["dout_table"]["clk_ramp_ns"]) * SLEW_OF_RAMP


def load_at(loads: list[float], worst: list[float], limit: float) -> float:
    """The load at which `worst` (per load, rising with it) reaches `limit`, linear between the
    loads; the largest load when the limit is met at all of them (no extrapolation), the
    smallest when it is met at none."""
    if worst[0] > limit:
        return loads[0]
    for j in range(1, len(loads)):
        if worst[j] > limit:
            f = (limit - worst[j - 1]) / (worst[j] - worst[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1])
    return loads[-1]


def max_load_ff(chars: dict, limit_ns: float) -> float:
    """The largest DOUT load the views allow (Liberty max_capacitance), the same at every corner:
    the smaller of the load at which the slowest corner's clock-to-DOUT (march CLK edge, the
    worse DOUT edge) reaches `limit_ns` and the load at which the slowest DOUT transition (any
    corner, CLK slew and edge) reaches the library's max transition."""
    tabs = [ch["dout_table"] for ch in chars.values()]
    loads = tabs[0]["load_ff"]
    delay = [max(max(t["delay_rise"][0][j], t["delay_fall"][0][j]) for t in tabs)
             for j in range(len(loads))]
    slew = [max(row[j] for t in tabs for k in ("slew_rise", "slew_fall") for row in t[k])
            for j in range(len(loads))]
    max_tr = min(max_transition_ns(ch) for ch in chars.values())
    return min(load_at(loads, delay, limit_ns), load_at(loads, slew, max_tr))


def max_capacitance_ff(chars: dict, limit_ns: float) -> float:
    """max_load_ff rounded down to 0.1 fF, the Liberty's max_capacitance: a limit is never
    rounded past the load it stands for."""
    return math.floor(max_load_ff(chars, limit_ns) * 10 + 1e-9) / 10


# what clk_to_dout takes from the march besides the access: a new figure redoes the part
MARCH_FIGURES = "access, edges, recovery, slew, swing, write stagger, edge transitions, energy"


def _part(bank: Bank, build: Path, name: str, key: str, fn):
    """One part of the characterization, kept in build/char/ under a key of its inputs, so that
    a run stopped later (a failed deck, a killed job) resumes without redoing it."""
    import hashlib
    path = build / "char" / f"{variant.prefix(bank)}_{name}.json"
    digest = hashlib.sha256(key.encode()).hexdigest()[:16]
    if path.exists():
        data = json.loads(path.read_text())
        if data.get("key") == digest:
            return data["value"]
    value = fn()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(key=digest, value=value)))
    return value


def clock_limits(ch: dict) -> None:
    """min_low_ns and min_period_ns of one corner's record, from its setup, pulse, access and
    write-stagger figures: the one minimum period every view quotes. CLK low must last the
    inputs' setup (inputs may change at the falling edge) and the pulse delay line's recovery
    (else the next pulse starts late); the next edge must wait for the access to end, RBL to
    recover and the inputs to settle, and for the last write group's bitline restore, which
    ends the write stagger (first to last group enable, measured by the march) after the
    pulse."""
    setup = max(max(v.values()) for v in ch["setup"].values())
    ch["min_low_ns"] = max(setup, ch["pulse_recovery_ns"], 0.0)
    ch["min_period_ns"] = max(ch["access_end_ns"] + ch["rbl_recovery_ns"] + max(setup, 0.0),
                              ch["pulse_ns"] + ch.get("stagger_ns", 0.0) + ch["min_low_ns"])


def characterize(bank: Bank, corners: list[Corner], build: Path | None = None,
                 netlist: Path | None = None, view: str = "schematic", rc: bool = False) -> dict:
    """`rc`: `netlist` is the extraction with wire resistance (the timing views' source)."""
    from ..spec import load_table
    build = build or BUILD
    names = repr([c.name for c in corners])
    base = bank_netlist.netlist(bank, "ngspice") + names
    ext = base + view + (netlist.read_text() if netlist else "")
    # each part's key holds what its decks depend on: a change of one grid redoes one part, and
    # a change of the columns alone leaves the periphery's parts (the longest) as they are
    per = bank_netlist.netlist(bank, "ngspice", array=False) + names
    lut_grid = repr((CLK_RAMPS_NS, LOADS_FF))
    pp = _part(bank, build, "pins", per, lambda: pins_and_pulse(bank, corners, build))
    # the window bench runs on the whole bank and is judged at the end of the measured pulse
    pulse = {c: pp[c]["pulse_ns"] for c in pp}
    sh = _part(bank, build, "setup_hold", base + bench_key() + repr(pulse),
               lambda: setup_hold(bank, corners, build, pulse))
    lk = _part(bank, build, "leakage", base, lambda: leakage(bank, corners, build))
    cd = _part(bank, build, "clk_to_dout", ext + MARCH_FIGURES,
               lambda: clk_to_dout(bank, corners, build, netlist, view, rc))
    lut = _part(bank, build, "dout_table", ext + lut_grid,
                lambda: dout_table(bank, corners, build, netlist, view))
    data = {c.name: dict(corner=dict(process=c.process, vdd=c.vdd, temp=c.temp), **sh[c.name],
                         **pp[c.name], **lk[c.name], **cd[c.name], **lut[c.name])
            for c in corners}
    access_limit = next(r for r in load_table() if r.id == "access_time").limit
    max_cap = max_capacitance_ff(data, access_limit)
    for ch in data.values():
        if "stagger_ns" in ch:
            ch["stagger_ns"] = round(ch["stagger_ns"], 3)
        clock_limits(ch)
        ch["max_load_ff"] = max_cap
        # the run that assembled it (parts cached under their inputs' key may be older)
        ch["run"] = results.run_stamp()
    d = build / "char"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{variant.prefix(bank)}.json").write_text(json.dumps(data, indent=1))
    return data
