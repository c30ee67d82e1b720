"""Trimmed array for transistor-level runs on the bank, extracted or schematic.

The march and the setup/hold window bench access a few words only. The cells of the other words are replaced by the load they
present, taken from the extracted cell itself: every capacitor and every device with a terminal on
a port (write access on WBL/WBLB/WWL, the read stack on RBL/RWL) stays; the latch (pull-ups and
pull-downs) goes, and the storage nodes are tied to the rails as a cell storing 0 holds them
(Q = VSS, QB = VDD: the read buffer is on, the worst leakage onto a read-1 bitline).
"""
from __future__ import annotations

import re

RAILS = {"VDD", "VSS"}
LOAD = "zalvo_bitcell8t_load"


def _subckt(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", l, re.I))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def load_cell(cell_lines: list[str], cell_name: str) -> list[str]:
    """The load model of an extracted cell (see module doc)."""
    tie = {"Q": "VSS", "QB": "VDD"}

    def node(tok: str) -> str:
        base = tok.split(".")[0].rstrip("#")
        return tie.get(base, tok)

    out = []
    for ln in cell_lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            out.append(ln)
        elif t[0].lower() == ".subckt":
            out.append(ln.replace(cell_name, LOAD, 1))
        elif t[0].lower() == ".ends":
            out.append(f".ends {LOAD}")
        elif t[0][0] in "Xx":               # device: d g s b model params
            d, g, s, b = (node(x) for x in t[1:5])
            if d in RAILS and s in RAILS:   # the latch devices: gone
                continue
            out.append(" ".join([t[0], d, g, s, b, *t[5:]]))
        elif t[0][0] in "CcRr":
            a, b2 = node(t[1]), node(t[2])
            if a in RAILS and b2 in RAILS:
                continue
            out.append(" ".join([t[0], a, b2, *t[3:]]))
        else:
            out.append(ln)
    return out


def trim(text: str, keep_rows: set[int], cell_name: str = "zalvo_bitcell8t") -> tuple[str, int]:
    """The extracted bank with the cells of rows outside `keep_rows` replaced by the load model.
    Instances are `XBIT_r<r>_c<c>` (signoff/pex_bank.py). Returns the text and how many cells
    were replaced."""
    cell = _subckt(text, cell_name)
    n = 0
    out = []
    for ln in text.splitlines():
        m = re.match(r"(XBIT_r(\d+)_c(?:\d+|R)\s.*\s)" + re.escape(cell_name) + r"(\s.*)?$", ln)
        if m and int(m.group(2)) not in keep_rows:
            ln = m.group(1) + LOAD + (m.group(3) or "")
            n += 1
        out.append(ln)
    if not n:
        raise RuntimeError("no bitcell instance was trimmed: unexpected extracted netlist")
    return "\n".join(load_cell(cell, cell_name) + [""] + out) + "\n", n


def trim_schematic(text: str, keep_rows: set[int], cell_name: str = "zalvo_bitcell8t") -> str:
    """The schematic bank (cells/bank.py) with the cells of rows outside `keep_rows` replaced by
    the load model, in every column and in the replica column (cell instances `XC<row>`)."""
    cell = _subckt(text, cell_name)
    out, n = [], 0
    for ln in text.splitlines():
        m = re.match(r"(XC(\d+)\s.*\s)" + re.escape(cell_name) + r"$", ln)
        if m and int(m.group(2)) not in keep_rows:
            ln = m.group(1) + LOAD
            n += 1
        out.append(ln)
    if not n:
        raise RuntimeError("no bitcell instance was trimmed: unexpected schematic netlist")
    return "\n".join(load_cell(cell, cell_name) + [""] + out) + "\n"
