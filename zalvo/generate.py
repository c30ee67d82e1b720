"""`zalvo generate`: every view of one bank from its description, into one folder.

Views are first written into a scratch folder beside the destination and moved in only when all
of them succeeded, so a failed run leaves nothing half-written. Views that carry measured numbers
(Liberty, the Verilog access time, the datasheet) need the bank's characterization; it is run when
missing or stale (the netlist changed) and kept in build/char/.
"""
from __future__ import annotations

import hashlib
import json
import multiprocessing
import os
import re
import signal
import sys
import time
from pathlib import Path

from .benches import timing
from .cells import bank as bank_netlist
from .corners import CI_CORNERS
from . import ngspice, results, variant
from .description import Bank, DescriptionError
from .ngspice import BUILD
from .output import check_out, scratch
from .results import Figure
from .views import datasheet, liberty, verilog

LIBERTY_CORNERS = CI_CORNERS   # tt 3.3 V 27 C, ss 2.0 V 125 C, ff 3.6 V -40 C, ff 3.6 V 125 C


def fingerprint(bank: Bank) -> str:
    return hashlib.sha256(bank_netlist.netlist(bank).encode()).hexdigest()[:16]


def cell_fingerprint(bank: Bank) -> str:
    """The bitcell's netlist, hashed: cell figures made on another cell do not count."""
    from .cells import bitcell
    return hashlib.sha256(bitcell.netlist(bank.cell).encode()).hexdigest()[:16]


def characterization(bank: Bank, build: Path, netlist: Path | None = None,
                     view: str = "schematic", rc: bool = False) -> dict:
    """Characterization of `bank` at the Liberty corners. Each of its parts is cached under the
    key of its own inputs (timing._part): a part whose netlist, corners or bench grid changed is
    measured again, the others are read back."""
    print(f"characterizing {bank.name} at {len(LIBERTY_CORNERS)} corners "
          f"({view}; this takes minutes)", file=sys.stderr, flush=True)
    return timing.characterize(bank, list(LIBERTY_CORNERS), build, netlist, view, rc)


def char_json(data: dict) -> str:
    """The characterization record as committed: indented, each list of numbers (a table row,
    null where an entry was not judged) on one line, which keeps the setup/hold tables of every
    test inside the file limit."""
    text = json.dumps(data, indent=1)
    return re.sub(r"\[\s*([-+0-9.eEnul]+(?:,\s*[-+0-9.eEnul]+)*)\s*\]",
                  lambda m: "[" + ", ".join(x.strip() for x in m.group(1).split(",")) + "]", text)


# The setup/hold window of every test of every path (benches/setup_hold.py window_tests and
# window_searched) is kept beside characterization.json: with them the record passes the file
# limit (16x16: 80 KB).
WINDOW_FILE = "setup_hold_tests.json"
WINDOW_KEYS = ("window_tests", "window_searched")


def window_json(data: dict) -> str:
    """The window file as committed: indented down to each test, whose tables take one line."""
    flat: dict = {}

    def one(v):
        flat[f"@{len(flat)}@"] = json.dumps(v, separators=(",", ":"))
        return f"@{len(flat) - 1}@"
    shaped = dict(data, corners={c: {k: {t: one(v) for t, v in parts[k].items()} for k in parts}
                                 for c, parts in data["corners"].items()})
    return re.sub(r'"(@\d+@)"', lambda m: flat[m.group(1)], json.dumps(shaped, indent=1)) + "\n"


def write_char(d: Path, data: dict) -> None:
    """characterization.json, and the window tables of its corners in WINDOW_FILE."""
    rest = json.loads(json.dumps(data))
    window = dict(bank=data["bank"], fingerprint=data["fingerprint"], corners={})
    for c, ch in rest["corners"].items():
        parts = {k: ch.pop(k) for k in WINDOW_KEYS if k in ch}
        if parts:
            window["corners"][c] = parts
    (d / "characterization.json").write_text(char_json(rest))
    if window["corners"]:
        (d / WINDOW_FILE).write_text(window_json(window))


