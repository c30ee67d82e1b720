"""`zalvo bank`: the transistor-level march and access time of a bank, on the schematic or on its
extracted layout (trimmed to the accessed words unless --no-trim), and its idle leakage.

Planted fault `read-buffer-weak` (CI): the read buffer of every extracted cell drawn 10x weaker.
Its width already sits at the kit minimum (0.30 um), so "narrowed" is done on W/L: L from 0.6 to
6 um in the extracted cell. A short march (two words written and read back) at the corners asked
must then fail the access-time row.

Planted fault `periphery-short` (CI): every periphery device drawn longer than the reliability
minimum (docs/leakage.md: the lengths that keep the idle periphery's leakage down) moved back to
that minimum, 0.60 um (n) / 0.50 um (p); the standby leakage row must then fail."""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from dataclasses import fields, replace

from .. import results, variant
from ..corners import parse
from ..description import RELIABILITY_MIN_L, Bank, Device, Periphery
from ..ngspice import BUILD, SimulationError
from . import bank as B
from ..cells import bank as bank_netlist
from . import timing, trim

MARCH_CORNERS = "ss_2.0V_125C,ff_3.6V_-40C"
# the corners that could be slower than SS for the read path (issue 11): slow n or slow p at the
# bottom of the rail, hot and cold
SLOW_CORNERS = "ss_2.0V_125C,sf_2.0V_125C,fs_2.0V_125C,ss_2.0V_-40C,sf_2.0V_-40C,fs_2.0V_-40C"
MC_CORNER = "ss_2.0V_125C"
LEAK_CORNERS = "ff_3.6V_125C"      # the standby leakage row's corner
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


def short_periphery(bank: Bank) -> Bank:
    """Planted fault: the periphery's long devices back at the reliability-minimum length."""
    per = bank.periphery
    short = {f.name: replace(d, l=RELIABILITY_MIN_L[d.kind]) for f in fields(per)
             if isinstance(d := getattr(per, f.name), Device) and d.l > RELIABILITY_MIN_L[d.kind]}
    if not short:
        raise RuntimeError("periphery-short: no periphery device is longer than the minimum")
    return replace(bank, periphery=replace(per, **short))


def extracted_netlist(bank: Bank, build: Path, trimmed: bool, rc: bool = False) -> Path:
    from ..signoff import pex_bank
    full = pex_bank.extract(bank, root=build / "bank", rc=rc)
    if not trimmed:
        return full
    rows = {c.addr for c in B.march(bank)}
    text, n = trim.trim(full.read_text(), rows, bank.cell.name)
    path = full.with_name(full.name.replace(".pex.", ".pex_trim."))
    path.write_text(text)
    print(f"trimmed: {n} of {bank.words * bank.bits} cells replaced by their extracted load "
          f"(rows kept: {sorted(rows)})", file=sys.stderr)
    return path


def _sense(bank: Bank, corners, build: Path, samples: int, seed: int) -> int:
    """SAE against the sense of a read 0 (benches/sense.py): the margin t(SAE) - t(SOUT) must be
    positive at every corner, and at mean - 3 sigma of the mismatch Monte Carlo."""
    from . import sense
    res = sense.run(bank, corners, samples, seed, build)
    figs, bad = [], 0
    for name, st in res.items():
        s0 = st["samples"][0]
        kind = "mc" if samples else "nominal"
        value = st["bound_ns"] if samples else st["mean_ns"]
        figs.append(results.Figure("sense_margin", name, value, "schematic", kind, detail=dict(
            {k: v for k, v in st.items() if k != "samples"},
            words=bank.words, bits=bank.bits, seed=seed,
            worst_sample={k: v for k, v in min(st["samples"], key=lambda x: x["margin_ns"]).items()},
            first_sample=s0)))
        ok = value > 0
        bad += not ok
        what = (f"margin mean {st['mean_ns']:.2f} ns, sigma {st['sigma_ns']:.3f} ns, mean-3s "
                f"{st['bound_ns']:.2f} ns, worst {st['min_ns']:.2f} ns ({st['n']} samples)"
                if samples else
                f"RWL {s0['rwl_ns']:.2f}, RBL {s0['rbl_ns']:.2f}, SOUT {s0['sout_ns']:.2f}, "
                f"SR {s0['sr_ns']:.2f}, SAE {s0['sae_ns']:.2f}, DOUT {s0['dout_ns']:.2f} ns after ENR: margin "
                f"{s0['margin_ns']:.2f} ns")
        print(f"{bank.name} {name} (replica SAE): {what} "
              f"{'PASS' if ok else 'FAIL'}")
    bench = f"{bank.name}_sense{'_mc' if samples else ''}"
    results.update(bench, figs, build)
    return 1 if bad else 0


