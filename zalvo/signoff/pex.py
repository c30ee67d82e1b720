"""Parasitic extraction of the bitcell with Magic and the kit's Magic tech, into an ngspice netlist.

Why Magic: it ships with the kit's tech file, runs in about a second, and needs no extra install
step in CI (klayout-pex would need its own Python 3.12 environment).

Output contract (benches rely on it), file BUILD/pex/zalvo_bitcell8t.pex.spice:
  * top subckt `zalvo_bitcell8t` with ports `WBL WBLB WWL RWL RBL VDD VSS`, in that order;
  * devices are X-prefixed `sg13_hv_nmos` / `sg13_hv_pmos` calls with w, l, as, ad, ps, pd;
  * storage nodes are named `Q` and `QB` (texts in the layout; checked here against the topology),
    the read-stack node `RX`; with resistance (default) a net is split into sub-nodes such as
    `Q.t1` joined by resistors to the node `Q` itself, so v(x.q) / v(x.qb) probe the storage nodes;
  * coupling and ground capacitors (C), resistors (R) unless --no-r.
The cell has its own substrate and NWell ties, so device bulks come out as VSS and VDD.

`split()` turns the extracted cell into `zalvo_bitcell8t_split`: the gates of one inverter are
cut from their storage node onto an extra last port (side "q": PUR/PDR gates, port QIN; side "qb":
PUL/PDL/RB gates, port QBIN), for butterfly curves on the extracted cell.

    python -m zalvo.signoff.pex [--no-r] [--check]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..description import Bank, Bitcell
from ..kit import KitMissing, find_kit
from .tools import BUILD, ToolMissing, fresh_dir, need, need_file, run

_SCRIPT = """\
gds read {gds}
load {top}
select top cell
{resist_extract}extract all
{resist}ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""
_RESIST = """ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
"""


def base(node: str) -> str:
    """Magic's net name without its resistor sub-node suffix: 'Q.t1' -> 'Q', 'a_5_6#' -> 'a_5_6'."""
    return node.split(".")[0].rstrip("#")


def run_magic(gds: Path, top: str, work: Path, resistance: bool = True) -> Path:
    """Raw Magic extraction of `top` into work/<top>.spice."""
    kit = find_kit()
    rc = need_file(kit.magic_rc, "kit Magic startup file")
    need_file(kit.magic_tech, "kit Magic tech file")
    magic = need("magic", "parasitic extraction uses Magic with the kit's tech file")
    out = work / f"{top}.spice"
    script = work / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=Path(gds).resolve(), top=top, out=out.name,
                                     resist_extract="extract do resistance\n" if resistance else "",
                                     resist=_RESIST if resistance else ""))
    r = run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], work / "magic.log",
            cwd=work, timeout=600)
    if not out.exists():
        raise RuntimeError(f"Magic wrote no netlist (exit {r.returncode}); see {r.log}")
    return out


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(tok)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1] if m.group(2) else ""]


def postprocess(raw: str, cell: Bitcell | None = None) -> str:
    """Magic's subckt -> the contract: port order, names Q/QB/RX checked or restored, zero and
    comment-only residue removed."""
    cell = cell or Bitcell()
    body, devs = [], []
    for ln in _lines(raw):
        s = ln.split("**")[0].rstrip()          # drop '**FLOATING' remarks
        if not s or s.startswith("*") or s.lower().startswith((".subckt", ".ends", ".end")):
            continue
        t = s.split()
        if t[0][0] in "Cc" and _value(t[3]) == 0.0:
            continue
        if t[0][0] in "Xx":
            devs.append(t)
        body.append(t)
    if len(devs) != 8:
        raise RuntimeError(f"extraction found {len(devs)} transistors, the cell has 8")
    nodes = {base(x) for t in body for x in t[1:3 if t[0][0] in "RrCc" else 5]}
    missing = [p for p in cell.ports if p not in nodes]
    if missing:
        raise RuntimeError(f"extracted netlist lacks port nets {missing} (labels not read?)")
    rename: dict[str, str] = {}
    for t in devs:   # the access devices fix Q and QB; RA's inner terminal is RX
        ends = {base(t[1]), base(t[3])}
        for bl, node in (("WBL", "Q"), ("WBLB", "QB"), ("RBL", "RX")):
            if bl in ends and (node != "RX" or base(t[2]) == "RWL"):
                other = (ends - {bl}).pop()
                if other != node:
                    if other in cell.ports or node in nodes:
                        raise RuntimeError(f"{node} would be {other}: the extracted topology is wrong")
                    rename[other] = node
    out = [f"* zalvo: {cell.name} extracted by Magic with the kit's ihp-sg13g2 tech "
           f"(R and C; nodes Q, QB, RX; bulks via the cell's own ties)",
           f".subckt {cell.name} {' '.join(cell.ports)}"]
    for t in body:
        t = [t[0]] + [_rename(x, rename) for x in t[1:]]
        out.append(" ".join(t))
    out += [f".ends {cell.name}", ""]
    return "\n".join(out)


