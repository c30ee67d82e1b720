"""One quantity, one figure: the committed views of a macro (Liberty per corner, datasheet,
Verilog model) and the example SDC read back and compared, pair by pair. `disagreements()`
lists every pair that differs; a view that is missing or that does not parse raises ViewError
(a check that cannot read its input does not pass).

The pairs: clock-to-DOUT at the march's CLK edge and load (Liberty, datasheet, the Verilog
T_ACCESS, and no access time the datasheet reports for the corner slower than the Liberty's);
minimum period and CLK pulse widths (Liberty, datasheet, the SDC's quotation, the SDC's period
at least the slowest corner's); max_capacitance (no corner's delay above the access limit or
DOUT transition above the library's max transition at that load); setup and hold of each input
class at the smallest slews (the datasheet's column: the larger of the two edges); pin
capacitance and leakage (Liberty, datasheet)."""
from __future__ import annotations

import re
from pathlib import Path

from ..benches.bank import EDGE_NS, LOAD_FF
from ..benches.timing import SLEW_OF_RAMP
from ..description import Bank
from . import liberty

CLASSES = (("addr", "bus (ADDR)"), ("din", "bus (DIN)"), ("we", "pin (WE)"), ("ce", "pin (CE)"))
BENCH_AGREEMENT = 0.005   # two benches of one netlist (the table deck, the march): 0.5 %


class ViewError(RuntimeError):
    pass


def _need(pattern: str, text: str, what: str, flags=0) -> re.Match:
    m = re.search(pattern, text, flags)
    if not m:
        raise ViewError(f"{what}: not found")
    return m


def _read(path: Path) -> str:
    if not path.is_file():
        raise ViewError(f"{path}: missing")
    return path.read_text()


def _floats(text: str) -> list[float]:
    try:
        return [float(x) for x in text.split(",")]
    except ValueError:
        raise ViewError(f"not a list of numbers: {text!r}") from None


def _table(body: str, group: str, what: str) -> list[list[float]]:
    m = _need(rf"{group} \(\w+\) {{\s*values \((.*?)\) ;", body, f"{what} {group}", re.S)
    rows = [_floats(r) for r in re.findall(r'"([^"]*)"', m.group(1))]
    if not rows:
        raise ViewError(f"{what} {group}: no values")
    return rows


def _scalar(body: str, name: str, what: str) -> float:
    return float(_need(rf"\b{name} : ([-\d.eE+]+) ;", body, f"{what} {name}").group(1))


def read_liberty(path: Path) -> dict:
    """The figures of one Liberty file the pairs need."""
    text, w = _read(path), path.name
    tmpl = _need(rf"lu_table_template \({liberty.DELAY_T}\) {{(.*?)}}", text, w, re.S).group(1)
    slews = _floats(_need(r'index_1 \("([^"]*)"\)', tmpl, f"{w} delay index_1").group(1))
    loads = _floats(_need(r'index_2 \("([^"]*)"\)', tmpl, f"{w} delay index_2").group(1))
    if "bus (DOUT)" not in text or "pin (CLK)" not in text:
        raise ViewError(f"{w}: no DOUT bus or CLK pin")
    dout = text.split("bus (DOUT)")[1]
    clk = text.split("pin (CLK)")[1].split("pin (CE)")[0]
    lib = dict(slews=slews, loads=loads,
               max_transition=_scalar(text, "default_max_transition", w),
               max_cap_pf=_scalar(dout, "max_capacitance", w),
               leakage_uw=_scalar(text, "cell_leakage_power", w),
               min_period=_scalar(clk, "min_period", w),
               min_high=_scalar(clk, "min_pulse_width_high", w),
               min_low=_scalar(clk, "min_pulse_width_low", w),
               cap_pf={"clk": _scalar(clk, "capacitance", w)})
    lib["energy_pj"] = {
        kind: float(_need(rf'when : "{re.escape(when)}" ;\s*rise_power \(scalar\) {{ values '
                          rf'\("([-\d.]+)"\)', clk, f"{w} {kind} energy").group(1))
        for kind, when in (("read", "CE & !WE"), ("write", "CE & WE"))}
    for g in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        lib[g] = _table(dout, g, w)
        if len(lib[g]) != len(slews) or any(len(r) != len(loads) for r in lib[g]):
            raise ViewError(f"{w} {g}: not {len(slews)} x {len(loads)}")
    for cls, pin in CLASSES:
        if pin not in text:
            raise ViewError(f"{w}: no {pin}")
        body = text.split(pin)[1]
        lib["cap_pf"][cls] = _scalar(body, "capacitance", w)
        for kind in ("setup", "hold"):
            arc = _need(rf"timing_type : {kind}_rising ;(.*?)\n      }}", body,
                        f"{w} {pin} {kind}", re.S).group(1)
            lib.setdefault(kind, {})[cls] = {
                e: _table(arc, f"{e}_constraint", f"{w} {pin} {kind}")[0][0]
                for e in ("rise", "fall")}
    return lib


