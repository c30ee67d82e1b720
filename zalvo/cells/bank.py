"""The bank: `zalvo_sram_<words>x<bits>` with ports CLK CE WE ADDR[n-1:0] DIN[bits-1:0]
DOUT[bits-1:0] VDD VSS, assembled from the description.

One column per bit; write-driver group g serves bits g*bits/G .. (g+1)*bits/G - 1, whose columns
form slice g (netlist hierarchy, zalvo.cells.column). One more column, the replica (on RBLR),
times the sense enable.
"""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from . import bitcell, column, control, decoder, library, write_driver
from .library import x


REPLICA_RBL = "RBLR"


def ports(bank: Bank) -> tuple[str, ...]:
    n, b = bank.addr_bits, bank.bits
    return ("CLK", "CE", "WE", *[f"ADDR[{i}]" for i in reversed(range(n))],
            *[f"DIN[{i}]" for i in reversed(range(b))], *[f"DOUT[{i}]" for i in reversed(range(b))],
            "VDD", "VSS")


def top(bank: Bank, array: bool = True) -> Subckt:
    """The top subcircuit. array=False leaves the columns out (sense outputs low, SAE tied off):
    the periphery alone, for characterizing its input latches and pins."""
    w, b = bank.words, bank.bits
    per_group = b // bank.periphery.write_groups
    # without the array nothing makes SAE: the output latches stay closed
    ctrl = {} if array else {"SAEB": "VDD", "SAE": "VSS"}
    L = [x("CTRL", control.NAME, *[ctrl.get(p, p) for p in control.ports(bank)])]
    dec = {f"A{i}": f"ADDR[{i}]" for i in range(bank.addr_bits)}
    dec.update({f"WWL{r}": f"W{r}" for r in range(w)})
    dec.update({f"RWL{r}": f"R{r}" for r in range(w)})
    L.append(x("DEC", decoder.NAME, *[dec.get(p, p) for p in decoder.ports(bank)]))
    if array:     # one slice of columns per write-driver group, and the replica column
        for s in range(b // per_group):
            nets = {f"{p}{j}": f"{p}{s * per_group + j}" for j in range(per_group)
                    for p in ("WBL", "WBLB", "RBL", "SOUT")}
            L.append(x(f"SL{s}", column.slice_name(w, per_group),
                       *[nets.get(p, p) for p in column.slice_ports(w, per_group)]))
        L.append(x("REP", column.replica_name(w),
                   *[REPLICA_RBL if p == "RBL" else p for p in column.replica_ports(w)]))
    for i in range(b):
        io = {"DIN": f"DIN[{i}]", "DOUT": f"DOUT[{i}]", "WEN": f"WEN{i // per_group}",
              "SOUT": f"SOUT{i}" if array else "VSS", "WBL": f"WBL{i}", "WBLB": f"WBLB{i}", **ctrl}
        L.append(x(f"IO{i}", write_driver.NAME, *[io.get(p, p) for p in write_driver.PORTS]))
    return Subckt(bank.name, ports(bank), L)


def netlist(bank: Bank, form: str = "ngspice", array: bool = True) -> str:
    """The whole bank, every subcircuit once, leaves first."""
    cols = [bitcell.subckt(bank.cell, form),
            column.subckt(bank.column, bank.cell, bank.periphery, form),
            column.replica_subckt(bank.column, bank.cell, bank.periphery, form),
            column.slice_subckt(bank.words, bank.bits // bank.periphery.write_groups)
            ] if array else []
    subs = library.gates(bank, form) + cols + [
        control.subckt(bank), decoder.subckt(bank), write_driver.subckt(bank), top(bank, array)]
    head = [f"* {bank.name}: Zalvo 8T SRAM bank, {bank.words} words x {bank.bits} bits, "
            f"stagger {'on' if bank.stagger else 'off'} ({form} form)",
            "* generated from zalvo.description; do not edit", ""]
    return "\n".join(head) + "\n".join(s.text() for s in subs)
