"""Timing and control of a synchronous access.

CLK rising with CE latched high starts an internal pulse whose width is set by a delay line
(`pulse_stages`), not by the clock high time. During the pulse the RBL precharge is off and the
decoded row's RWL (read) or WWL (write) is on; the precharge restarts only after SAE has fallen. A read closes the output latches through SAE,
`Bank.sae_stages` delay inverters after the read enable (tracking the word count), which stays on until the pulse ends. A write
enables the write drivers in `write_groups` groups; with stagger on, each group `stagger_stages`
delay inverters after the previous one (supply-bounce control).

CE and WE are held by latches transparent while CLK is low, so they are stable while CLK is high.
"""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from .library import INV, INV2, LATCH, LINE, NAND2, NAND3, SAE_DELAY, delay_line, x

NAME = "zalvo_ctrl"


def ports(bank: Bank) -> tuple[str, ...]:
    g = bank.periphery.write_groups
    return ("CLK", "CE", "WE", "CKI", "CKB", "PREB", "ENR", "ENW", "SAE", "SAEB",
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
        "* access pulse: CKI and not(CKI delayed), gated by CE",
        *delay_line("DP", "CKI", "CKDB", per.pulse_stages),
        x("PN", NAND3, "CKI", "CKDB", "CEQ", "PULB", "VDD", "VSS"),
        x("PB", INV2, "PULB", "PUL", "VDD", "VSS"),
        "* read and write enables",
        x("RN", NAND2, "PUL", "WEQB", "ENRB", "VDD", "VSS"),
        x("RI", LINE, "ENRB", "ENR", "VDD", "VSS"),
        x("WN", NAND2, "PUL", "WEQ", "ENWB", "VDD", "VSS"),
        x("WI", LINE, "ENWB", "ENW", "VDD", "VSS"),
        "* sense enable: read enable delayed, ends with the pulse",
        *delay_line("DS", "ENR", "ENRD", bank.sae_stages, SAE_DELAY),
        x("SN", NAND2, "ENR", "ENRD", "SAE0", "VDD", "VSS"),
        x("SI", LINE, "SAE0", "SAE", "VDD", "VSS"),
        x("SJ", LINE, "SAE", "SAEB", "VDD", "VSS"),
        "* RBL precharge off (PREB high) during the pulse and until SAE has closed the output",
        "* latches: precharge restarting first would feed the latches a precharged RBL",
        x("QN", NAND2, "PULB", "SAEB", "PRE1", "VDD", "VSS"),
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
