"""Address latches and row decoder: two predecoders and a NAND3 per row and wordline kind.

The address bits split into two chunks (sizes ceil(n/2), floor(n/2)); each chunk is predecoded into
one-hot lines (AND of the chunk's literals). A row's RWL is NAND3(predecode a, predecode b, ENR)
through the wordline driver, its WWL the same with ENW.
"""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from .library import INV, LATCH, LINE, NAND2, NAND3, WL_DRIVER, x

NAME = "zalvo_decoder"


def chunks(bits: int) -> tuple[list[int], list[int]]:
    """Address bit indices of the two predecoders."""
    a = (bits + 1) // 2
    return list(range(a)), list(range(a, bits))


def ports(bank: Bank) -> tuple[str, ...]:
    w = bank.words
    return (*[f"A{i}" for i in range(bank.addr_bits)], "CKI", "CKB", "ENR", "ENW",
            *[f"RWL{r}" for r in range(w)], *[f"WWL{r}" for r in range(w)], "VDD", "VSS")


def _predecode(tag: str, bits: list[int]) -> tuple[list[str], list[str]]:
    """Lines and output names of the predecoder of `bits` (one-hot, index = chunk value)."""
    lines, outs = [], []
    for v in range(2 ** len(bits)):
        lits = [f"AQ{b}" if (v >> k) & 1 else f"AQB{b}" for k, b in enumerate(bits)]
        out = f"P{tag}{v}"
        if len(lits) == 1:               # a one-bit chunk: the literal, buffered
            lines.append(x(f"P{tag}{v}i", INV, lits[0], f"P{tag}{v}b", "VDD", "VSS"))
        else:
            gate = NAND2 if len(lits) == 2 else NAND3
            if len(lits) > 3:
                raise ValueError("predecode chunks are at most 3 bits (64 words)")
            lines.append(x(f"P{tag}{v}n", gate, *lits, f"P{tag}{v}b", "VDD", "VSS"))
        lines.append(x(f"P{tag}{v}d", LINE, f"P{tag}{v}b", out, "VDD", "VSS"))
        outs.append(out)
    return lines, outs


def subckt(bank: Bank) -> Subckt:
    n = bank.addr_bits
    L = ["* address latches, transparent while CLK is low"]
    L += [x(f"LA{i}", LATCH, f"A{i}", "CKB", "CKI", f"AQ{i}", f"AQB{i}", "VDD", "VSS")
          for i in range(n)]
    ca, cb = chunks(n)
    la, pa = _predecode("A", ca)
    lb, pb = _predecode("B", cb)
    L += ["* predecoders"] + la + lb + ["* row gates and wordline drivers"]
    for r in range(bank.words):
        ia, ib = r % len(pa), r // len(pa)   # chunk a holds the low address bits
        for kind, en in (("R", "ENR"), ("W", "ENW")):
            L += [x(f"{kind}G{r}", NAND3, pa[ia], pb[ib], en, f"{kind}WLB{r}", "VDD", "VSS"),
                  x(f"{kind}D{r}", WL_DRIVER, f"{kind}WLB{r}", f"{kind}WL{r}", "VDD", "VSS")]
    return Subckt(NAME, ports(bank), L)
