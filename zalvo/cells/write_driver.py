"""Per-bit data path: DIN latch, the bitline write drivers, and the DOUT latch and driver.

Idle (WEN low) both write drivers hold WBL and WBLB at VDD. With WEN high, WBL = DIN and
WBLB = not DIN. The sense output SOUT (= not Q) enters the DOUT latch while SAE is high and the
output driver inverts it back, so DOUT = Q and holds until the next read.
"""
from __future__ import annotations

from ..netlist import Subckt
from .library import LATCH, OUT_DRIVER, WRITE_NAND, x

NAME = "zalvo_bitio"
PORTS = ("DIN", "WEN", "CKI", "CKB", "SAE", "SAEB", "SOUT", "WBL", "WBLB", "DOUT", "VDD", "VSS")


def subckt() -> Subckt:
    return Subckt(NAME, PORTS, [
        x("LD", LATCH, "DIN", "CKB", "CKI", "DQ", "DQB", "VDD", "VSS"),
        x("WL", WRITE_NAND, "WEN", "DQB", "WBL", "VDD", "VSS"),
        x("WR", WRITE_NAND, "WEN", "DQ", "WBLB", "VDD", "VSS"),
        x("LO", LATCH, "SOUT", "SAE", "SAEB", "SQ", "SQB", "VDD", "VSS"),
        x("OD", OUT_DRIVER, "SQ", "DOUT", "VDD", "VSS"),
    ])
