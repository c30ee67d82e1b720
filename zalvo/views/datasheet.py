"""The bank's datasheet (markdown), regenerated from the characterization and the spec check."""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import variant
from ..benches import timing
from ..description import Bank


def _cell_figures(build: Path | None) -> dict:
    """(row, corner) -> value of the bitcell benches' schematic figures, where they were run."""
    if build is None:
        return {}
    from .. import results
    return {(f.row, f.corner): f.value for bench in ("bitcell_read", "bitcell_leakage")
            for f in results.load(build, bench) if f.kind == "nominal"}


def _bounce(bank: Bank, build: Path | None) -> list[str]:
    """Supply bounce per corner from the bounce bench (zalvo bounce), where it ran."""
    from .. import results
    from ..benches import bounce
    figs = bounce.measured(bank, build) if build else []
    if not figs:
        return ["", "## Supply bounce", "", "Not measured for this bank (`zalvo bounce`)."]
    lines = ["", "## Supply bounce", "",
             "VDD and VSS each through 1 nH to the board, no added decoupling, full-word writes "
             "and reads with every DOUT toggling (50 fF each), data checked "
             "(zalvo/benches/bounce.py, docs/bounce.md). % of VDD, worst cycle; the stagger cost "
             "is the first to last write-group enable on this bench's netlist (the minimum period "
             "includes the one the characterization's march measures on its own netlist). One "
             "line per run: the full pattern or the short one (two writes, three reads), and the "
             "solver's largest step (a finer step is the check of a coarser one; the rows take "
             "the worst).", "",
             "| corner | pattern, step | ground bounce writes / reads (%) | "
             "VDD droop writes / reads (%) | stagger cost (ns) | netlist | run |",
             "|---|---|---|---|---|---|---|"]
    by = {}
    for f in figs:
        run = (f.detail.get("pattern", "main"), f.detail.get("tmax", ""))
        by.setdefault((f.corner, run, f.view), {})[f.row] = f
    for (corner, (pattern, tmax), view), r in sorted(by.items()):
        g, d = r.get("ground_bounce"), r.get("vdd_droop")
        if not (g and d):
            continue
        sk = g.detail.get("stagger_ns")
        lines.append(f"| {corner} | {'full' if pattern == 'main' else pattern}, {tmax} | "
                     f"{g.detail['write_pct']:.2f} / {g.detail['read_pct']:.2f} | "
                     f"{d.detail['write_pct']:.2f} / {d.detail['read_pct']:.2f} | "
                     f"{'-' if sk is None else f'{sk:.2f}'} | {view} | {results.run_text(g)} |")
    return lines


def _char_run(char: dict) -> str:
    """The characterization run the per-corner table comes from."""
    runs = {json.dumps(ch.get("run"), sort_keys=True) for ch in char.values()}
    r = next(iter(char.values())).get("run") if len(runs) == 1 else None
    from ..results import stamp_text
    return f"Run: {stamp_text(r)}."


def margin_pct(check: str, value: float, limit: float) -> float | None:
    """How far inside its limit a figure is, in percent of the limit (negative: outside)."""
    if limit == 0 or math.isinf(value):
        return None
    return (limit - value) / limit * 100 if check in ("le", "lt") else (value - limit) / limit * 100


def _margins(build: Path | None, bank: Bank) -> list[str]:
    """Every row of the specification table with its figure, limit and margin, from `zalvo spec`
    on the build's results."""
    if build is None:
        return []
    from .. import results, spec, variant
    sym = spec.SYM
    lines = ["## Specification margins", "",
             "Each row of `zalvo spec` (zalvo/spec.toml): the worst measured figure over the row's "
             "corners, its limit and the margin in percent of the limit, with the corner and view "
             "that set it. Margin = how far inside the limit; a dash where the limit is zero.", "",
             "| row | figure | limit | margin | set by (corner, view) | verdict | run |",
             "|---|---|---|---|---|---|---|"]
    for st in spec.evaluate(spec.load_table(), variant.load(build, variant.tag(bank))):
        r = st.row
        if st.value is None:
            lines.append(f"| {r.id} | not measured | {sym[r.check]} {r.limit:g} {r.unit} | - | - | "
                         f"not measured | - |")
            continue
        m = margin_pct(r.check, st.value, r.limit)
        val = "none flips" if math.isinf(st.value) else f"{st.value:.4g} {r.unit}"
        lines.append(f"| {r.id} | {val} | {sym[r.check]} {r.limit:g} {r.unit} | "
                     f"{'-' if m is None else f'{m:.1f} %'} | {st.corner} ({st.view}) | "
                     f"{st.verdict}{'' if not st.missing else ' (missing ' + ', '.join(st.missing) + ')'} | "
                     f"{results.run_text(st.worst)} |")
    return lines + [""]


