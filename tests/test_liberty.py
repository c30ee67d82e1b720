"""The table Liberty against the characterization it was written from: the NLDM axes and values,
the clock-to-DOUT table against the march's own figure, max_capacitance against the access-time
limit, supplies and access energy; OpenSTA reads every file without a warning and times DOUT from
the tables. About 5 s."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from conftest import committed_macros
from zalvo.benches import setup_hold, timing
from zalvo.description import Bank
from zalvo.generate import read_char
from zalvo.spec import load_table
from zalvo.views import liberty

ROOT = Path(__file__).resolve().parents[1]
BANKS = committed_macros()
CHAR = {size: read_char(ROOT / "macros" / b.name)["corners"]
        for size, b in BANKS.items()}
CASES = [(size, corner) for size, ch in CHAR.items() for corner in ch]


def _flat(rows) -> list[float]:
    return [v for r in rows for v in r]


def _lib(size: str, corner: str) -> str:
    bank = BANKS[size]
    return (ROOT / "macros" / bank.name / liberty.file_name(bank, corner)).read_text()


def _values(text: str, group: str) -> list[list[float]]:
    m = re.search(rf"{group} \(\w+\) {{\s*values \((.*?)\) ;", text, re.S)
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))]


def _index(text: str, template: str, n: int) -> list[float]:
    body = text.split(f"lu_table_template ({template})")[1].split("}")[0]
    return [float(x) for x in re.search(rf'index_{n} \("([^"]*)"\)', body).group(1).split(",")]


@pytest.mark.parametrize("size,corner", CASES)
def test_dout_tables_are_the_measured_ones(size, corner):
    ch, text = CHAR[size][corner], _lib(size, corner)
    lut = ch["dout_table"]
    assert _index(text, liberty.DELAY_T, 1) == pytest.approx(
        [r * timing.SLEW_OF_RAMP for r in lut["clk_ramp_ns"]], abs=1e-4)
    assert _index(text, liberty.DELAY_T, 2) == pytest.approx(
        [c / 1000 for c in lut["load_ff"]], abs=1e-4)
    dout = text.split("bus (DOUT)")[1]
    for group, key in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
                       ("rise_transition", "slew_rise"), ("fall_transition", "slew_fall")):
        assert _flat(_values(dout, group)) == pytest.approx(_flat(lut[key]), abs=1e-4), group
    # physics: more load, later and slower DOUT, at every CLK slew
    for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        for row in lut[key]:
            assert row == sorted(row), (key, row)


@pytest.mark.parametrize("size,corner", CASES)
def test_table_agrees_with_the_march(size, corner):
    """Two benches, one bank: the table deck at the march's CLK edge and load (0.2 ns, 50 fF)
    against the full march's rise and fall delays, within 1 % (they agree within 0.4 %; rise and
    fall differ by 2-4 %, so swapped edges fail)."""
    ch = CHAR[size][corner]
    got = timing.clk_to_dout_ns(ch)
    assert got["rise"] == pytest.approx(ch["rise_ns"], rel=0.01)
    assert got["fall"] == pytest.approx(ch["fall_ns"], rel=0.01)


@pytest.mark.parametrize("size", list(BANKS))
def test_max_capacitance_meets_the_access_and_transition_limits(size):
    limit = next(r for r in load_table() if r.id == "access_time").limit
    cap = {c: ch["max_load_ff"] for c, ch in CHAR[size].items()}
    assert len(set(cap.values())) == 1
    cmax = next(iter(cap.values()))
    assert cmax == timing.max_capacitance_ff(CHAR[size], limit)
    assert timing.max_load_ff(CHAR[size], limit) - 0.1 < cmax <= timing.max_load_ff(CHAR[size], limit)
    for corner, ch in CHAR[size].items():
        text = _lib(size, corner).split("bus (DOUT)")[1]
        assert f"max_capacitance : {cmax / 1000:.5f} ;" in text
        lut = ch["dout_table"]
        # at max_capacitance the slowest DOUT edge (march CLK edge) is within the limit
        loads = lut["load_ff"]
        worst = [max(lut["delay_rise"][0][k], lut["delay_fall"][0][k]) for k in range(len(loads))]
        if worst[0] > limit:
            # a bank that misses the limit at every load (the 64x32, docs/variants.md): the
            # smallest load measured, and the access row fails in `zalvo spec`
            assert cmax == loads[0]
            continue
        k = max(n for n, c in enumerate(loads) if c <= cmax)
        if k + 1 < len(loads):
            f = (cmax - loads[k]) / (loads[k + 1] - loads[k])
            assert worst[k] + f * (worst[k + 1] - worst[k]) <= limit + 1e-6
            # and every DOUT transition (any CLK slew, edge) within the library's max transition
            for key in ("slew_rise", "slew_fall"):
                for row in lut[key]:
                    assert row[k] + f * (row[k + 1] - row[k]) <= timing.max_transition_ns(ch) + 1e-9


@pytest.mark.parametrize("size,corner", CASES)
def test_supplies_energy_and_constraints(size, corner):
    ch, text = CHAR[size][corner], _lib(size, corner)
    assert f"voltage_map (VDD, {ch['corner']['vdd']}) ;" in text and "voltage_map (VSS, 0.0) ;" in text
    assert "pg_type : primary_power" in text and "pg_type : primary_ground" in text
    for pin in ("pin (CLK)", "pin (CE)", "pin (WE)", "bus (ADDR)", "bus (DIN)", "bus (DOUT)"):
        body = text.split(pin)[1].split("timing ()")[0]
        assert "related_power_pin : VDD ;" in body and "related_ground_pin : VSS ;" in body, pin
    clk = text.split("pin (CLK)")[1].split("pin (CE)")[0]
    for when, key in (("CE & !WE", "read_energy_pj"), ("CE & WE", "write_energy_pj")):
        e = float(re.search(rf'when : "{re.escape(when)}" ;\s*rise_power \(scalar\) {{ values '
                            rf'\("([\d.]+)"\)', clk).group(1))
        assert e == pytest.approx(ch[key], abs=1e-4) and e > 0, when


@pytest.mark.parametrize("size,corner", CASES)
def test_constraint_tables_are_the_measured_ones(size, corner):
    """Setup and hold of every input class: the Liberty's data slew x CLK slew tables are the
    bench's grid, and its corner at the march's edges is the scalar figure of the same bench."""
    ch, text = CHAR[size][corner], _lib(size, corner)
    assert _index(text, liberty.CONSTRAINT_T, 1) == pytest.approx(
        [r * timing.SLEW_OF_RAMP for r in ch["data_ramp_ns"]], abs=1e-4)
    assert _index(text, liberty.CONSTRAINT_T, 2) == pytest.approx(
        [r * timing.SLEW_OF_RAMP for r in ch["setup_clk_ramp_ns"]], abs=1e-4)
    assert len(ch["data_ramp_ns"]) == len(ch["setup_clk_ramp_ns"]) == 3
    for pin, cls in (("pin (CE)", "ce"), ("pin (WE)", "we"), ("bus (ADDR)", "addr"),
                     ("bus (DIN)", "din")):
        body = text.split(pin)[1]
        for kind in ("setup", "hold"):
            arc = body.split(f"timing_type : {kind}_rising")[1].split("timing ()")[0]
            for edge in ("rise", "fall"):
                tab = ch[f"{kind}_table"][cls][edge]
                assert _flat(_values(arc, f"{edge}_constraint")) == pytest.approx(
                    _flat(tab), abs=1e-4), (pin, kind, edge)
                assert tab[0][0] == ch[kind][cls][edge]
        _window_holds_the_latch_instant(ch, cls, pin)


@pytest.mark.parametrize("size,corner", [c for c in CASES if "window_tests" in CHAR[c[0]][c[1]]])
def test_setup_hold_judged_on_every_path(size, corner):
    """A record judged on the bank holds every test of every path (setup_hold.class_tests: each
    address bit alone too, case c-addr-onebit) with a figure at every entry of its tables."""
    tests = CHAR[size][corner]["window_tests"]
    assert set(tests) == set(setup_hold.class_tests(BANKS[size]))
    missing = {t: sum(v is None for k in tab.values() for e in k.values() for v in _flat(e))
               for t, tab in tests.items()}
    assert not {t: n for t, n in missing.items() if n}, "entries not judged"


@pytest.mark.parametrize("size,corner", CASES)
def test_the_header_says_where_setup_hold_was_not_judged(size, corner):
    """The Liberty's header names setup/hold entries of a test not judged (a record made with
    the tests of one address bit at the smallest slews only), and only then."""
    ch = CHAR[size][corner]
    partial = None in [v for tab in ch.get("window_tests", {}).values() for k in tab.values()
                       for e in k.values() for v in _flat(e)]
    assert ("NOT judged at every slew" in _lib(size, corner)) == partial


def _window_holds_the_latch_instant(ch: dict, cls: str, pin: str) -> None:
    """Setup and hold of one data transition, at every grid point. A record judged on the bank
    (window_tests): each entry is the strictest of the class's tests, and the window is not
    negative (no transition is both taken and not taken: setup + hold >= 0 within the two
    bisections' tolerance), the anchor entries of its every-pin tests are bisections, and so is
    the class's anchor entry (a bisection of the test that sets it). A record of the latch's
    instant alone (not judged on the bank; the list of what is not built names it): the two
    meet, each bisection within a tolerance above the instant."""
    tol = setup_hold.TOL_NS + 1e-4
    if "window_tests" not in ch:
        for edge in ("rise", "fall"):
            for sr, hr in zip(ch["setup_table"][cls][edge], ch["hold_table"][cls][edge]):
                for s, h in zip(sr, hr):
                    assert 0 < s + h <= 2 * tol, (pin, edge, s, h)
        return
    mine = {t: v for t, v in ch["window_tests"].items() if setup_hold.class_of(t) == cls}
    assert mine, (pin, "no window test")
    assert setup_hold.class_tables(mine)["setup_table"][cls] == ch["setup_table"][cls]
    assert setup_hold.class_tables(mine)["hold_table"][cls] == ch["hold_table"][cls]
    searched = ch["window_searched"]
    for k in ("setup", "hold"):
        for e in ("rise", "fall"):
            # the anchor (grid point 0, 0: the scalars of the datasheet) is a bisection
            assert all(searched[t][k][e][0][0] == 1 for t in mine if t in setup_hold.TESTS)
            assert any(searched[t][k][e][0][0] == 1 and mine[t][k][e][0][0] == ch[k][cls][e]
                       for t in mine), (pin, k, e)
    for name, t in mine.items():
        for edge in ("rise", "fall"):
            for sr, hr in zip(t["setup"][edge], t["hold"][edge]):
                for s, h in zip(sr, hr):
                    # an entry not judged (None) is the completeness check's (above)
                    assert s is None or h is None or s + h >= -2 * tol, (pin, edge, s, h)


def test_constraint_tables_on_a_grid(tmp_path):
    """A characterization record with a 2 x 3 setup/hold grid writes tables on that grid (the
    writer is a function of the record; the benches' grid is a constant of timing.py)."""
    ch = json.loads(json.dumps(CHAR["16x16"]["tt_3.3V_27C"]))
    ch["data_ramp_ns"], ch["setup_clk_ramp_ns"] = [0.2, 2.0], [0.2, 1.0, 3.0]
    for kind in ("setup", "hold"):
        ch[f"{kind}_table"] = {cls: {e: [[v + 0.1 * (i + j) for j in range(3)] for i in range(2)]
                                     for e, v in d.items()} for cls, d in ch[kind].items()}
    text = liberty.write(Bank(), "tt_3.3V_27C", ch, tmp_path).read_text()
    assert _index(text, liberty.CONSTRAINT_T, 1) == pytest.approx([0.12, 1.2])
    assert _index(text, liberty.CONSTRAINT_T, 2) == pytest.approx([0.12, 0.6, 1.8])
    din = text.split("bus (DIN)")[1]
    assert _flat(_values(din, "rise_constraint")) == pytest.approx(
        _flat(ch["setup_table"]["din"]["rise"]), abs=1e-4)
    _sta_reads(tmp_path / liberty.file_name(Bank(), "tt_3.3V_27C"), tmp_path)


def _sta_reads(lib: Path, tmp: Path) -> str:
    script = tmp / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells: [llength [get_lib_cells */*]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "cells: 1" in out, out
    assert not re.search(r"\b(Error|Warning)\b", out, re.I), out
    return out


@pytest.mark.parametrize("size", list(BANKS))
def test_opensta_times_dout_from_the_table(size, tmp_path):
    """OpenSTA reads each file without a warning, and its CLK -> DOUT delay at the table's own
    point (CLK slew and load of the middle entry) is the table's value."""
    bank = BANKS[size]
    for corner, ch in CHAR[size].items():
        lib = ROOT / "macros" / bank.name / liberty.file_name(bank, corner)
        _sta_reads(lib, tmp_path)
        lut = ch["dout_table"]
        slew = lut["clk_ramp_ns"][1] * timing.SLEW_OF_RAMP
        load = lut["load_ff"][1] / 1000
        v = (tmp_path / "top.v")
        v.write_text(f"module top (clk, d);\ninput clk;\noutput [{bank.bits - 1}:0] d;\n"
                     f"{bank.name} u (.CLK(clk), .DOUT(d));\nendmodule\n")
        (tmp_path / "t.tcl").write_text(
            f"read_liberty {lib}\nread_verilog {v}\nlink_design top\n"
            f"create_clock -name clk -period 100 [get_ports clk]\n"
            f"set_clock_transition {slew} [get_clocks clk]\nset_load {load} [get_ports d*]\n"
            f"set_output_delay 0 -clock clk [get_ports d*]\n"
            "report_checks -to [get_ports {d[0]}] -format full -digits 4\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                           capture_output=True, text=True, timeout=120)
        out = r.stdout + r.stderr
        m = re.search(r"(\d+\.\d+)\s+(\d+\.\d+)\s+[v^]\s+u/DOUT\[0\]", out)
        assert m, out
        worst = max(lut["delay_rise"][1][1], lut["delay_fall"][1][1])
        best = min(lut["delay_rise"][1][1], lut["delay_fall"][1][1])
        assert best - 1e-3 <= float(m.group(1)) <= worst + 1e-3, out


def _lut(delay_rise, delay_fall, slew=(0.5, 0.6, 0.7), slew_rows=None):
    rows = slew_rows or [list(slew)] * 3
    return dict(clk_ramp_ns=[0.2, 1.0, 3.0], load_ff=[10.0, 50.0, 150.0],
                delay_rise=[list(delay_rise)] * 3, delay_fall=[list(delay_fall)] * 3,
                slew_rise=[list(r) for r in rows], slew_fall=[list(r) for r in rows])


def test_max_load_where_the_transition_decides():
    """max_load_ff when the library's max transition is reached before the access limit (the
    worse-edge case of the access limit is case c-minmax, tests/test_case_minmax.py)."""
    # the library's max transition (1.8 ns: the largest CLK slew) decides when it is reached at
    # a smaller load: one corner, one CLK slew row, one edge, 1.5 -> 2.5 ns from 50 to 150 fF
    rows = [[0.5, 0.6, 0.7], [0.5, 1.5, 2.5], [0.5, 0.6, 0.7]]
    ok = dict(dout_table=_lut((5, 6, 7), (5, 6, 8)))
    steep = dict(dout_table=dict(_lut((5, 6, 7), (5, 6, 8)), slew_fall=rows))
    for chars in ({"a": ok, "b": steep}, {"b": steep, "a": ok}):
        assert timing.max_load_ff(chars, 20.0) == pytest.approx(80.0, abs=1e-6)
    both = dict(dout_table=dict(_lut((14, 18, 22), (13, 16, 25)), slew_rise=rows))
    assert timing.max_load_ff({"a": both}, 20.0) == pytest.approx(78.5714, abs=1e-3)
    assert timing.max_load_ff({"a": ok}, 20.0) == 150.0
    assert timing.max_load_ff({"a": dict(dout_table=_lut((21, 22, 23), (5, 6, 7)))}, 20.0) == 10.0


def test_min_period_takes_the_longer_of_its_terms():
    """clock_limits: the access (end, RBL recovery, setup) against CLK high + the write stagger
    + CLK low; each term decides once, whichever is entered first."""
    base = dict(setup={"addr": {"rise": 0.3, "fall": -0.2}}, pulse_recovery_ns=1.0,
                pulse_ns=10.0, access_end_ns=20.0, rbl_recovery_ns=2.0)
    for stagger, want in ((5.0, 10.0 + 5.0 + 1.0), (20.0, 31.0), (0.0, 22.3)):
        for order in (1, -1):
            ch = dict(list(dict(base, stagger_ns=stagger).items())[::order])
            timing.clock_limits(ch)
            assert ch["min_low_ns"] == 1.0
            assert ch["min_period_ns"] == pytest.approx(max(want, 22.3)), (stagger, order)