def _by_gate(bank: Bank, corners, build: Path, out_dir: Path) -> int:
    """reports/bank_leakage_<bank>.md: the idle current per gate and device size (DOUT = 0, the
    worse state), the table docs/leakage.md reasons from."""
    lines = [f"# Idle leakage of {bank.name} by gate (schematic)", "",
             "Current each p device draws from VDD with the bank idle (CLK, CE and every input "
             "at 0 V, cells holding a checkerboard, DOUT = 0): its channel when its source is VDD "
             "plus its drain-body path (junction and gate-induced drain leakage). Cells: column 0 "
             "measured, times the bit count. Write drivers and RBL precharge devices also carry "
             "the cells' bitline leakage. Regenerated by `zalvo bank leakage --by-gate reports`.",
             ""]
    for c in corners:
        r = timing.leakage_by_gate(bank, c, build)
        total = sum(g[3] for g in r["groups"])
        bits = bank.words * bank.bits
        lines += [f"## {c.name}", "",
                  f"Supply current {r['total_a'] * 1e9:.2f} nA ({r['total_a'] / bits * 1e12:.1f} "
                  f"pA/bit); the devices below add up to {total * 1e9:.2f} nA.", "",
                  "| gate | p device W/L (um) | count | nA | share |", "|---|---|---|---|---|"]
        for cell, size, n, a in r["groups"]:
            if a > 1e-12:
                lines.append(f"| {cell} | {size} | {n} | {a * 1e9:.2f} | {a / total * 100:.1f} % |")
        lines.append("")
        print(f"{bank.name} {c.name}: {r['total_a'] * 1e9:.2f} nA idle, "
              f"{len(r['groups'])} device groups")
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"bank_leakage_{bank.name}.md"
    path.write_text("\n".join(lines))
    print(path)
    return 0


def main(args) -> int:
    per = Periphery(write_groups=min(Periphery().write_groups, args.bits))
    bank = Bank(words=args.words, bits=args.bits, stagger=args.stagger, periphery=per)
    build = args.build or BUILD
    default = {"march": MARCH_CORNERS, "leakage": LEAK_CORNERS,
               "sense": MC_CORNER if getattr(args, "mc", 0) else SLOW_CORNERS}[args.what]
    corners = [parse(c) for c in (args.corners or default).split(",")]
    t0 = time.monotonic()
    if args.what == "sense":
        return _sense(bank, corners, build, args.mc, args.seed if hasattr(args, "seed") else 1)
    if args.what == "leakage" and getattr(args, "by_gate", None):
        return _by_gate(bank, corners, build, Path(args.by_gate))
    if args.what == "leakage":
        tag, netlist = "", None
        if args.fault == "periphery-short":
            bank, tag = short_periphery(bank), "_fault"
            netlist = build / "bank" / f"{bank.name}_periphery_short.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(bank_netlist.netlist(bank, "ngspice"))
        elif args.fault:
            raise SimulationError(f"--fault {args.fault} is a march fault, not a leakage one")
        figs = [results.Figure("bank_leakage", name, v["leakage_per_bit_pa"], "schematic",
                               detail=dict(v, words=bank.words, bits=bank.bits, fault=args.fault))
                # the planted fault runs the worse state only (DOUT = 0: the output drivers' p
                # devices leak), which the row takes anyway: half the CI time
                for name, v in timing.leakage(bank, corners, build, netlist, tag,
                                              (0,) if args.fault else timing.DOUT_STATES).items()]
        results.save(f"{variant.prefix(bank)}_leakage{tag}", figs, build)
        for f in figs:
            print(f"{bank.name}{tag} {f.corner}: {f.detail['leakage_uw']:.4g} uW idle, "
                  f"{f.value:.1f} pA per bit (schematic)")
        return 0
    netlist = None
    view = args.view
    rc = getattr(args, "rc", False)
    if rc and view != "extracted":
        raise SimulationError("--rc is an extraction option: add --view extracted")
    tag = f"{bank.name}_{view}{'_rc' if rc else ''}"
    if args.fault == "periphery-short":
        raise SimulationError("--fault periphery-short is a leakage fault: zalvo bank leakage")
    if args.fault and view != "extracted":
        raise SimulationError("--fault is planted in the extracted layout: add --view extracted")
    if view == "extracted":
        netlist = extracted_netlist(bank, build, not args.no_trim, rc)
    if args.fault:
        tag += "_fault"
        planted = netlist.with_name(netlist.name.replace(".spice", "_weak_rbuf.spice"))
        planted.write_text(weaken_read_buffer(netlist.read_text(), bank.cell.name))
        netlist = planted
    figs, fails = B.march_bench(bank, corners, netlist_path=netlist, view=view, tag=tag,
                                build=build, short=bool(args.fault) or getattr(args, "short", False))
    for f in figs:
        f.detail["trimmed"] = view == "extracted" and not args.no_trim
        f.detail["fault"] = args.fault
        f.detail["rc"] = rc
    # a run at some corners updates those corners and keeps the others measured before
    bench = (f"{variant.prefix(bank)}_march_{view}{'_rc' if rc else ''}"
             f"{'_fault' if args.fault else ''}")
    results.update(bench, figs, build)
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
