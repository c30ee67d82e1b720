"""Sign-off of a whole bank: layout, the kit's DRC (full deck, extra rules on, no density) and LVS
(deep mode) against zalvo.cells.bank.netlist(bank, "lvs"), and Magic extraction.

    python -m zalvo.signoff.bank drc --words 16 --bits 16 [--no-stagger] [--out build/bank]
    python -m zalvo.signoff.bank lvs ...
    python -m zalvo.signoff.bank pex ...
    python -m zalvo.signoff.bank all ...      # gds, drc, lvs, pex with run times

Outputs under <out>/: <bank>.gds.gz, <bank>.cdl, drc_<bank>/, lvs_<bank>/, pex/.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..cells import bank as bank_netlist
from ..description import Bank, DescriptionError
from ..kit import KitMissing
from .drc import DrcResult, run_drc
from .lvs import LvsResult, run_lvs
from .tools import BUILD, ToolMissing


@dataclass
class Written:
    gds: Path
    cdl: Path
    top: str
    seconds: float


def write(bank: Bank, out: Path) -> Written:
    """The bank's GDS and its LVS reference netlist."""
    from ..layout import bank as bank_layout
    t0 = time.monotonic()
    gds, plan = bank_layout.write(bank, out)
    cdl = out / f"{bank.name}.cdl"
    cdl.write_text(bank_netlist.netlist(bank, "lvs"))
    return Written(gds, cdl, plan.name, time.monotonic() - t0)


def drc(bank: Bank, out: Path, w: Written | None = None) -> DrcResult:
    w = w or write(bank, out)
    return run_drc(w.gds, w.top, out / f"drc_{w.top}")


def lvs(bank: Bank, out: Path, w: Written | None = None) -> LvsResult:
    w = w or write(bank, out)
    return run_lvs(w.gds, w.top, w.cdl, out / f"lvs_{w.top}")


def pex(bank: Bank, out: Path, w: Written | None = None) -> tuple[Path, float]:
    from .pex_bank import extract
    w = w or write(bank, out)
    t0 = time.monotonic()
    path = extract(bank, gds=w.gds, root=out)
    return path, time.monotonic() - t0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.bank", description=__doc__.split("\n")[0])
    ap.add_argument("step", choices=("gds", "drc", "lvs", "pex", "all"))
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True)
    ap.add_argument("--out", type=Path, default=BUILD / "bank")
    a = ap.parse_args(argv)
    ok = True
    try:
        bank = Bank(words=a.words, bits=a.bits, stagger=a.stagger)
        w = write(bank, a.out)
        print(f"GDS {w.gds} ({w.gds.stat().st_size // 1000} kB, {w.seconds:.1f} s)")
        if a.step in ("drc", "all"):
            d = drc(bank, a.out, w)
            print(d.table())
            ok &= d.passed
        if a.step in ("lvs", "all"):
            lv = lvs(bank, a.out, w)
            print(lv.table())
            ok &= lv.passed
        if a.step in ("pex", "all"):
            path, s = pex(bank, a.out, w)
            print(f"PEX {path} ({s:.0f} s)")
    except DescriptionError as e:
        print(f"bank: {e}", file=sys.stderr)
        return 2
    except (KitMissing, ToolMissing, RuntimeError) as e:
        print(f"bank: {e}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
