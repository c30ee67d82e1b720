"""The 8T HV bitcell as a SPICE subcircuit.

Storage Q/QB in a cross-coupled pair, written from WBL/WBLB through two access devices on WWL.
The read port is a two-device stack: RBL - rax (gate RWL) - RX - rbuf (gate QB) - VSS, so a stored 1
(QB low) leaves the precharged RBL high and a stored 0 discharges it: RBL reads Q.
"""
from __future__ import annotations

from ..description import Bitcell
from ..netlist import Subckt, device


def subckt(cell: Bitcell, form: str = "ngspice") -> Subckt:
    c = cell
    lines = [
        "* cross-coupled pair",
        device("PUL", "Q", "QB", "VDD", "VDD", c.pu, form),
        device("PDL", "Q", "QB", "VSS", "VSS", c.pd, form),
        device("PUR", "QB", "Q", "VDD", "VDD", c.pu, form),
        device("PDR", "QB", "Q", "VSS", "VSS", c.pd, form),
        "* write access on WWL",
        device("WAL", "WBL", "WWL", "Q", "VSS", c.wax, form),
        device("WAR", "WBLB", "WWL", "QB", "VSS", c.wax, form),
        "* decoupled read stack",
        device("RA", "RBL", "RWL", "RX", "VSS", c.rax, form),
        device("RB", "RX", "QB", "VSS", "VSS", c.rbuf, form),
    ]
    return Subckt(c.name, c.ports, lines)


def netlist(cell: Bitcell, form: str = "ngspice") -> str:
    return subckt(cell, form).text()


def half_subckt(cell: Bitcell, form: str = "ngspice") -> Subckt:
    """One inverter of the pair with its write access device: the loop cut open for the butterfly.

    The read stack only adds gate capacitance to one side, which a DC transfer curve does not see.
    """
    c = cell
    lines = [
        device("PU", "OUT", "IN", "VDD", "VDD", c.pu, form),
        device("PD", "OUT", "IN", "VSS", "VSS", c.pd, form),
        device("WA", "BL", "WWL", "OUT", "VSS", c.wax, form),
    ]
    return Subckt(c.name + "_half", ("IN", "OUT", "BL", "WWL", "VDD", "VSS"), lines)
