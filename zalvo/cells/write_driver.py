"""Per-bit data path: DIN latch, the bitline write drivers, and the DOUT latch and driver.

Idle (WEN low) both write drivers hold WBL and WBLB at VDD. With WEN high, WBL = DIN and
WBLB = not DIN. The sense output SOUT (= not Q) enters the DOUT latch while SAE is high and the
output driver inverts it back, so DOUT = Q and holds until the next read.

The DOUT driver is two equal halves in parallel (supply bounce, docs/bounce.md). With stagger off
both are inverters on SQ: the plain driver. With stagger on the second half is stepped, break
before make: its pull-up and pull-down take S1 = not SQ and S1 delayed by `out_step_stages`
inverters (S1D) through a NAND and a NOR, so it floats while the two disagree and joins the first
half once the first current pulse has passed. DOUT thus moves on half the drive, a quarter of the
in-phase dI/dt of a full word (a stepped, slew-controlled output as in *Técnicas de reducción del ruido de conmutación en
circuitos integrados CMOS*, section 7.1), and the halves never fight. The step logic hangs on SQ through one small inverter, so the
first half, which sets the access time, is the only other load of the output latch.
"""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from .library import INV, LATCH, NAND2, NOR2, OUT_DRIVER, OUT_STEP, WRITE_NAND, delay_line, x

NAME = "zalvo_bitio"
PORTS = ("DIN", "WEN", "CKI", "CKB", "SAE", "SAEB", "SOUT", "WBL", "WBLB", "DOUT", "VDD", "VSS")


def subckt(bank: Bank) -> Subckt:
    if bank.stagger:
        # pull-up (AP low) only while S1 and S1D are both 1 (SQ low), pull-down (AN high) only
        # while both are 0 (SQ high)
        second = [x("OB", INV, "SQ", "S1", "VDD", "VSS"),
                  *delay_line("OS", "S1", "S1D", bank.periphery.out_step_stages),
                  x("OP", NAND2, "S1", "S1D", "AP", "VDD", "VSS"),
                  x("ON", NOR2, "S1", "S1D", "AN", "VDD", "VSS"),
                  x("OE", OUT_STEP, "AP", "AN", "DOUT", "VDD", "VSS")]
    else:
        second = [x("OE", OUT_DRIVER, "SQ", "DOUT", "VDD", "VSS")]
    return Subckt(NAME, PORTS, [
        x("LD", LATCH, "DIN", "CKB", "CKI", "DQ", "DQB", "VDD", "VSS"),
        x("WL", WRITE_NAND, "WEN", "DQB", "WBL", "VDD", "VSS"),
        x("WR", WRITE_NAND, "WEN", "DQ", "WBLB", "VDD", "VSS"),
        x("LO", LATCH, "SOUT", "SAE", "SAEB", "SQ", "SQB", "VDD", "VSS"),
        x("OD", OUT_DRIVER, "SQ", "DOUT", "VDD", "VSS"),
        *second,
    ])