def read_char(d: Path) -> dict:
    """A macro folder's characterization record with its window tables (write_char)."""
    data = json.loads((d / "characterization.json").read_text())
    w = d / WINDOW_FILE
    if w.exists():
        window = json.loads(w.read_text())
        if window.get("fingerprint") != data.get("fingerprint"):
            raise ValueError(f"{w}: made on another netlist than its characterization.json")
        for c, parts in window["corners"].items():
            data["corners"][c].update(parts)
    return data


def save_bank_leakage(bank: Bank, char: dict, build: Path) -> None:
    """The variant's standby leakage per bit (whole bank idle, schematic) as spec figures."""
    results.save(f"{variant.prefix(bank)}_leakage",
                 [Figure("bank_leakage", name, ch["leakage_per_bit_pa"], "schematic",
                         detail=dict(leakage_uw=ch["leakage_uw"], source="characterization"))
                  for name, ch in char.items()], build)


def generate(bank: Bank, out: Path, build: Path | None = None, measured: bool = True,
             layout: bool = True) -> list[Path]:
    """Every view of `bank` into `out`. With the layout, clock-to-DOUT is measured on the trimmed
    RC extraction of the bank (benches/run_bank.py); without it, on the schematic."""
    return _generate(bank, out, build, measured, layout)[0]


def _generate(bank: Bank, out: Path, build: Path | None, measured: bool,
              layout: bool) -> tuple[list[Path], dict | None, dict | None]:
    """generate(), also returning the layout facts and the characterization."""
    build = build or BUILD
    char = None
    with scratch(out) as tmp:
        (tmp / f"{bank.name}.sp").write_text(bank_netlist.netlist(bank, "ngspice"))
        (tmp / f"{bank.name}.cdl").write_text(bank_netlist.netlist(bank, "lvs"))
        info = None
        if layout:
            from .layout import bank as bank_layout
            from .layout.picture import render_bank
            from .views import lef
            info = bank_layout.write_gds(bank, tmp / f"{bank.name}.gds.gz")
            lef.write(bank, tmp / f"{bank.name}.lef", info)
            render_bank(tmp / f"{bank.name}_layout.png", bank, gds=tmp / f"{bank.name}.gds.gz")
        if measured:
            netlist, view = None, "schematic"
            if layout:
                # the timing views come from the extraction with wire resistance: the slower
                # of the two (16x16, SS 2.0 V 125 C: 16.68 against 14.89 ns C only)
                from .benches.run_bank import extracted_netlist
                netlist, view = extracted_netlist(bank, build, trimmed=True, rc=True), "extracted"
            char = characterization(bank, build, netlist, view, rc=layout)
            save_bank_leakage(bank, char, build)
            if info:
                for ch in char.values():
                    ch["area_um2"] = round(info["area"], 2)
            for name, ch in char.items():
                if "stagger_ns" not in ch and bank.stagger:
                    print(f"note: {name}: write stagger not measured; the Liberty min period "
                          f"leaves it out", file=sys.stderr)
            write_char(tmp, dict(bank=bank.name, fingerprint=fingerprint(bank), corners=char))
            verilog.write(bank, timing.worst_access_ns(char), tmp)
            for name, ch in char.items():
                liberty.write(bank, name, ch, tmp)
            datasheet.write(bank, char, tmp, info=info, build=build,
                            picture=f"{bank.name}_layout.png" if layout else None)
    return sorted(check_out(out).iterdir()), info, char


FAMILY_WORDS = (8, 16, 32, 64)
FAMILY_BITS = (8, 16, 32)


def family() -> list[Bank]:
    """The variant family: 8-64 words, 8-32 bits, stagger on and off."""
    return [variant.bank_of(w, b, s) for w in FAMILY_WORDS for b in FAMILY_BITS
            for s in (True, False)]


