"""`zalvo bank`: the transistor-level march and access time of a bank, on the schematic or on its
extracted layout (trimmed to the accessed words unless --no-trim), and its idle leakage.

Planted fault `read-buffer-weak` (CI): the read buffer of every extracted cell drawn 10x weaker.
Its width already sits at the kit minimum (0.30 um), so "narrowed" is done on W/L: L from 0.6 to
6 um in the extracted cell. A short march (two words written and read back) at the corners asked
must then fail the access-time row."""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from .. import results, variant
from ..corners import CI_CORNERS, parse
from ..description import Bank, Periphery
from ..ngspice import BUILD, SimulationError
from . import bank as B
from . import timing, trim

MARCH_CORNERS = "ss_2.0V_125C,ff_3.6V_-40C"
WEAK_L_FACTOR = 10


def weaken_read_buffer(text: str, cell: str) -> str:
    """The extracted cell with its read buffer (the nmos gated by QB with a terminal on RX, the
    node between the two read devices) made WEAK_L_FACTOR times longer."""
    lines, inside, hit = text.splitlines(), False, 0
    for k, ln in enumerate(lines):
        t = ln.split()
        if t[:2] == [".subckt", cell]:
            inside = True
        elif inside and t and t[0].lower().startswith(".ends"):
            break
        elif inside and t and t[0][0] in "Xx" and t[2] == "QB" and "RX" in (t[1], t[3]):
            m = re.search(r"\bl=([\d.]+)u", ln)
            lines[k] = ln[:m.start()] + f"l={float(m.group(1)) * WEAK_L_FACTOR:g}u" + ln[m.end():]
            hit += 1
    if hit != 1:
        raise RuntimeError(f"expected one read buffer in the extracted {cell}, found {hit}")
    return "\n".join(lines) + "\n"


def extracted_netlist(bank: Bank, build: Path, trimmed: bool) -> Path:
    from ..signoff import pex_bank
    full = pex_bank.extract(bank, root=build / "bank")
    if not trimmed:
        return full
    rows = {c.addr for c in B.march(bank)}
    text, n = trim.trim(full.read_text(), rows, bank.cell.name)
    path = full.with_name(full.name.replace(".pex.", ".pex_trim."))
    path.write_text(text)
    print(f"trimmed: {n} of {bank.words * bank.bits} cells replaced by their extracted load "
          f"(rows kept: {sorted(rows)})", file=sys.stderr)
    return path


def main(args) -> int:
    per = Periphery(write_groups=min(Periphery().write_groups, args.bits))
    bank = Bank(words=args.words, bits=args.bits, stagger=args.stagger, periphery=per)
    build = args.build or BUILD
    default = MARCH_CORNERS if args.what == "march" else ",".join(c.name for c in CI_CORNERS)
    corners = [parse(c) for c in (args.corners or default).split(",")]
    t0 = time.monotonic()
    if args.what == "leakage":
        figs = [results.Figure("bank_leakage", name, v["leakage_per_bit_pa"], "schematic",
                               detail=v) for name, v in
                timing.leakage(bank, corners, build).items()]
        results.save(f"{variant.prefix(bank)}_leakage", figs, build)
        for f in figs:
            print(f"{bank.name} {f.corner}: {f.detail['leakage_uw']:.4g} uW idle, "
                  f"{f.value:.1f} pA per bit (schematic)")
        return 0
    netlist = None
    view = args.view
    tag = f"{bank.name}_{view}"
    if args.fault and view != "extracted":
        raise SimulationError("--fault is planted in the extracted layout: add --view extracted")
    if view == "extracted":
        netlist = extracted_netlist(bank, build, not args.no_trim)
    if args.fault:
        tag += "_fault"
        planted = netlist.with_name(netlist.name.replace(".spice", "_weak_rbuf.spice"))
        planted.write_text(weaken_read_buffer(netlist.read_text(), bank.cell.name))
        netlist = planted
    figs, fails = B.march_bench(bank, corners, netlist_path=netlist, view=view, tag=tag,
                                build=build, short=bool(args.fault))
    for f in figs:
        f.detail["trimmed"] = view == "extracted" and not args.no_trim
        f.detail["fault"] = args.fault
    results.save(f"{variant.prefix(bank)}_march_{view}{'_fault' if args.fault else ''}", figs,
                 build)
    bad = 0
    for c, errs in fails:
        acc = next(f for f in figs if f.row == "access_time" and f.corner == c)
        print(f"{bank.name} {view} {c}: march {'PASS' if not errs else 'FAIL'} "
              f"({acc.detail['reads_checked']} reads), access {acc.value:.2f} ns")
        for e in errs[:10]:
            print(f"   {e}")
        bad += len(errs)
    print(f"done in {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return 1 if bad else 0