def march_entry(lib: dict, group: str) -> float:
    """A table's entry at the march's CLK edge (20-80 % slew) and DOUT load."""
    try:
        i = next(k for k, s in enumerate(lib["slews"]) if abs(s - EDGE_NS * SLEW_OF_RAMP) < 1e-4)
        j = next(k for k, c in enumerate(lib["loads"]) if abs(c - LOAD_FF / 1000) < 1e-6)
    except StopIteration:
        raise ViewError("the tables have no entry at the march's CLK edge and load") from None
    return lib[group][i][j]


def _num(text: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise ViewError(f"{what}: {text!r} is not a number") from None


def read_datasheet(path: Path) -> dict:
    """The datasheet's per-corner timing table, input capacitance, and every access time it
    reports (the access-over-corners table, the access_time margin row), per corner."""
    text = _read(path)
    body = _need(r"## Timing and power per corner\n(.*?)\n## ", text, f"{path.name} timing",
                 re.S).group(1)
    rows = {}
    for ln in body.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) == 8 and re.fullmatch(r"[a-z]{2}_[\d.]+V_-?\d+C", c[0]):
            pair = lambda s, n: [_num(x, f"{path.name} {c[0]}") for x in s.split(" / ")][:n]
            rows[c[0]] = dict(rise_fall=pair(c[1], 2), setup=pair(c[2], 4), hold=pair(c[3], 4),
                              high_low=pair(c[4], 2), min_period=_num(c[5], path.name),
                              leakage_uw=_num(c[6].split(",")[0], path.name))
    if not rows:
        raise ViewError(f"{path.name}: no row in the timing table")
    cap = _need(r"Input capacitance at (\S+): (.*)", body, f"{path.name} input capacitance")
    caps = {k.lower(): _num(v, path.name) for k, v in re.findall(r"(\w+) ([\d.]+) fF",
                                                                   cap.group(2))}
    access: dict = {}
    sec = re.search(r"## Access time over corners\n(.*?)(\n## |\Z)", text, re.S)
    for ln in (sec.group(1).splitlines() if sec else []):
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) >= 3 and re.fullmatch(r"[a-z]{2}_[\d.]+V_-?\d+C", c[0]):
            access.setdefault(c[0], []).append(_num(c[2], f"{path.name} access {c[0]}"))
    m = re.search(r"^\| access_time \| ([\d.]+) ns \|[^|]*\|[^|]*\| (\S+) ", text, re.M)
    if m:
        access.setdefault(m.group(2), []).append(float(m.group(1)))
    return dict(rows=rows, cap_corner=cap.group(1), cap_ff=caps, access=access)


def read_verilog(path: Path) -> float:
    return float(_need(r"parameter real T_ACCESS = ([\d.]+);", _read(path),
                       f"{path.name} T_ACCESS").group(1))


def read_sdc(path: Path) -> tuple[float, dict]:
    """The example's clock period and the minimum periods its comment quotes:
    {bank name: {corner: ns}}."""
    text = _read(path)
    period = float(_need(r"^set clk_period ([\d.]+)", text, f"{path.name} clk_period",
                         re.M).group(1))
    quoted = {}
    for name, figs in re.findall(r"^# (zalvo_sram_\w+) min_period: (.*)$", text, re.M):
        quoted[name] = {c: float(v) for c, v in re.findall(r"(\S+) ([\d.]+) ns", figs)}
    return period, quoted


