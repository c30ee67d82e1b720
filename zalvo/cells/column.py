"""One bit column: `words` cells on a shared RBL and WBL/WBLB pair, RBL precharge and sense inverter;
and the slice: the columns of one write-driver group side by side.

The sense is a single-ended inverter on RBL (the read port swings RBL rail to rail given time);
its output SOUT is the complement of the stored bit and feeds the output latch.

The slice is netlist hierarchy only (the layout has no such cell; LVS flattens it): every column
lists all 2 x words wordlines, so the bank lists them once per slice instead of once per column,
which keeps the 64x32 netlist well under the 50 KB file limit.
"""
from __future__ import annotations

from ..description import Bitcell, Column, Periphery
from ..netlist import Subckt, device
from .library import INV2, LINE, NAND2, x


def ports(words: int) -> tuple[str, ...]:
    # Wordlines are W<r> (write) and R<r> (read): every column instance lists all of them, and the
    # short names keep the 64-word x 32-bit netlist under the 50 KB file limit.
    return ("WBL", "WBLB", *[f"W{r}" for r in range(words)], *[f"R{r}" for r in range(words)],
            "RBL", "PREB", "SOUT", "VDD", "VSS")


def name(words: int) -> str:
    return f"zalvo_column{words}"


def subckt(col: Column, cell: Bitcell, per: Periphery, form: str = "ngspice") -> Subckt:
    lines = [f"XC{r} WBL WBLB W{r} R{r} RBL VDD VSS {cell.name}"
             for r in range(col.words)]
    lines += [
        "* RBL precharge (PREB low) and single-ended sense",
        device("PRE", "RBL", "PREB", "VDD", "VDD", col.precharge, form),
        device("SP", "SOUT", "RBL", "VDD", "VDD", per.sense_p, form),
        device("SN", "SOUT", "RBL", "VSS", "VSS", per.sense_n, form),
    ]
    return Subckt(name(col.words), ports(col.words), lines)


REPLICA_SENSE = "SR"


def replica_name(words: int) -> str:
    return f"zalvo_replica{words}"


def replica_ports(words: int) -> tuple[str, ...]:
    return (*[f"W{r}" for r in range(words)], *[f"R{r}" for r in range(words)],
            "RBL", "PREB", "RDEN", "SAE", "SAEB", "VDD", "VSS")


def replica_subckt(col: Column, cell: Bitcell, per: Periphery, form: str = "ngspice") -> Subckt:
    """The replica column that times the sense enable: the same cells on the same kind of RBL,
    its write bitlines tied so that every write of a row stores 0 in the row's replica cell
    (WBL = VSS, WBLB = VDD). A read of a written row therefore discharges the replica RBL through
    the row's replica cell as a read 0 discharges a data RBL: at the same wordline, with the same
    load, at every corner, size and layout. Its sense inverter is the data sense; SAE is made
    here, next to it (SAE = RDEN and the replica has read its 0), and ends with the read enable
    RDEN, before the precharge restarts. The gate that loads the replica sense and the two gate
    delays to SAE put SAE after the slowest data bit (docs/limits.md section 14)."""
    lines = [f"XC{r} VSS VDD W{r} R{r} RBL VDD VSS {cell.name}" for r in range(col.words)]
    lines += [
        "* RBL precharge and the replica sense; SR rises once the replica cell has read 0",
        device("PRE", "RBL", "PREB", "VDD", "VDD", col.precharge, form),
        device("SP", REPLICA_SENSE, "RBL", "VDD", "VDD", per.sense_p, form),
        device("SN", REPLICA_SENSE, "RBL", "VSS", "VSS", per.sense_n, form),
        "* the sense enable and its complement, driven onto the lines across the bits",
        x("SN2", NAND2, "RDEN", REPLICA_SENSE, "SAE0", "VDD", "VSS"),
        x("SI", LINE, "SAE0", "SAE", "VDD", "VSS"),
        "* SAEB from SAE0 too, not from the loaded SAE line: the latches open on both at once",
        x("SJ1", INV2, "SAE0", "SAE1", "VDD", "VSS"),
        x("SJ", LINE, "SAE1", "SAEB", "VDD", "VSS"),
    ]
    return Subckt(replica_name(col.words), replica_ports(col.words), lines)


def instance(inst: str, words: int, nets: dict[str, str], default: str = "0") -> str:
    """An instance line with the named ports connected as given and the rest to `default`."""
    return f"X{inst} " + " ".join(nets.get(p, default) for p in ports(words)) + f" {name(words)}"


def slice_name(words: int, n: int) -> str:
    return f"zalvo_slice{words}x{n}"


def slice_ports(words: int, n: int) -> tuple[str, ...]:
    per_col = [f"{p}{j}" for j in range(n) for p in ("WBL", "WBLB", "RBL", "SOUT")]
    return (*per_col, *[f"W{r}" for r in range(words)], *[f"R{r}" for r in range(words)],
            "PREB", "VDD", "VSS")


def slice_subckt(words: int, n: int) -> Subckt:
    lines = []
    for j in range(n):
        nets = {p: f"{p}{j}" for p in ("WBL", "WBLB", "RBL", "SOUT")}
        lines.append(instance(f"COL{j}", words, nets | {p: p for p in ports(words) if p not in nets}))
    return Subckt(slice_name(words, n), slice_ports(words, n), lines)


def cell_path(bit: int, row: int, n: int) -> str:
    """Hierarchical ngspice path of the cell of `row` in column `bit` inside the bank (slices of
    n columns)."""
    return f"xsl{bit // n}.xcol{bit % n}.xc{row}"
