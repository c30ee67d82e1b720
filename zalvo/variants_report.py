"""Per-variant records and reports/variants.md.

A record (build/variants/<tag>.json) holds what generating and signing off one variant gave:
area, um^2 per bit, array efficiency, file sizes, DRC/LVS verdicts and times. The timing columns
of the report are read at writing time from the variant's own results (`zalvo.variant`), so a
march or characterization run later shows up when the report is regenerated; a variant or
corner nobody measured says "not measured".
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from . import spec, variant
from .corners import CI_CORNERS
from .description import Bank
from .results import Figure


def cell_area_um2(bank: Bank) -> float:
    from .layout import bitcell as cell_layout
    from .layout.draw import new_layout
    _, g = cell_layout.draw(new_layout(), bank.cell)
    return g.area_um2


def record(bank: Bank, info: dict | None, sizes: dict[str, float], seconds: float,
           build: Path) -> dict:
    rec = dict(variant=variant.tag(bank), words=bank.words, bits=bank.bits,
               stagger=bank.stagger, generate_s=round(seconds, 1),
               largest_file=max(sizes, key=sizes.get), largest_kb=round(max(sizes.values()), 1),
               files=len(sizes))
    old = _load(build).get(rec["variant"], {})
    rec.update({k: v for k, v in old.items() if k.startswith(("drc", "lvs"))})  # keep sign-off
    if info:
        cell = cell_area_um2(bank)
        n = bank.words * bank.bits
        rec.update(area_um2=round(info["area"], 1), um2_per_bit=round(info["area"] / n, 2),
                   array_efficiency=round(cell * n / info["area"], 3),
                   width_um=round(info["width_um"], 2), height_um=round(info["height_um"], 2))
    return rec


def signoff(bank: Bank, out: Path, gds: Path, cdl: Path) -> dict:
    """The kit's full DRC deck (extra rules on, no density) and deep LVS on this variant's
    generated GDS and LVS netlist."""
    from .signoff import bank as bank_signoff
    out.mkdir(parents=True, exist_ok=True)
    w = bank_signoff.Written(gds, cdl, bank.name, 0.0)
    d = bank_signoff.drc(bank, out, w)
    lv = bank_signoff.lvs(bank, out, w)
    nviol = sum(d.violations.values())
    return dict(drc="clean" if d.passed else f"{nviol} violations", drc_s=round(d.seconds, 1),
                drc_rules=len(d.counts), drc_passed=d.passed,
                lvs="match" if lv.passed else "mismatch", lvs_s=round(lv.seconds, 1),
                lvs_passed=lv.passed, lvs_problems=lv.problems[:5],
                drc_date=time.strftime("%Y-%m-%d", time.gmtime()))


def _dir(build: Path) -> Path:
    return build / "variants"


def save(rec: dict, build: Path) -> Path:
    d = _dir(build)
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{rec['variant']}.json"
    p.write_text(json.dumps(rec, indent=1))
    return p


def _load(build: Path) -> dict[str, dict]:
    d = _dir(build)
    return {p.stem: json.loads(p.read_text()) for p in sorted(d.glob("*.json"))} if d.is_dir() else {}


MACROS = Path(__file__).resolve().parents[1] / "macros"


def committed(bank: Bank) -> list[Figure]:
    """Figures of the variant's committed characterization (macros/<bank>/), when it was made on
    today's netlist of this variant."""
    from .generate import fingerprint
    path = MACROS / bank.name / "characterization.json"
    if not path.exists():
        return []
    data = json.loads(path.read_text())
    if data.get("fingerprint") != fingerprint(bank):
        return []
    src = dict(source=f"macros/{bank.name}/characterization.json")
    out = []
    for c, ch in data["corners"].items():
        out += [Figure("access_time", c, ch["access_ns"], ch.get("view", "schematic"), detail=src),
                Figure("read_swing", c, ch["read_swing_mv"], ch.get("view", "schematic"), detail=src),
                Figure("bank_leakage", c, ch["leakage_per_bit_pa"], "schematic", detail=src)]
    return out


