"""Placing leaf cells and naming their nets from the schematic.

Connectivity is never retyped: the instances of a block come from the schematic subcircuit
(zalvo.cells.*), and their port-to-net maps from the gate library's port lists.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..cells import library as lib_names
from ..description import Bank
from ..netlist import Subckt
from .gates import GRID, Leaf
from .router import M3, Grid, Pin

PAD = 145


@dataclass
class Inst:
    name: str
    cell: str
    nets: dict[str, str]          # port -> net


@dataclass
class Placed:
    inst: Inst
    leaf: Leaf
    trans: db.Trans


def gate_ports(bank: Bank) -> dict[str, tuple[str, ...]]:
    from .library import RBL_SENSE
    ports = {s.name: s.ports for s in lib_names.gates(bank, "lvs")}
    ports[RBL_SENSE] = ("RBL", "PREB", "SOUT", "VDD", "VSS")
    return ports


def instances(sub: Subckt, bank: Bank, rename: dict[str, str] | None = None) -> list[Inst]:
    """Leaf instances (X lines) of a schematic subcircuit with their port -> net maps."""
    ports = gate_ports(bank)
    rename = rename or {}
    out = []
    for ln in sub.lines:
        t = ln.split()
        if not t or t[0][0] != "X":
            continue
        cell, nets = t[-1], t[1:-1]
        if cell not in ports:
            raise KeyError(f"{sub.name}: {cell} is not a library gate")
        p = ports[cell]
        if len(p) != len(nets):
            raise ValueError(f"{t[0]}: {len(nets)} nets for {len(p)} ports of {cell}")
        out.append(Inst(t[0][1:], cell, {a: rename.get(b, b) for a, b in zip(p, nets)}))
    return out


def place(cell: db.Cell, p: Placed) -> None:
    cell.insert(db.CellInstArray(p.leaf.cell.cell_index(), p.trans))


def port_nodes(grid: Grid, p: Placed, port: str, layer: int = M3) -> list[tuple[int, int, int]]:
    """Grid nodes above the port's Metal2 track where a Via2 may land."""
    pt = p.leaf.ports[port]
    out = []
    g0 = -(-(pt.x0 + PAD) // GRID) * GRID
    for g in range(g0, pt.x1 - PAD + 1, GRID):
        q = p.trans * db.Point(g, pt.y)
        if q.x in grid.xi and q.y in grid.yi:
            out.append((layer, grid.xi[q.x], grid.yi[q.y]))
    return out


def pins_of(grid: Grid, placed: list[Placed], skip: set[str] = frozenset()) -> dict[str, list[Pin]]:
    """Net -> pins for every port of the placed leaves (rails excluded)."""
    out: dict[str, list[Pin]] = {}
    for p in placed:
        for port, net in p.inst.nets.items():
            if port in ("VDD", "VSS") or net in skip:
                continue
            if port not in p.leaf.ports:
                raise KeyError(f"{p.inst.name}: port {port} has no track in {p.leaf.name}")
            nodes = port_nodes(grid, p, port)
            if not nodes:
                raise ValueError(f"{p.inst.name}.{port}: no grid node above its track")
            out.setdefault(net, []).append(Pin(nodes))
    return out