def disagreements(bank: Bank, macro: Path, sdc: Path, access_limit_ns: float) -> list[str]:
    """Every pair of committed figures of one quantity that differ, as one line each."""
    out = []
    ds = read_datasheet(macro / f"{bank.name}_datasheet.md")
    t_access = read_verilog(macro / f"{bank.name}.v")
    period, quoted = read_sdc(sdc)
    libs = {c: read_liberty(macro / liberty.file_name(bank, c)) for c in ds["rows"]}
    worst = 0.0
    for c, lib in libs.items():
        row = ds["rows"][c]
        acc = {e: march_entry(lib, f"cell_{e}") for e in ("rise", "fall")}
        worst = max(worst, *acc.values())
        for k, e in enumerate(("rise", "fall")):
            if abs(row["rise_fall"][k] - acc[e]) > 0.005 + 1e-9:
                out.append(f"{c}: clock-to-DOUT {e}: datasheet {row['rise_fall'][k]} ns, "
                           f"Liberty cell_{e} {acc[e]:.4f} ns")
        for a in sorted(set(ds["access"].get(c, []))):
            if max(acc.values()) < a * (1 - BENCH_AGREEMENT) - 0.005:
                out.append(f"{c}: the datasheet reports an access of {a} ns, the Liberty "
                           f"{max(acc.values()):.4f} ns (faster)")
        for key, name in (("min_period", "min_period"), ("high_low", "min_pulse_width")):
            got = [row[key]] if key == "min_period" else row[key]
            want = [lib["min_period"]] if key == "min_period" else [lib["min_high"], lib["min_low"]]
            if any(abs(g - w) > 0.005 + 1e-9 for g, w in zip(got, want)):
                out.append(f"{c}: {name}: datasheet {got}, Liberty {want}")
        if c in quoted.get(bank.name, {}) and abs(quoted[bank.name][c] - lib["min_period"]) > 0.005 + 1e-9:
            out.append(f"{c}: the SDC quotes min_period {quoted[bank.name][c]} ns, the Liberty "
                       f"{lib['min_period']:.4f} ns")
        if period < lib["min_period"]:
            out.append(f"{c}: the SDC clocks the example at {period} ns, under the Liberty's "
                       f"min_period {lib['min_period']:.4f} ns")
        for k, (cls, _) in enumerate(CLASSES):
            for kind in ("setup", "hold"):
                want = max(lib[kind][cls].values())
                if abs(row[kind][k] - want) > 0.005 + 1e-9:
                    out.append(f"{c}: {kind} {cls.upper()}: datasheet {row[kind][k]} ns, the "
                               f"Liberty's larger edge {want:.4f} ns")
        if abs(row["leakage_uw"] - lib["leakage_uw"]) > 0.00005 + 1e-9:
            out.append(f"{c}: leakage: datasheet {row['leakage_uw']} uW, Liberty "
                       f"{lib['leakage_uw']} uW")
        cap = lib["max_cap_pf"]
        tr = max(load_at_value(lib["loads"], r, cap) for g in ("rise_transition", "fall_transition")
                 for r in lib[g])
        dl = max(load_at_value(lib["loads"], lib[g][0], cap) for g in ("cell_rise", "cell_fall"))
        if tr > lib["max_transition"] + 1e-4:
            out.append(f"{c}: at max_capacitance {cap * 1000:.1f} fF the DOUT transition is "
                       f"{tr:.3f} ns, above default_max_transition {lib['max_transition']} ns")
        if dl > access_limit_ns + 1e-4 and cap > lib["loads"][0] + 1e-9:
            out.append(f"{c}: at max_capacitance {cap * 1000:.1f} fF clock-to-DOUT is {dl:.3f} "
                       f"ns, above the {access_limit_ns} ns limit")
    if ds["cap_corner"] in libs:
        lib = libs[ds["cap_corner"]]
        for cls, ff in ds["cap_ff"].items():
            if cls not in lib["cap_pf"] or abs(ff - lib["cap_pf"][cls] * 1000) > 0.05 + 1e-9:
                out.append(f"{ds['cap_corner']}: {cls.upper()} capacitance: datasheet {ff} fF, "
                           f"Liberty {lib['cap_pf'].get(cls)}")
    else:
        out.append(f"input capacitance quoted at {ds['cap_corner']}, which has no Liberty")
    for c, got in sorted(ds["access"].items()):       # every corner the datasheet reports
        if t_access < max(got) - 0.005:
            out.append(f"{c}: Verilog T_ACCESS {t_access} ns is faster than the access "
                       f"{max(got)} ns the datasheet reports")
    if t_access < worst - 0.0005 - 1e-9:
        out.append(f"Verilog T_ACCESS {t_access} ns is faster than the slowest Liberty "
                   f"clock-to-DOUT {worst:.4f} ns")
    if bank.name not in quoted:
        out.append(f"the SDC quotes no min_period of {bank.name}")
    return out


def load_at_value(loads: list[float], row: list[float], load: float) -> float:
    """A table row's value at `load`, linear between its loads (the end values beyond them)."""
    if load <= loads[0]:
        return row[0]
    for j in range(1, len(loads)):
        if load <= loads[j]:
            f = (load - loads[j - 1]) / (loads[j] - loads[j - 1])
            return row[j - 1] + f * (row[j] - row[j - 1])
    return row[-1]