def measured(build: Path, tag: str) -> dict:
    """The variant's size-dependent figures per row and corner (its runs in the build folder and
    its committed characterization): the extracted view where there is one, and of several runs
    the worst (as `zalvo spec` takes it)."""
    checks = {r.id: r.check for r in spec.load_table()}
    out: dict = {}
    for f in variant.load(build, tag) + committed(variant.parse(tag)):
        if f.row not in variant.SIZE_ROWS:
            continue
        key = (f.row, f.corner)
        old = out.get(key)
        if old is None or (f.view == "extracted") > (old.view == "extracted"):
            out[key] = f
        elif (f.view == "extracted") == (old.view == "extracted") and f.value != old.value \
                and spec.WORST[checks[f.row]]([f.value, old.value]) == f.value:
            out[key] = f
    return out


def _ns(f) -> str:
    if f is None:
        return "not measured"
    return "march fails" if math.isinf(f.value) else f"{f.value:.2f}"


def write(path: Path, build: Path) -> Path:
    from .generate import family
    recs = _load(build)
    rows = spec.load_table()
    corners = [c.name for c in CI_CORNERS]
    lines = [
        "# The variant family", "",
        "One row per variant (8-64 words x 8-32 bits, write-driver stagger on/off), regenerated by "
        "`make variants` from the runs recorded in the build folder. Area from the generated "
        "layout (prBoundary of the macro); array efficiency = bitcell area x bits / macro area. "
        "DRC: the kit's full deck, extra rules on, density off; LVS: deep mode against the LVS "
        "netlist (circuits, device sizes, ports). Access: CLK to DOUT from the march on the "
        "variant's own extracted, trimmed bank (accessed words complete, the other cells by their "
        "extracted load), per Liberty corner; leakage: whole bank idle, per bit, schematic, "
        "FF 3.6 V 125 C. Figures come from the runs recorded in the build folder and, for a "
        "variant with committed views (macros/), from its committed characterization when that was "
        "made on today's netlist. \"not measured\" means no run has measured it for that variant yet. "
        "Failing rows: `zalvo spec --variant <name>` (rows not measured count as failing).", "",
        "| variant | area (um^2) | um^2/bit | array eff. | DRC (s) | LVS (s) | "
        + " | ".join(f"access {c} (ns)" for c in corners)
        + " | RBL swing worst (mV) | leakage/bit (pA) | largest file (KB) | failing rows |",
        "|---" * (10 + len(corners)) + "|"]
    for bank in family():
        tag = variant.tag(bank)
        r = recs.get(tag, {})
        m = measured(build, tag)
        acc = [_ns(m.get(("access_time", c))) for c in corners]
        sw = [f.value for (row, _), f in m.items() if row == "read_swing"]
        lk = m.get(("bank_leakage", "ff_3.6V_125C"))
        st = spec.evaluate(rows, variant.load(build, tag) + committed(bank))
        fails = [s.row.id for s in st if s.verdict == "fail"]
        unmeasured = [s.row.id for s in st if s.verdict == "not measured"
                      and s.row.id in variant.SIZE_ROWS]
        verdict = ", ".join(fails) if fails else "none"
        if unmeasured:
            verdict += f" (not measured: {', '.join(unmeasured)})"

        def so(kind):
            return f"{r[kind]} ({r[kind + '_s']:.0f})" if kind in r else "not run"
        lines.append(
            f"| {tag} | {r.get('area_um2', '-')} | {r.get('um2_per_bit', '-')} | "
            f"{r.get('array_efficiency', '-')} | {so('drc')} | {so('lvs')} | "
            + " | ".join(acc)
            + f" | {f'{min(sw):.0f}' if sw else 'not measured'} | "
            f"{f'{lk.value:.1f}' if lk else 'not measured'} | "
            f"{r.get('largest_kb', '-')} ({r.get('largest_file', '-')}) | {verdict} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
