"""Parasitic extraction of the whole bank with Magic, kept hierarchical at the bitcell.

Every block above the bitcell is flattened into the top for the extraction (the block cells are
layout conveniences, not circuits); the bitcell stays one cell, placed as arrays, so the netlist
has one extracted `zalvo_bitcell8t` subcircuit and one instance line per cell.

Output contract (file BUILD/bank/pex/<bank>.pex.spice):
  * `.subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS`, then `.subckt zalvo_sram_<w>x<b>`
    with the ports of zalvo.cells.bank.ports(bank), in that order;
  * bitcell instances `XBIT_r<r>_c<c>` (word r, bit c; c = R in the replica column), named from
    the WWL<r> and RBL<c> (RBLR) they connect to;
  * X-prefixed sg13_hv_nmos / sg13_hv_pmos with w, l, as, ad, ps, pd; capacitors to the
    substrate and between nets (no resistors: the bank is large, the cell is checked with R);
  * internal nets keep the schematic top's names (the LVS checks the labels): RBL<c> WBL<c>
    WBLB<c>, wordlines W<r> (write) and R<r> (read), SAE SAEB PREB CKI CKB WEN<g> PA<i> PBR<j> PBW<j>.

    python -m zalvo.signoff.pex_bank --words 16 --bits 16 [--check]
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb

from ..cells import bank as bank_netlist
from ..description import Bank, DescriptionError
from ..kit import KitMissing, find_kit
from ..layout.draw import save as save_gds
from .pex import _lines, _value
from .tools import BUILD, ToolMissing, fresh_dir, need, need_file, run

_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""

# With wire resistance: Magic's extresist on the whole top (the clock tree, RWL/WWL, RBL, SAE,
# PREB, DOUT and every other top-level net, supplies included), tolerance 10. `extract do
# resistance` is left off: with it Magic reports pwell/nwell overlaps between abutted bitcells and
# ties the cells' VDD port to VSS.
_SCRIPT_RC = """\
gds read {gds}
load {top}
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


def pex_layout(gds: Path, out: Path, bank: Bank) -> Path:
    """The bank's GDS prepared for Magic: blocks flattened into the top (the bitcell kept), leaf
    labels dropped (they would short same-named nets), top ports as pin labels, the bitcell's
    ports as pin labels."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(bank.name)
    if top is None:
        raise RuntimeError(f"{gds} has no cell {bank.name}")
    cell = ly.cell(bank.cell.name)
    own = [(li, s.text) for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()]
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith("zalvo_array"):
            inst.flatten(1)
        elif inst.cell_index != cell.cell_index():
            inst.flatten()
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(ci)
    for li in ly.layer_indexes():
        for s in [s for s in top.shapes(li).each() if s.is_text()]:
            top.shapes(li).erase(s)
    ports = set(bank_netlist.ports(bank))
    for li, t in own:      # ports as pin labels, internal net names as plain labels
        info = ly.get_info(li)
        top.shapes(ly.layer(info.layer, 2 if t.string in ports else 0)).insert(t)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype == 25:
            for s in list(cell.shapes(li).each()):
                if s.is_text() and s.text.string in bank.cell.ports:
                    cell.shapes(ly.layer(info.layer, 2)).insert(s.text)
    out.parent.mkdir(parents=True, exist_ok=True)
    save_gds(ly, out)
    return out


def run_magic(gds: Path, top: str, work: Path, rc: bool = False) -> Path:
    kit = find_kit()
    startup = need_file(kit.magic_rc, "kit Magic startup file")
    need_file(kit.magic_tech, "kit Magic tech file")
    magic = need("magic", "parasitic extraction uses Magic with the kit's tech file")
    out = work / f"{top}.spice"
    script = work / "extract.tcl"
    script.write_text((_SCRIPT_RC if rc else _SCRIPT).format(gds=Path(gds).resolve(), top=top,
                                                             out=out.name))
    r = run([magic, "-dnull", "-noconsole", "-rcfile", str(startup), str(script)], work / "magic.log",
            cwd=work, timeout=1800)
    if not out.exists():
        raise RuntimeError(f"Magic wrote no netlist (exit {r.returncode}); see {r.log}")
    return out


def _cell_without_r(body: list[list[str]]) -> list[list[str]]:
    """The bitcell of an RC extraction back to C only: its wire resistors (17-35 ohm per terminal,
    picoseconds against nanoseconds; the cell alone is checked with R in signoff/pex.py) dropped
    and their sub-nodes (`Q.t3`, `VSS.n0`) merged into their net."""
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)
    out = []
    for t in body:
        if t[0][0] in "Rr":
            continue
        out.append([t[0]] + [base(x) if "=" not in x else x for x in t[1:]])
    return out


def _canonical(body: list[list[str]]) -> list[list[str]]:
    """Magic writes capacitors (and resistors) in a different order on every run, with their two
    nodes either way round: sorted and renumbered, the same layout gives the same text, so the
    characterization's caches hold."""
    passive = sorted((t for t in body if t[0][0] in "CcRr"),
                     key=lambda t: (t[0][0].upper(), *sorted(t[1:3]), t[3]))
    return [t for t in body if t[0][0] not in "CcRr"] + \
        [[f"{t[0][0].upper()}{k}", *sorted(t[1:3]), *t[3:]] for k, t in enumerate(passive)]