def _access_corners(build: Path | None, bank: Bank) -> list[str]:
    """Access time of every extracted march of this bank in the build, per corner and extraction
    (C only, or RC: with wire resistance), beside the 20 ns limit and the 18 ns design target."""
    if build is None:
        return []
    from .. import results
    figs = [f for f in results.load(build, f"{variant.prefix(bank)}_march_extracted*")
            if f.row == "access_time"]
    if not figs:
        return []
    lines = ["## Access time over corners", "",
             "CLK to DOUT valid, slowest bit, from the march on the trimmed extracted bank; "
             "margin to the 20 ns limit (the design target is 18 ns, 10 % margin).", "",
             "| corner | extraction | access (ns) | margin | reads timed | run |",
             "|---|---|---|---|---|---|"]
    for f in sorted(figs, key=lambda f: (f.detail.get("rc", False), f.corner)):
        m = margin_pct("le", f.value, 20.0)
        lines.append(f"| {f.corner} | {'RC' if f.detail.get('rc') else 'C only'} | "
                     f"{f.value:.2f} | {'-' if m is None else f'{m:.1f} %'} | "
                     f"{f.detail.get('reads_checked', '-')} | {results.run_text(f)} |")
    return lines + [""]


def _sense(build: Path | None, bank: Bank) -> list[str]:
    """SAE against the sense of a read 0 (`zalvo bank sense`), per corner and under mismatch."""
    if build is None:
        return []
    from .. import results
    figs = [f for f in results.load(build, f"{variant.prefix(bank)}_sense*") if f.row == "sense_margin"]
    if not figs:
        return []
    lines = ["## Sense timing", "",
             "Read path on the schematic (benches/sense.py), SAE timed by the replica column: "
             "times after ENR, margin = SAE - SOUT (SAE must follow the sense of a read 0); "
             "Monte Carlo: fixed seeds, every device varied by the kit's mismatch sections.", "",
             "| corner | kind | SOUT (ns) | SAE (ns) | DOUT (ns) | margin (ns) | run |",
             "|---|---|---|---|---|---|---|"]
    for f in sorted(figs, key=lambda f: (f.kind, f.corner)):
        d, s0 = f.detail, f.detail["first_sample"]
        if f.kind == "mc":
            m = (f"mean {d['mean_ns']:.2f}, sigma {d['sigma_ns']:.3f}, mean-3s "
                 f"{d['bound_ns']:.2f}, worst {d['min_ns']:.2f} ({d['n']} samples)")
            w = d["worst_sample"]
            lines.append(f"| {f.corner} | MC | {w['sout_ns']:.2f} | {w['sae_ns']:.2f} | "
                         f"{w['dout_ns']:.2f} | {m} | {results.run_text(f)} |")
        else:
            lines.append(f"| {f.corner} | nominal | {s0['sout_ns']:.2f} | {s0['sae_ns']:.2f} | "
                         f"{s0['dout_ns']:.2f} | {f.value:.2f} | {results.run_text(f)} |")
    return lines + [""]


TIMING_HEADING = "## Timing and power per corner"


def _setup_hold_source(char: dict) -> str:
    from ..results import stamp_text
    if all("window_tests" in ch for ch in char.values()):
        def one(key):
            runs = {json.dumps(ch.get(key), sort_keys=True) for ch in char.values()}
            return next(iter(char.values())).get(key) if len(runs) == 1 else None
        known = one("setup_hold_known_run")
        alone = all("addr0_read" in ch["window_tests"] for ch in char.values())
        return ("Setup/hold judged on the schematic bank (benches/setup_hold.py: the access of "
                "the new, or the old, input values done and no other wordline raised"
                + (", every address bit also alone" if alone else
                   ", every address bit moving at once, NOT each bit alone") +
                "; one figure per input class, the larger of its rise and fall constraints; run: "
                f"{stamp_text(one('setup_hold_run'))}"
                + (f"; its every-pin tests from the run: {stamp_text(known)}" if known else "")
                + "); pin capacitance on the schematic periphery")
    return ("Setup/hold: the input latches' capture instants on the schematic periphery, NOT "
            "judged on the bank (the bank can misread or miswrite inside them; README, \"The "
            "macro in a digital flow\"); pin capacitance on the schematic periphery")


