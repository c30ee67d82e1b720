"""Address latches and row decoder: two predecoders and a NAND2 per row and wordline kind.

The address bits split into two chunks (sizes ceil(n/2), floor(n/2)); each chunk is predecoded into
one-hot lines (AND of the chunk's literals). The lines of chunk a (PA<i>) run to every row as
they are; the lines of chunk b are gated by the enables into one set per wordline kind,
PBR<j> = PB<j> and ENR, PBW<j> = PB<j> and ENW. A row's RWL is NAND2(PA, PBR) through the wordline
driver, its WWL NAND2(PA, PBW). The enables thus drive one gate per line of chunk b instead of
one gate per row, and only the selected PBR/PBW line (its rows' gates and the bus wire) switches
in an access: on a 64-word bank the enable's load falls from 64 row gates and 0.4 pF of bus to 8
gates (docs/variants.md).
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


def _predecode(tag: str, bits: list[int], drive: bool = True) -> tuple[list[str], list[str]]:
    """Lines and output names of the predecoder of `bits` (one-hot, index = chunk value). With
    `drive` each output is a line driver onto the bus; without, a local gate output."""
    lines, outs = [], []
    for v in range(2 ** len(bits)):
        lits = [f"AQ{b}" if (v >> k) & 1 else f"AQB{b}" for k, b in enumerate(bits)]
        out = f"P{tag}{v}"
        if len(lits) == 1 and not drive:     # a one-bit chunk: the literal itself
            outs.append(lits[0])
            continue
        if len(lits) == 1:                   # the literal, buffered
            lines.append(x(f"P{tag}{v}i", INV, lits[0], f"P{tag}{v}b", "VDD", "VSS"))
        else:
            gate = NAND2 if len(lits) == 2 else NAND3
            if len(lits) > 3:
                raise ValueError("predecode chunks are at most 3 bits (64 words)")
            lines.append(x(f"P{tag}{v}n", gate, *lits, f"P{tag}{v}b", "VDD", "VSS"))
        lines.append(x(f"P{tag}{v}d", LINE if drive else INV, f"P{tag}{v}b", out, "VDD", "VSS"))
        outs.append(out)
    return lines, outs


def enabled_lines(bank: Bank) -> dict[str, list[str]]:
    """The chunk-b lines gated by each wordline kind's enable: {"R": PBR<j>, "W": PBW<j>}."""
    nb = len(chunks(bank.addr_bits)[1])
    return {k: [f"PB{k}{v}" for v in range(2 ** nb)] for k in ("R", "W")}


def subckt(bank: Bank) -> Subckt:
    n = bank.addr_bits
    L = ["* address latches, transparent while CLK is low"]
    L += [x(f"LA{i}", LATCH, f"A{i}", "CKB", "CKI", f"AQ{i}", f"AQB{i}", "VDD", "VSS")
          for i in range(n)]
    ca, cb = chunks(n)
    la, pa = _predecode("A", ca)
    lb, pb = _predecode("B", cb, drive=False)
    L += ["* predecoders"] + la + lb
    en = enabled_lines(bank)
    L += ["* chunk b gated by the read and write enables, onto the bus"]
    for kind, enable in (("R", "ENR"), ("W", "ENW")):
        for src, out in zip(pb, en[kind]):
            L += [x(f"{out}n", NAND2, src, enable, f"{out}b", "VDD", "VSS"),
                  x(f"{out}d", LINE, f"{out}b", out, "VDD", "VSS")]
    L += ["* row gates and wordline drivers"]
    for r in range(bank.words):
        ia, ib = r % len(pa), r // len(pa)   # chunk a holds the low address bits
        for kind in ("R", "W"):
            L += [x(f"{kind}G{r}", NAND2, pa[ia], en[kind][ib], f"{kind}WLB{r}", "VDD", "VSS"),
                  x(f"{kind}D{r}", WL_DRIVER, f"{kind}WLB{r}", f"{kind}WL{r}", "VDD", "VSS")]
    return Subckt(NAME, ports(bank), L)
