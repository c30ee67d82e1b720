"""Timing and control of a synchronous access.

CLK rising with CE latched high starts an internal pulse whose width is set by a delay line
(`pulse_stages`), not by the clock high time. During the pulse the RBL precharge is off and the
decoded row's RWL (read) or WWL (write) is on; the precharge restarts only after SAE has fallen.
A read raises RDEN with the read enable; the replica column (zalvo.cells.column.replica_subckt)
then raises SAE once its cell has read 0, until RDEN falls with the pulse. A write enables the
write drivers in `write_groups` groups; with stagger on, each group `stagger_stages` delay
inverters after the previous one (supply-bounce control).

CE and WE are held by latches transparent while CLK is low, so they are stable while CLK is high.
"""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from .library import INV, INV2, LATCH, LINE, NAND2, NAND3, delay_line, x

NAME = "zalvo_ctrl"


def ports(bank: Bank) -> tuple[str, ...]:
    g = bank.periphery.write_groups
    return ("CLK", "CE", "WE", "SAEB", "CKI", "CKB", "PREB", "ENR", "ENW", "RDEN",
            *[f"WEN{i}" for i in range(g)], "VDD", "VSS")


def subckt(bank: Bank) -> Subckt:
    per = bank.periphery
    L = [
        "* clock lines to every input latch: transparent while CLK is low (G = CKB, GB = CKI)",
        x("C1", INV, "CLK", "CK1", "VDD", "VSS"),
        x("C2", INV2, "CK1", "CK2", "VDD", "VSS"),
        x("CI", LINE, "CK1", "CKI", "VDD", "VSS"),
        x("CB", LINE, "CK2", "CKB", "VDD", "VSS"),
        x("LCE", LATCH, "CE", "CKB", "CKI", "CEQ", "CEQB", "VDD", "VSS"),
        x("LWE", LATCH, "WE", "CKB", "CKI", "WEQ", "WEQB", "VDD", "VSS"),
        "* the clock of the access pulse, buffered apart from the heavily loaded latch clocks",
        x("P1", INV, "CLK", "CKPB", "VDD", "VSS"),
        x("P2", INV2, "CKPB", "CKP", "VDD", "VSS"),
        "* the access's kind from the latched inputs, decoded while CLK is low (off the clock path)",
        x("KR", NAND2, "CEQ", "WEQB", "RDQB", "VDD", "VSS"),
        x("KRI", INV, "RDQB", "RDQ", "VDD", "VSS"),
        x("KW", NAND2, "CEQ", "WEQ", "WRQB", "VDD", "VSS"),
        x("KWI", INV, "WRQB", "WRQ", "VDD", "VSS"),
        "* access pulse: CKP and not(CKP delayed); the read and write enables are the pulse",
        "* gated by the access's kind in one gate each",
        *delay_line("DP", "CKP", "CKDB", per.pulse_stages),
        x("PN", NAND3, "CKP", "CKDB", "CEQ", "PULB", "VDD", "VSS"),
        x("RN", NAND3, "CKP", "CKDB", "RDQ", "ENRB", "VDD", "VSS"),
        x("RI", LINE, "ENRB", "ENR", "VDD", "VSS"),
        x("WN", NAND3, "CKP", "CKDB", "WRQ", "ENWB", "VDD", "VSS"),
        x("WI", LINE, "ENWB", "ENW", "VDD", "VSS"),
        "* the read enable of the replica column's sense-enable gate (a separate line: ENR's",
        "* own driver carries the row gates)",
        x("RE", INV2, "ENRB", "RDEN", "VDD", "VSS"),
        "* RBL precharge off (PREB high) from the CLK edge, during the pulse and until SAE has",
        "* closed the output latches: precharge restarting first would feed the latches a",
        "* precharged RBL. From CK1 it is off well before any wordline rises.",
        x("QN", NAND3, "PULB", "SAEB", "CK1", "PRE1", "VDD", "VSS"),
        x("QI", INV, "PRE1", "PRE2", "VDD", "VSS"),
        x("QD", LINE, "PRE2", "PREB", "VDD", "VSS"),
        "* write-driver group enables",
    ]
    src = "ENW"
    for g in range(per.write_groups):
        if g and bank.stagger:
            L += delay_line(f"DW{g}", src, f"ENW{g}", per.stagger_stages)
            src = f"ENW{g}"
        L += [x(f"WG{g}a", INV, src, f"WENB{g}", "VDD", "VSS"),
              x(f"WG{g}b", LINE, f"WENB{g}", f"WEN{g}", "VDD", "VSS")]
    return Subckt(NAME, ports(bank), L)
