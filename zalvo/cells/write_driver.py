"""Per-bit data path: DIN latch, the bitline write drivers, and the DOUT latch and driver.

Idle (WEN low) both write drivers hold WBL and WBLB at VDD. With WEN high, WBL = DIN and
WBLB = not DIN. The sense output SOUT (= not Q) enters the DOUT latch while SAE is high and the
output driver inverts it back, so DOUT = Q and holds until the next read.

The DOUT driver is two equal halves in parallel (supply bounce, docs/bounce.md). With stagger on,
the second half's input comes through `out_step_stages` delay inverters: DOUT first moves on half
the drive, a quarter of the in-phase dI/dt of a full word, and the second half joins once the
first pulse has passed (a stepped, slew-controlled output as in the reference's section 7.1).
With stagger off both halves switch together, the plain driver.
"""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from .library import LATCH, OUT_DRIVER, WRITE_NAND, delay_line, x

NAME = "zalvo_bitio"
PORTS = ("DIN", "WEN", "CKI", "CKB", "SAE", "SAEB", "SOUT", "WBL", "WBLB", "DOUT", "VDD", "VSS")


def subckt(bank: Bank) -> Subckt:
    steps = bank.periphery.out_step_stages if bank.stagger else 0
    late = "SQD" if steps else "SQ"
    return Subckt(NAME, PORTS, [
        x("LD", LATCH, "DIN", "CKB", "CKI", "DQ", "DQB", "VDD", "VSS"),
        x("WL", WRITE_NAND, "WEN", "DQB", "WBL", "VDD", "VSS"),
        x("WR", WRITE_NAND, "WEN", "DQ", "WBLB", "VDD", "VSS"),
        x("LO", LATCH, "SOUT", "SAE", "SAEB", "SQ", "SQB", "VDD", "VSS"),
        x("OD", OUT_DRIVER, "SQ", "DOUT", "VDD", "VSS"),
        *delay_line("OS", "SQ", late, steps),
        x("OE", OUT_DRIVER, late, "DOUT", "VDD", "VSS"),
    ])