def _rename(tok: str, rename: dict[str, str]) -> str:
    b = base(tok)
    if b in rename and "=" not in tok:
        return rename[b] + tok[len(b):].replace("#", "")
    return tok


def split(text: str, side: str = "q", cell: Bitcell | None = None) -> str:
    """The extracted cell with one inverter's gates moved from its storage node onto a new last port."""
    cell = cell or Bitcell()
    node, port = {"q": ("Q", "QIN"), "qb": ("QB", "QBIN")}[side]
    out, moved = [], 0
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ln = f".subckt {cell.name}_split {' '.join(t[2:])} {port}"
        elif t and t[0].lower() == ".ends":
            ln = f".ends {cell.name}_split"
        elif t and t[0][0] in "Xx" and base(t[2]) == node:
            t[2] = port
            ln, moved = " ".join(t), moved + 1
        out.append(ln)
    expect = 2 if side == "q" else 3
    if moved != expect:
        raise RuntimeError(f"split on {node}: moved {moved} gates, expected {expect}")
    return "\n".join(out)


def extract(out: Path | None = None, cell: Bitcell | None = None, gds: Path | None = None,
            resistance: bool = True, build: Path | None = None) -> Path:
    """Write the contract netlist (default BUILD/pex/<cell>.pex.spice) and return its path.
    Without `gds` the cell's GDS is first written from the description."""
    cell = cell or Bitcell()
    build = build or BUILD
    work = fresh_dir((build / "pex" / "work").resolve())
    if gds is None:
        from ..layout import tile
        gds = tile.write(build / "layout", cell=cell)["cell_gds"]
    raw = run_magic(gds, cell.name, work, resistance)
    out = out or build / "pex" / f"{cell.name}.pex.spice"
    out.write_text(postprocess(raw.read_text(), cell))
    return out


def check_sim(text: str, bank: Bank | None = None) -> dict:
    """TT check of the extracted cell: holds both states (op point) and flips on a write."""
    from ..benches.bitcell import CellUnderTest, leakage_bench, write_trip_bench
    from ..corners import TT
    bank = bank or Bank()
    cut = CellUnderTest(bank, view="extracted", cell_text=text, tag="pex")
    leak = leakage_bench(cut, corners=(TT,))          # raises unless both states hold
    wt = write_trip_bench(cut, corners=(TT,)).figures[0]
    flips = all(f"write{s}" not in wt.detail for s in (0, 1))
    return dict(leakage_pA=leak.figures[0].value, write_margin_pct=wt.value, flips=flips,
                detail=wt.detail)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.pex", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, help="cell GDS (default: written from the description)")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--no-r", action="store_true", help="capacitance only, no resistors")
    ap.add_argument("--check", action="store_true", help="simulate hold and write at TT")
    a = ap.parse_args(argv)
    try:
        path = extract(a.out, gds=a.gds, resistance=not a.no_r)
        text = path.read_text()
        sp = path.with_name(path.name.replace(".pex.", ".pex_split."))
        sp.write_text(split(text))
        n = {k: sum(1 for ln in text.splitlines() if ln[:1] == k) for k in "XRC"}
        print(f"PEX {path}: {n['X']} devices, {n['R']} resistors, {n['C']} capacitors; split: {sp}")
        if a.check:
            res = check_sim(text)
            print(f"  TT hold leakage {res['leakage_pA']:.1f} pA, write margin "
                  f"{res['write_margin_pct']:.1f} % of VDD, flips on write: {res['flips']}")
            if not res["flips"]:
                return 1
    except (KitMissing, ToolMissing, RuntimeError) as e:
        print(f"pex: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