def postprocess(raw: str, bank: Bank, rc: bool = False) -> str:
    """Magic's hierarchical netlist -> the contract above (rc: resistors kept above the cell)."""
    cell = bank.cell
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for ln in _lines(raw):
        s = ln.split("**")[0].rstrip()
        if not s or s.startswith("*"):
            continue
        t = s.split()
        key = t[0].lower()
        if key == ".subckt":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif key == ".ends":
            cur = None
        elif key == ".end":
            break
        elif cur is not None:
            if t[0][0] in "Cc" and _value(t[3]) == 0.0:
                continue
            subs[cur][1].append(t)
    if cell.name not in subs or bank.name not in subs:
        raise RuntimeError(f"extraction lacks {cell.name} or {bank.name}: {list(subs)}")
    cports, cbody = subs[cell.name]
    if rc:
        cbody = _cell_without_r(cbody)
    if sorted(cports) != sorted(cell.ports):
        raise RuntimeError(f"extracted {cell.name} has ports {cports}, expected {cell.ports}")
    ndev = sum(1 for t in cbody if t[0][0] in "Xx" and t[-1] not in subs and "sg13_hv" in " ".join(t))
    if ndev != 8:
        raise RuntimeError(f"extracted {cell.name} has {ndev} transistors, the cell has 8")
    # the read stack's inner node has no label in the cell: name it RX as the cell netlist does
    for t in cbody:
        if t[0][0] in "Xx" and t[2] == "RWL" and "RBL" in (t[1], t[3]):
            rx = t[3] if t[1] == "RBL" else t[1]
            cbody = [[("RX" if x == rx else x) for x in u] for u in cbody]
            break
    perm = [cports.index(p) for p in cell.ports]
    tports, tbody = subs[bank.name]
    want = bank_netlist.ports(bank)
    nodes = {x for t in tbody for x in t[1:] if "=" not in x}
    missing = [p for p in want if p not in nodes and p not in tports]
    if missing:
        raise RuntimeError(f"extracted top lacks port nets {missing[:8]}")
    # Magic puts the coupling between neighbouring cells in the parent, on the cells' inner nodes
    # (cell/Q, cell/QB) that a SPICE parent cannot reach: fold it into the cell as its average
    # per cell (to the cell's own port where the other end is one, else to VSS)
    inst_nets = {t[0][1:]: dict(zip(cports, t[1:-1])) for t in tbody if t[-1] == cell.name}
    lumped: dict[tuple[str, str], float] = {}
    kept = []
    for t in tbody:
        if t[0][0] in "Cc" and any("/" in n for n in t[1:3]):
            a, b = t[1:3]
            if "/" not in a:
                a, b = b, a
            inst, node = a.rsplit("/", 1)
            ports_of = {v: k for k, v in inst_nets.get(inst, {}).items()}
            other = ports_of.get(b, "VSS") if "/" not in b else "VSS"
            lumped[(node, other)] = lumped.get((node, other), 0.0) + _value(t[3])
            if "/" in b:      # both ends inner nodes: half to each cell
                inst2, node2 = b.rsplit("/", 1)
                lumped[(node, other)] -= _value(t[3]) / 2
                lumped[(node2, "VSS")] = lumped.get((node2, "VSS"), 0.0) + _value(t[3]) / 2
            continue
        kept.append(t)
    tbody = kept
    ncell = bank.words * (bank.bits + 1)
    what = ("devices, capacitance (to substrate and coupling) and wire resistance (extresist) of "
            "every net above the bitcell" if rc else
            "devices and capacitance (to substrate and coupling), no resistance")
    out = [f"* zalvo: {bank.name} extracted by Magic with the kit's ihp-sg13g2 tech: {what}; "
           "bitcell kept as a subcircuit (C only)",
           f".subckt {cell.name} {' '.join(cell.ports)}"]
    out += [" ".join(t) for t in _canonical(cbody)]
    out.append(f"* coupling to neighbouring cells, averaged over the {ncell} cells of the array")
    for k, ((node, other), c) in enumerate(sorted(lumped.items())):
        if c / ncell > 1e-21 and node != other:
            out.append(f"CNB{k} {node} {other} {c / ncell * 1e15:.5f}f")
    out += [f".ends {cell.name}", "", f".subckt {bank.name} {' '.join(want)}"]
    tbody = _canonical(tbody)
    seen = set()
    for t in tbody:
        if t[-1] == cell.name:
            nets = t[1:-1]
            nets = [nets[i] for i in perm]
            d = dict(zip(cell.ports, nets))
            m_r, m_c = re.fullmatch(r"\D+(\d+)", d["WWL"]), re.fullmatch(r"RBL(\d+|R)", d["RBL"])
            if not (m_r and m_c):
                raise RuntimeError(f"bitcell instance {t[0]} on nets {d}: row/column unnamed")
            name = f"XBIT_r{m_r.group(1)}_c{m_c.group(1)}"
            if name in seen:
                raise RuntimeError(f"two bitcells at {name}")
            seen.add(name)
            out.append(f"{name} {' '.join(nets)} {cell.name}")
        else:
            out.append(" ".join(t))
    if len(seen) != bank.words * (bank.bits + 1):
        raise RuntimeError(f"{len(seen)} bitcell instances, expected {bank.words * (bank.bits + 1)}"
                           " (the bits and the replica column)")
    out += [f".ends {bank.name}", ""]
    return "\n".join(out)


