"""LVS with the kit's KLayout runner in deep (hierarchical) mode against the netlist written from
the description. The runner exits 0 on a mismatch too, so the verdict needs both: its log line
(`Congratulations! Netlists match.`, which in strict port mode includes the port check) and the
.lvsdb cross-reference, where every circuit, device and pin must pair up as a match. The one
layout-only top pin accepted is a label naming an internal net (the bank names RBL<c>, W<r> ...
for extraction): it must sit on the schematic net of that name.

The kit's compare pairs the top cell's pins by name, so by itself it cannot see the order of the
ports in the reference netlist's top `.subckt` line, which every SPICE netlist that instantiates
the macro connects by. For a top whose port order the description fixes (a bank, the bitcell),
both sides are therefore wrapped: the layout in a cell `<top>_by_port_order` holding one instance
of it and a label (on a small piece of the pin's metal) over each of its port labels, the
reference in a `.subckt <top>_by_port_order` with the ports in the description's order (the
order of the LEF and Verilog pins) instantiating `<top>` by position. A reordered port line then
connects the wrong nets and fails; the cells below compare as before.

    zalvo lvs                      # 2x2 tile vs its reference netlist
    zalvo lvs --cell               # the single cell (it has its own ties)
    zalvo lvs --gds X.gds --top T --netlist X.cdl
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..kit import KitMissing, find_kit
from ..layout.draw import save as save_gds
from .tools import BUILD, ToolMissing, fresh_dir, kit_python, need, need_file, run

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
_OK = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)


@dataclass
class LvsResult:
    top: str
    log_match: bool
    circuits: dict[str, str]              # layout circuit -> status
    devices: dict[str, int]               # layout circuit -> matched devices
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0
    run_dir: Path | None = None

    @property
    def passed(self) -> bool:
        return self.log_match and not self.problems

    def table(self) -> str:
        lines = [f"LVS {self.top}: {self.seconds:.0f} s ({self.run_dir})"]
        for c, s in self.circuits.items():
            lines.append(f"  {c:<24} {s:<10} {self.devices.get(c, 0)} devices matched")
        lines += [f"  ! {p}" for p in self.problems]
        if not self.log_match:
            lines.append("  ! runner log has no match verdict")
        lines.append("LVS PASS" if self.passed else "LVS FAIL")
        return "\n".join(lines)


def _status(s) -> str:
    return str(s).split(".")[-1]


def read_lvsdb(path: Path, top: str) -> tuple[dict, dict, list[str]]:
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    circuits, devices, problems = {}, {}, []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = a.name if a else f"(schematic only) {b.name}"
        circuits[name] = _status(cp.status())
        if not (a and b) or cp.status() not in _OK:
            problems.append(f"circuit {name}: {_status(cp.status())}")
            continue
        n = 0
        for dp in xref.each_device_pair(cp):
            if dp.status() not in _OK or not (dp.first() and dp.second()):
                problems.append(f"{name}: device {dp.first().expanded_name() if dp.first() else '?'}"
                                f" {_status(dp.status())}")
            n += 1
        devices[name] = n
        is_top = a.name.lower() == top.lower()
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            if is_top and pa and not pb and pp.status() in _OK:
                # a label naming an internal net (not a port): accepted only when it names the
                # schematic net it was matched to
                na = a.net_for_pin(pa.id())
                nb = xref.other_net_for(na) if na else None
                full = (nb.name or "").lower() if nb else ""
                # a net inside a flattened subcircuit is named <instance>.<net>
                if full.rsplit(".", 1)[-1] != pa.name().lower():
                    problems.append(f"{name}: label {pa.name()} is on schematic net "
                                    f"{nb.name if nb else '?'}")
                continue
            if pp.status() not in _OK or not (pa and pb):
                problems.append(f"{name}: pin {pa.name() if pa else '?'}/{pb.name() if pb else '?'} "
                                f"{_status(pp.status())}")
            elif a.name.lower() == top.lower() and pa.name().lower() != pb.name().lower():
                problems.append(f"{name}: top pin {pa.name()} paired with {pb.name()}")
    if not any(c.lower() == top.lower() for c in circuits):
        problems.append(f"top circuit {top} not in the cross-reference")
    return circuits, devices, problems


WRAPPER = "_by_port_order"
PIN_PIECE = 5          # nm, half side of the metal piece under a wrapper label (grid 5 nm)


def port_order(top: str) -> tuple[str, ...] | None:
    """The port order the description gives a top cell of the project (the views' pin order), or None
    for a cell without one (the tile, a foreign cell)."""
    import re
    from ..description import Bitcell, DescriptionError
    if top == Bitcell().name:
        return Bitcell().ports
    m = re.fullmatch(r"zalvo_sram_(\d+)x(\d+)", top)
    if not m:
        return None
    from ..cells.bank import ports
    from ..variant import bank_of
    try:
        return ports(bank_of(int(m.group(1)), int(m.group(2))))
    except DescriptionError:
        return None


def wrapped_layout(gds: Path, top: str, ports: tuple[str, ...], out: Path) -> str:
    """Write `out`: the layout with a new top cell holding one instance of `top` and, over each
    of its port labels, the same label on a 10 nm piece of that label's metal."""
    ly = kdb.Layout()
    ly.read(str(gds))
    inner = ly.cell(top)
    if inner is None:
        raise RuntimeError(f"{gds.name} has no cell {top}")
    name = top + WRAPPER
    if ly.cell(name) is not None:
        raise RuntimeError(f"{gds.name} already has a cell {name}")
    outer = ly.create_cell(name)
    outer.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in inner.shapes(li).each():
            if s.is_text() and s.text.string in ports:
                t = s.text
                metal = ly.layer(info.layer, 0)
                outer.shapes(metal).insert(kdb.Box(t.x - PIN_PIECE, t.y - PIN_PIECE,
                                                   t.x + PIN_PIECE, t.y + PIN_PIECE))
                outer.shapes(li).insert(kdb.Text(t.string, kdb.Trans(t.x, t.y)))
    save_gds(ly, out)
    return name


def wrapped_netlist(text: str, top: str, ports: tuple[str, ...]) -> str:
    """The reference netlist with `.subckt <top>_by_port_order` instantiating `top` by position."""
    lines = text.splitlines()
    wrapper = [f".subckt {top}{WRAPPER} {' '.join(ports)}", f"X0 {' '.join(ports)} {top}", ".ends"]
    end = next((k for k in range(len(lines) - 1, -1, -1) if lines[k].strip().lower() == ".end"),
               len(lines))
    return "\n".join(lines[:end] + wrapper + lines[end:]) + "\n"


def run_lvs(gds: Path, top: str, netlist: Path, run_dir: Path | None = None) -> LvsResult:
    kit = find_kit()
    deck = need_file(kit.run_lvs, "kit LVS runner run_lvs.py")
    need("klayout", "the kit's LVS runner calls the klayout binary")
    gds = need_file(Path(gds).resolve(), "layout")
    netlist = need_file(Path(netlist).resolve(), "reference netlist")
    run_dir = fresh_dir((run_dir or BUILD / "signoff" / "lvs" / top).resolve())
    ports, lvs_top = port_order(top), top
    if ports:
        lvs_top = wrapped_layout(gds, top, ports, run_dir / f"{top}{WRAPPER}.gds")
        text = wrapped_netlist(netlist.read_text(), top, ports)
        gds, netlist = run_dir / f"{top}{WRAPPER}.gds", run_dir / f"{top}{WRAPPER}.cdl"
        netlist.write_text(text)
    cmd = [kit_python(), str(deck), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={lvs_top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    r = run(cmd, run_dir / "lvs.log")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS wrote no .lvsdb (exit {r.returncode}); see {r.log}")
    circuits, devices, problems = read_lvsdb(dbs[0], lvs_top)
    log = r.log.read_text(errors="replace")
    log_match = MATCH_LINE in log and MISMATCH_LINE not in log
    return LvsResult(lvs_top, log_match, circuits, devices, problems, r.seconds, run_dir)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.lvs", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--top")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--cell", action="store_true", help="check the single cell instead of the tile")
    ap.add_argument("--rows", type=int, default=2)
    ap.add_argument("--cols", type=int, default=2)
    ap.add_argument("--run-dir", type=Path)
    a = ap.parse_args(argv)
    try:
        if a.gds:
            if not (a.top and a.netlist):
                ap.error("--top and --netlist are required with --gds")
            gds, top, net = a.gds, a.top, a.netlist
        else:
            from ..layout import tile
            out = tile.write(BUILD / "layout", a.rows, a.cols)
            key = "cell" if a.cell else "tile"
            gds, top, net = out[f"{key}_gds"], out[f"{key}_top"], out[f"{key}_cdl"]
        res = run_lvs(gds, top, net, a.run_dir)
    except (KitMissing, ToolMissing, RuntimeError) as e:
        print(f"lvs: {e}", file=sys.stderr)
        return 2
    print(res.table())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
