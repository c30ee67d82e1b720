"""`zalvo generate`: every view of one bank from its description, into one folder.

Views are first written into a scratch folder beside the destination and moved in only when all
of them succeeded, so a failed run leaves nothing half-written. Views that carry measured numbers
(Liberty, the Verilog access time, the datasheet) need the bank's characterization; it is run when
missing or stale (the netlist changed) and kept in build/char/.
"""
from __future__ import annotations

import hashlib
import json
import shutil
import sys
import tempfile
from pathlib import Path

from .benches import timing
from .cells import bank as bank_netlist
from .corners import CI_CORNERS
from .description import Bank, Periphery
from .ngspice import BUILD
from .views import datasheet, liberty, verilog

LIBERTY_CORNERS = CI_CORNERS   # tt 3.3 V 27 C, ss 2.0 V 125 C, ff 3.6 V -40 C, ff 3.6 V 125 C


def fingerprint(bank: Bank) -> str:
    return hashlib.sha256(bank_netlist.netlist(bank).encode()).hexdigest()[:16]


def characterization(bank: Bank, build: Path, netlist: Path | None = None,
                     view: str = "schematic") -> dict:
    """Cached characterization of `bank` at the Liberty corners."""
    path = build / "char" / f"{bank.name}.json"
    key = fingerprint(bank) + ("" if netlist is None else f":{view}")
    if path.exists():
        data = json.loads(path.read_text())
        if data.get("fingerprint") == key:
            return data["corners"]
    print(f"characterizing {bank.name} at {len(LIBERTY_CORNERS)} corners "
          f"({view}; this takes minutes)", file=sys.stderr, flush=True)
    corners = timing.characterize(bank, list(LIBERTY_CORNERS), build, netlist, view)
    path.write_text(json.dumps(dict(fingerprint=key, corners=corners), indent=1))
    return corners


def generate(bank: Bank, out: Path, build: Path | None = None, measured: bool = True,
             layout: bool = True) -> list[Path]:
    """Every view of `bank` into `out`. With the layout, clock-to-DOUT is measured on the trimmed
    extracted bank (benches/run_bank.py); without it, on the schematic."""
    build = build or BUILD
    out = out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        (tmp / f"{bank.name}.sp").write_text(bank_netlist.netlist(bank, "ngspice"))
        (tmp / f"{bank.name}.cdl").write_text(bank_netlist.netlist(bank, "lvs"))
        info = None
        if layout:
            from .layout import bank as bank_layout
            from .layout.picture import render_bank
            from .views import lef
            info = bank_layout.write_gds(bank, tmp / f"{bank.name}.gds.gz")
            lef.write(bank, tmp / f"{bank.name}.lef", info)
            if measured:
                render_bank(tmp / f"{bank.name}_layout.png", bank)
        if measured:
            netlist, view = None, "schematic"
            if layout:
                from .benches.run_bank import extracted_netlist
                netlist, view = extracted_netlist(bank, build, trimmed=True), "extracted"
            char = characterization(bank, build, netlist, view)
            if info:
                for ch in char.values():
                    ch["area_um2"] = round(info["area"], 2)
            from .benches import bounce     # the write stagger's cost, where the bench ran
            for name, ch in char.items():
                if (s := bounce.stagger_ns(bank, build, name)) is not None:
                    ch["stagger_ns"] = round(s, 3)
                elif bank.stagger:
                    print(f"note: {name}: write stagger not measured (zalvo bounce --corners "
                          f"{name}); the Liberty min period leaves it out", file=sys.stderr)
            (tmp / "characterization.json").write_text(
                json.dumps(dict(bank=bank.name, fingerprint=fingerprint(bank), corners=char),
                           indent=1))
            worst = max(ch["access_ns"] for ch in char.values())
            verilog.write(bank, worst, tmp)
            for name, ch in char.items():
                liberty.write(bank, name, ch, tmp)
            datasheet.write(bank, char, tmp, info=info, build=build,
                            picture=f"{bank.name}_layout.png" if layout else None)
        if out.exists():
            shutil.rmtree(out)
        tmp.rename(out)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return sorted(out.iterdir())


FAMILY_WORDS = (8, 16, 32, 64)
FAMILY_BITS = (8, 16, 32)


def family() -> list[Bank]:
    """The variant family of the brief: 8-64 words, 8-32 bits, stagger on and off."""
    return [Bank(words=w, bits=b, stagger=s,
                 periphery=Periphery(write_groups=min(Periphery().write_groups, b)))
            for w in FAMILY_WORDS for b in FAMILY_BITS for s in (True, False)]


def variants(out: Path, build: Path | None = None, measured: bool = False,
             layout: bool = True) -> list:
    """Generate every variant and record the largest file (spec row file_size)."""
    from .results import Figure, save
    sizes = {}
    for bank in family():
        tag = f"{bank.name}_{'stagger' if bank.stagger else 'flat'}"
        print(f"  {tag}", file=sys.stderr, flush=True)
        for f in generate(bank, out / tag, build, measured=measured, layout=layout):
            sizes[f"{tag}/{f.name}"] = f.stat().st_size / 1024
    worst = max(sizes, key=sizes.get)
    fig = Figure("file_size", "variants", sizes[worst], "generated",
                 detail=dict(largest=worst, files=len(sizes), variants=len(family()),
                             kinds=sorted({k.rsplit(".", 1)[-1] for k in sizes}),
                             characterized=measured))
    save("variants", [fig], build)
    return [fig]


def main(args) -> int:
    per = Periphery(write_groups=min(Periphery().write_groups, args.bits))
    bank = Bank(words=args.words, bits=args.bits, stagger=args.stagger, periphery=per)
    files = generate(bank, Path(args.out), args.build, measured=not args.no_char,
                     layout=not args.no_layout)
    for f in files:
        print(f"{f}  ({f.stat().st_size / 1024:.1f} KB)")
    return 0