def extract(bank: Bank, gds: Path | None = None, out: Path | None = None,
            root: Path | None = None, rc: bool = False) -> Path:
    """Extract the bank (its GDS written first unless given) under root (default BUILD/bank);
    rc: with wire resistance, into <bank>.pex_rc.spice."""
    root = root or BUILD / "bank"
    if gds is None:
        from ..layout import bank as bank_layout
        gds, _ = bank_layout.write(bank, root)
    # a work folder of this process's own, the netlist replaced whole: two benches started
    # together in one build folder each extract without reading the other's half-written files
    work = fresh_dir((root / "pex" / f"work_{bank.words}x{bank.bits}{'_rc' if rc else ''}"
                      f"_{os.getpid()}").resolve())
    flat = pex_layout(gds, work / f"{bank.name}_pex.gds", bank)
    raw = run_magic(flat, bank.name, work, rc)
    out = out or root / "pex" / f"{bank.name}.pex{'_rc' if rc else ''}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = work / out.name
    tmp.write_text(postprocess(raw.read_text(), bank, rc))
    os.replace(tmp, out)
    shutil.rmtree(work)    # kept only when Magic failed (its log is the evidence)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.pex_bank", description=__doc__.split("\n")[0])
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True)
    ap.add_argument("--gds", type=Path, help="bank layout (default: written from the description)")
    ap.add_argument("--out", type=Path, help="netlist path")
    ap.add_argument("--rc", action="store_true", help="with wire resistance (Magic extresist)")
    a = ap.parse_args(argv)
    try:
        bank = Bank(words=a.words, bits=a.bits, stagger=a.stagger)
        path = extract(bank, a.gds, a.out, rc=a.rc)
    except DescriptionError as e:
        print(f"pex_bank: {e}", file=sys.stderr)
        return 2
    except (KitMissing, ToolMissing, RuntimeError) as e:
        print(f"pex_bank: {e}", file=sys.stderr)
        return 2
    text = path.read_text()
    n = {k: sum(1 for ln in text.splitlines() if ln[:1] == k) for k in "XCR"}
    print(f"PEX {path}: {n['X']} instance lines, {n['C']} capacitors, {n['R']} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
