"""Layouts of the periphery gate library (zalvo.cells.library) plus the column's RBL precharge and
sense devices, compiled by `gates` from the description's device sizes.

The cells keep the schematic's subcircuit names (LVS pairs them by name) and port names. Devices
wider than a diffusion band are folded into equal fingers; KLayout's LVS joins parallel fingers
(same gate, source, drain) back into one device of the summed width, so series stacks are folded
as whole units with their inner nodes contacted and joined (`S1`, `S2`): the fingers of one
series device then share all terminals.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from ..cells import library as names
from ..cells import logic
from ..description import Bank, Device
from ..tech import Technology, load_technology
from .draw import nm
from .gates import Bands, CompileError, Gate, Leaf, Spec, compile_leaf, fold

RBL_SENSE = "zalvo_rblsense"   # layout-only cell: RBL precharge PMOS and the sense inverter


def _g(net: str, d: Device, k: int = 1) -> Gate:
    return Gate(net, nm(d.w) // k, nm(d.l))


def inv(name: str, n: Device, p: Device, b: Bands) -> Spec:
    return _output_stage(name, n, p, b, "A", "A")


def nand(name: str, k: int, n: Device, p: Device, b: Bands, nor: bool = False) -> Spec:
    """k-input NAND: N series stack (each device n, already scaled), P in parallel; with `nor`
    the dual: P series stack (p already scaled), N in parallel."""
    wn, wp = nm(n.w), nm(p.w)
    f = max(fold(wn, b.wn), fold(wp, b.wp))
    while wn % (5 * f) or wp % (5 * f):
        f += 1
    ins = [f"A{i}" for i in range(k)]
    inner = [f"S{i}" if f > 1 else "~" for i in range(1, k)]
    series, parallel = ("VSS", "VDD") if not nor else ("VDD", "VSS")
    series_nodes = ["Y", *inner, series]
    parallel_nodes = ["Y" if i % 2 == 0 else parallel for i in range(k + 1)]
    n_nodes, p_nodes = (series_nodes, parallel_nodes) if not nor else (parallel_nodes, series_nodes)
    N, P = [], []
    for u in range(f):
        nn, pn, gs = (n_nodes, p_nodes, ins) if u % 2 == 0 else (n_nodes[::-1], p_nodes[::-1], ins[::-1])
        un, up = [nn[0]], [pn[0]]
        for j, a in enumerate(gs):
            un += [_g(a, n, f), nn[j + 1]]
            up += [_g(a, p, f), pn[j + 1]]
        if N:   # consecutive units share the node between them
            if (N[-1], P[-1]) != (un[0], up[0]):
                raise CompileError(f"{name}: folded units do not share their boundary node")
            un, up = un[1:], up[1:]
        N += un
        P += up
    return Spec(name, (*ins, "Y", "VDD", "VSS"), N, P)


def tristate(name: str, n: Device, p: Device, b: Bands) -> Spec:
    """Output half with separate gates (logic.tristate): pull-up gate AP, pull-down gate AN."""
    return _output_stage(name, n, p, b, "AP", "AN")


def _output_stage(name: str, n: Device, p: Device, b: Bands, gp: str, gn: str) -> Spec:
    """An inverter whose p and n gates are nets gp and gn (the same net: a plain inverter),
    both devices folded into the same number of fingers."""
    wn, wp = nm(n.w), nm(p.w)
    k = max(fold(wn, b.wn), fold(wp, b.wp))
    while wn % (5 * k) or wp % (5 * k) or wn // k < 300 or wp // k < 300:
        k += 1
        if k > 32:
            raise CompileError(f"{name}: no common folding of N {wn} / P {wp}")
    N, P = [], []
    for i in range(k):
        N += ["VSS" if i % 2 == 0 else "Y", _g(gn, n, k)]
        P += ["VDD" if i % 2 == 0 else "Y", _g(gp, p, k)]
    N.append("VSS" if k % 2 == 0 else "Y")
    P.append("VDD" if k % 2 == 0 else "Y")
    return Spec(name, tuple(dict.fromkeys((gp, gn))) + ("Y", "VDD", "VSS"), N, P)


def latch(name: str, n: Device, p: Device, b: Bands) -> Spec:
    """Static latch (logic.latch): the transmission gate and the clocked feedback share their
    clock polys (TN/FP2 on G, FN2/TP on GB), so no poly is split."""
    if fold(nm(n.w), b.wn) > 1 or fold(nm(p.w), b.wp) > 1:
        raise CompileError(f"{name}: latch devices wider than a diffusion band are not folded")
    gn = lambda net: _g(net, n)
    gp = lambda net: _g(net, p)
    N = [None, None, "D", gn("G"), "X", gn("GB"), "~", gn("QB"), "VSS", gn("X"), "QB",
         None, "VSS", gn("QB"), "Q"]
    P = ["VDD", gp("QB"), "~", gp("G"), "X", gp("GB"), "D", None, "VDD", gp("X"), "QB",
         None, "VDD", gp("QB"), "Q"]
    return Spec(name, ("D", "G", "GB", "Q", "QB", "VDD", "VSS"), N, P)


def rbl_sense(name: str, pre: Device, sp: Device, sn: Device, b: Bands) -> Spec:
    """RBL precharge (RBL-PREB-VDD) and the sense inverter (RBL -> SOUT); the sense devices are
    folded into fingers that share the RBL poly column by column."""
    if fold(nm(pre.w), b.wp) > 1:
        raise CompileError(f"{name}: the precharge device is wider than a band")
    kp, kn = fold(nm(sp.w), b.wp), fold(nm(sn.w), b.wn)
    P = ["RBL", _g("PREB", pre), "VDD"]
    N = [None, None, "VSS"]
    for i in range(max(kp, kn)):
        far = "SOUT" if i % 2 == 0 else ("VDD", "VSS")
        P += [_g("RBL", sp, kp), far if isinstance(far, str) else far[0]] if i < kp else [None, None]
        N += [_g("RBL", sn, kn), far if isinstance(far, str) else far[1]] if i < kn else [None, None]
    return Spec(name, ("RBL", "PREB", "SOUT", "VDD", "VSS"), N, P)


def specs(bank: Bank, b: Bands) -> list[Spec]:
    per, col = bank.periphery, bank.column
    n, p = per.logic_n, per.logic_p
    return [
        inv(names.INV, n, p, b),
        inv(names.INV2, logic._scaled(n, 2), logic._scaled(p, 2), b),
        nand(names.NAND2, 2, logic._scaled(n, 2), p, b),
        nand(names.NAND3, 3, logic._scaled(n, 3), p, b),
        latch(names.LATCH, n, p, b),
        inv(names.LINE, per.line_n, per.line_p, b),
        inv(names.WL_DRIVER, per.wl_driver_n, per.wl_driver_p, b),
        inv(names.OUT_DRIVER, per.out_n, per.out_p, b),
        nand(names.WRITE_NAND, 2, logic._scaled(col.wbl_driver_n, 2), col.wbl_driver_p, b),
        inv(names.DELAY, per.delay_n, per.delay_p, b),
        rbl_sense(RBL_SENSE, col.precharge, per.sense_p, per.sense_n, b),
    ] + ([nand(names.NOR2, 2, n, logic._scaled(p, 2), b, nor=True),
          tristate(names.OUT_STEP, per.out_n, per.out_p, b)] if bank.stagger else [])


def all_devices(bank: Bank) -> list[Device]:
    per, col = bank.periphery, bank.column
    n, p = per.logic_n, per.logic_p
    return [n, p, logic._scaled(n, 2), logic._scaled(p, 2), logic._scaled(n, 3),
            per.line_n, per.line_p, per.wl_driver_n, per.wl_driver_p, per.out_n, per.out_p,
            logic._scaled(col.wbl_driver_n, 2), col.wbl_driver_p, per.delay_n, per.delay_p,
            col.precharge, per.sense_p, per.sense_n]


def bands(bank: Bank, height: int, tech: Technology) -> Bands:
    """Split the diffusion height between N and P so that the library needs the fewest fingers."""
    from .draw import Rules
    r = Rules(tech)
    probe = Bands.make(r, height, 300)
    total = probe.wn + probe.wp
    devs = all_devices(bank)
    best = None
    for wn in range(300, total - 300 + 1, 5):
        wp = total - wn
        try:
            cost = sum(fold(nm(d.w), wn if d.kind == "n" else wp) for d in devs)
        except CompileError:
            continue
        key = (cost, -wn)
        if best is None or key < best[0]:
            best = (key, wn)
    if best is None:
        raise CompileError(f"cell height {height} nm cannot hold the library devices")
    return Bands.make(r, height, best[1])


@dataclass
class Library:
    leaves: dict[str, Leaf]
    bands: Bands


def build(layout: db.Layout, bank: Bank, height: int, tech: Technology | None = None) -> Library:
    """Compile every leaf cell into `layout`."""
    tech = tech or load_technology()
    b = bands(bank, height, tech)
    leaves = {s.name: compile_leaf(layout, s, b, tech) for s in specs(bank, b)}
    return Library(leaves, b)
