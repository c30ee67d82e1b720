"""Static CMOS gates of the periphery, as subcircuits sized from the description.

Every gate has ports (inputs..., output, VDD, VSS). Series stacks are widened by their depth so a
k-input gate drives like the unit inverter.
"""
from __future__ import annotations

from dataclasses import replace

from ..description import Device
from ..netlist import Subckt, device


def _scaled(d: Device, k: float) -> Device:
    return replace(d, w=round(d.w * k / 0.005) * 0.005)


def inv(name: str, n: Device, p: Device, form: str) -> Subckt:
    return Subckt(name, ("A", "Y", "VDD", "VSS"), [
        device("P", "Y", "A", "VDD", "VDD", p, form),
        device("N", "Y", "A", "VSS", "VSS", n, form),
    ])


def tristate(name: str, n: Device, p: Device, form: str) -> Subckt:
    """An output stage with separate gates: the pull-up on while AP = 0, the pull-down on while
    AN = 1; with AP = 1 and AN = 0 the output floats."""
    return Subckt(name, ("AP", "AN", "Y", "VDD", "VSS"), [
        device("P", "Y", "AP", "VDD", "VDD", p, form),
        device("N", "Y", "AN", "VSS", "VSS", n, form),
    ])


def nand(name: str, k: int, n: Device, p: Device, form: str) -> Subckt:
    ins = [f"A{i}" for i in range(k)]
    ns = _scaled(n, k)
    lines = [device(f"P{i}", "Y", a, "VDD", "VDD", p, form) for i, a in enumerate(ins)]
    nodes = ["Y"] + [f"S{i}" for i in range(1, k)] + ["VSS"]
    lines += [device(f"N{i}", nodes[i], a, nodes[i + 1], "VSS", ns, form)
              for i, a in enumerate(ins)]
    return Subckt(name, (*ins, "Y", "VDD", "VSS"), lines)


def nor(name: str, k: int, n: Device, p: Device, form: str) -> Subckt:
    ins = [f"A{i}" for i in range(k)]
    ps = _scaled(p, k)
    nodes = ["Y"] + [f"S{i}" for i in range(1, k)] + ["VDD"]   # A0 next to the output, as in NAND
    lines = [device(f"P{i}", nodes[i], a, nodes[i + 1], "VDD", ps, form)
             for i, a in enumerate(ins)]
    lines += [device(f"N{i}", "Y", a, "VSS", "VSS", n, form) for i, a in enumerate(ins)]
    return Subckt(name, (*ins, "Y", "VDD", "VSS"), lines)


def latch(name: str, n: Device, p: Device, form: str) -> Subckt:
    """Static D latch, transparent while G = 1 (GB its complement); Q follows D.

    D passes a transmission gate into X; X drives QB and Q; a clocked feedback inverter holds X
    while G = 0. Q is buffered so the load does not disturb the storage node.
    """
    lines = [
        "* input transmission gate, on while G = 1",
        device("TN", "D", "G", "X", "VSS", n, form),
        device("TP", "D", "GB", "X", "VDD", p, form),
        "* storage inverter and output buffer",
        device("I1P", "QB", "X", "VDD", "VDD", p, form),
        device("I1N", "QB", "X", "VSS", "VSS", n, form),
        device("I2P", "Q", "QB", "VDD", "VDD", p, form),
        device("I2N", "Q", "QB", "VSS", "VSS", n, form),
        "* clocked feedback inverter QB -> X, on while G = 0",
        device("FP1", "FP", "QB", "VDD", "VDD", p, form),
        device("FP2", "X", "G", "FP", "VDD", p, form),
        device("FN2", "X", "GB", "FN", "VSS", n, form),
        device("FN1", "FN", "QB", "VSS", "VSS", n, form),
    ]
    return Subckt(name, ("D", "G", "GB", "Q", "QB", "VDD", "VSS"), lines)


def chain(name: str, stages: int, n: Device, p: Device, form: str) -> Subckt:
    """A delay line of `stages` inverters (even: same polarity, odd: inverted)."""
    nodes = ["A"] + [f"D{i}" for i in range(1, stages)] + ["Y"]
    lines = []
    for i in range(stages):
        lines += [device(f"P{i}", nodes[i + 1], nodes[i], "VDD", "VDD", p, form),
                  device(f"N{i}", nodes[i + 1], nodes[i], "VSS", "VSS", n, form)]
    return Subckt(name, ("A", "Y", "VDD", "VSS"), lines)