def timing_section(char: dict) -> list[str]:
    """The per-corner timing table, from its heading to the input capacitance line."""
    lines = [TIMING_HEADING, "",
             _setup_hold_source(char) + "; clock-to-DOUT: the Liberty's entries at the march's "
             "CLK edge and DOUT load (0.12 ns, 50 fF), from the table deck on the netlist named "
             "in the last column; min period: the Liberty's (access end and RBL recovery, or "
             "CLK high and low plus the write stagger, whichever is longer); leakage from the "
             "whole bank idle. " + _char_run(char), "",
             "| corner | CLK->DOUT rise / fall (ns) | setup ADDR / DIN / WE / CE (ns) | "
             "hold ADDR / DIN / WE / CE (ns) | min CLK high / low (ns) | min period (ns) | "
             "leakage (uW, pA/bit) | netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for name, ch in char.items():
        acc = timing.clk_to_dout_ns(ch)
        s = " / ".join(f"{max(ch['setup'][k].values()):.2f}" for k in ("addr", "din", "we", "ce"))
        h = " / ".join(f"{max(ch['hold'][k].values()):.2f}" for k in ("addr", "din", "we", "ce"))
        lines.append(f"| {name} | {acc['rise']:.2f} / {acc['fall']:.2f} | {s} | {h} | "
                     f"{ch['pulse_ns']:.2f} / {ch['min_low_ns']:.2f} | {ch['min_period_ns']:.2f} | "
                     f"{ch['leakage_uw']:.4f}, {ch['leakage_per_bit_pa']:.1f} | "
                     f"{timing.netlist_name(ch)} |")
    caps = next(iter(char.values()))["pin_cap_ff"]
    return lines + ["", "Input capacitance at " + next(iter(char)) + ": " +
                    ", ".join(f"{k.upper()} {v:.1f} fF" for k, v in caps.items()), ""]


def write(bank: Bank, char: dict, out_dir: Path, info: dict | None = None,
          picture: str | None = None, build: Path | None = None) -> Path:
    """`info`: what zalvo.layout.bank.write_gds returned (size and blocks); `build`: where the
    cell benches and this variant's bank benches left their results (the bank-beside-cell
    table, the specification margins of this variant, access over corners, sense timing)."""
    c = bank.cell
    lines = [f"# {bank.name} datasheet", "",
             f"Zalvo 8T SRAM bank: {bank.words} words x {bank.bits} bits, synchronous, "
             f"thick-oxide devices only (sg13_hv_nmos / sg13_hv_pmos), IHP SG13G2. Write-driver "
             f"stagger {'on' if bank.stagger else 'off'} ({bank.periphery.write_groups} groups). "
             "Generated by `zalvo generate`; every figure below comes from the benches named.", "",
             "## Interface", "",
             "| pin | dir | function |", "|---|---|---|",
             "| CLK | in | rising edge starts an access |",
             "| CE | in | active high: the edge is an access |",
             "| WE | in | 1 write, 0 read |",
             f"| ADDR[{bank.addr_bits - 1}:0] | in | word address |",
             f"| DIN[{bank.bits - 1}:0] | in | write data |",
             f"| DOUT[{bank.bits - 1}:0] | out | read data, valid after the access time, held until the next read |",
             "| VDD, VSS | supply | 2.0-3.6 V unregulated rail (see docs/limits.md section 12 for 3.6 V) |",
             "", "A word reads correctly once it has been written: the sense enable is timed by a "
             "replica column whose cell in each row every write of that row sets. A read of a word "
             "never written since power-up may leave DOUT at the previous word.",
             ""] + timing_section(char)
    lines += ["## Cell", "", "| device | W (um) | L (um) |", "|---|---|---|"]
    for k in ("pu", "pd", "wax", "rbuf", "rax"):
        d = getattr(c, k)
        lines.append(f"| {k} ({d.model}) | {d.w} | {d.l} |")
    cell_fig = _cell_figures(build)

    def cell(row, corner):
        v = cell_fig.get((row, corner))
        return "-" if v is None else f"{v:.1f}"
    lines += ["", "## The bank beside the cell", "",
              "Read bitline swing when SAE rises, from the bank's march on the netlist of the last "
              "column, beside the cell bench (16 cells on RBL, schematic; a dash where it was not "
              "run at that corner); leakage per bit of the whole bank idle (schematic) beside the "
              "cell's worse stored value (schematic).", "",
              "| corner | RBL swing bank (mV) | RBL swing cell (mV) | leakage bank (pA/bit) | "
              "leakage cell (pA/bit) | netlist |", "|---|---|---|---|---|---|"]
    for name, ch in char.items():
        lines.append(f"| {name} | {ch['read_swing_mv']:.0f} | {cell('read_swing', name)} | "
                     f"{ch['leakage_per_bit_pa']:.1f} | {cell('leakage', name)} | "
                     f"{timing.netlist_name(ch)} |")
    states = next(iter(char.values())).get("leakage_states_uw")
    if states:
        lines += ["", "Idle leakage per DOUT state (uW): " + "; ".join(
            f"{name}: " + ", ".join(f"{k} {v:.4f}" for k, v in ch["leakage_states_uw"].items())
            for name, ch in char.items()), ""]
    lines += _bounce(bank, build)
    lines += [""] + _margins(build, bank) + _access_corners(build, bank) + _sense(build, bank)
    if info:
        lines += ["", "## Area", "", "| block | width x height (um) | area (um^2) |",
                  "|---|---|---|"]
        for k, (w, h) in info["blocks"].items():
            lines.append(f"| {k} | {w:.2f} x {h:.2f} | {w * h:.1f} |")
        lines.append(f"| **macro** | {info['width_um']:.2f} x {info['height_um']:.2f} | "
                     f"{info['area']:.1f} |")
    if picture:
        lines += ["", "## Layout", "", f"![layout]({picture})"]
    path = out_dir / f"{bank.name}_datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    return path