def variants(out: Path, build: Path | None = None, measured: bool | list[str] = False,
             layout: bool = True, signoff: list[str] = (), report: Path | None = None) -> list:
    """Generate every variant (files-size row per variant and over the family); sign off (DRC,
    LVS) the variants named in `signoff` and characterize those in `measured` (True: all).
    Each variant's record (area, sign-off, timing, files) goes to build/variants/<tag>.json and
    `report` (reports/variants.md) is rewritten from every record there."""
    from . import variants_report
    build = build or BUILD
    tags = [variant.tag(b) for b in family()]
    for name in list(signoff) + (measured if isinstance(measured, list) else []):
        if variant.tag(variant.parse(name)) not in tags:
            raise DescriptionError(f"variant {name} is not in the family ({tags[0]} .. {tags[-1]})")
    sign = {variant.tag(variant.parse(n)) for n in signoff}
    char = set(tags) if measured is True else {variant.tag(variant.parse(n)) for n in measured or ()}
    jobs = [(bank, out, build, variant.tag(bank) in char, layout, variant.tag(bank) in sign)
            for bank in family()]
    sizes = {}
    # views and sign-off of different variants in parallel; characterization runs its own decks
    # in parallel, so variants are then done one at a time
    n = 1 if char else min(ngspice.jobs(), len(jobs))
    with multiprocessing.get_context("fork").Pool(n, initializer=_worker_init) as pool:
        done = map(_one_variant, jobs) if n == 1 else pool.imap_unordered(_one_variant, jobs)
        for k, (tag, mine, rec) in enumerate(done, 1):
            sizes.update({f"{tag}/{name}": s for name, s in mine.items()})
            so = f", DRC {rec['drc']} ({rec['drc_s']:.0f} s), LVS {rec['lvs']} " \
                 f"({rec['lvs_s']:.0f} s)" if "drc" in rec and tag in sign else ""
            print(f"[{k}/{len(jobs)}] {tag}: {len(mine)} files, largest {rec['largest_kb']} KB"
                  f"{so} ({rec['generate_s']:.0f} s)", file=sys.stderr, flush=True)
    worst = max(sizes, key=sizes.get)
    fig = Figure("file_size", "variants", sizes[worst], "generated",
                 detail=dict(largest=worst, files=len(sizes), variants=len(family()),
                             kinds=sorted({k.rsplit(".", 1)[-1] for k in sizes}),
                             characterized=sorted(char)))
    results.save("variants", [fig], build)
    if report:
        variants_report.write(report, build)
    return [fig]


_BUSY = False     # a worker process is inside _one_variant


def _worker_init() -> None:
    # Ctrl-C reaches the whole process group: the parent alone handles it and stops the workers
    # (SIGTERM), each removing its scratch folder if busy, quietly if idle
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _worker_term)


def _worker_term(signum, frame):
    if _BUSY:
        raise KeyboardInterrupt
    os._exit(143)


def _one_variant(job) -> tuple[str, dict, dict]:
    """Views (and characterization, sign-off when asked) of one variant, its record saved."""
    global _BUSY
    _BUSY = True
    try:
        return _variant(*job)
    except KeyboardInterrupt:
        if multiprocessing.parent_process() is None:
            raise
        os._exit(143)          # a worker: its scratch folder is gone, no traceback
    finally:
        _BUSY = False


def _variant(bank: Bank, out: Path, build: Path, measured: bool, layout: bool,
             sign: bool) -> tuple[str, dict, dict]:
    from . import variants_report
    tag = variant.tag(bank)
    t0 = time.monotonic()
    files, info, _ = _generate(bank, out / tag, build, measured, layout)
    mine = {f.name: f.stat().st_size / 1024 for f in files}
    big = max(mine, key=mine.get)
    results.save(f"{variant.prefix(bank)}_files",
                 [Figure("file_size", "variants", mine[big], "generated",
                         detail=dict(largest=big, files=len(mine)))], build)
    rec = variants_report.record(bank, info, mine, time.monotonic() - t0, build)
    if sign:
        if not layout:
            raise DescriptionError(f"{tag}: sign-off needs the layout (drop --no-layout)")
        rec.update(variants_report.signoff(bank, build / "variants" / tag,
                                           out / tag / f"{bank.name}.gds.gz",
                                           out / tag / f"{bank.name}.cdl"))
    variants_report.save(rec, build)
    return tag, mine, rec


def main(args) -> int:
    bank = variant.bank_of(args.words, args.bits, args.stagger)
    files = generate(bank, Path(args.out), args.build, measured=not args.no_char,
                     layout=not args.no_layout)
    for f in files:
        print(f"{f}  ({f.stat().st_size / 1024:.1f} KB)")
    return 0
