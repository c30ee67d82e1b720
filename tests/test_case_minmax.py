"""Case c-minmax: worst values judged, reported or written to Liberty, on unequal inputs in both
orders, each answer worked by hand (the case's own figures), run against the product's
functions. A min written for a max (or the better edge for the worse) fails here. No
simulation: the hold-SNM bench runs with its ngspice runner replaced by the case's curves."""
import json
from pathlib import Path

import numpy as np
import pytest

from conftest import committed_macros
from zalvo.benches import bitcell, butterfly, timing
from zalvo.corners import parse
from zalvo.description import Bank
from zalvo.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
TT = parse("tt_3.3V_27C")


def _steps(at_a: float, at_b: float, vdd: float = 1.0, n: int = 2001):
    """Two ideal inverters of the case: 1 V below their step, 0 V above."""
    x = np.linspace(0.0, vdd, n)
    return x, np.where(x < at_a, vdd, 0.0), np.where(x < at_b, vdd, 0.0)


@pytest.mark.parametrize("order", [1, 2])
def test_hold_snm_is_the_smaller_lobe(order):
    """Inverter A steps at 0.3 V, B at 0.6 V (VDD 1 V, 2001 points): lobes of 0.3 and 0.6 V;
    hold SNM 0.3 V within one sweep step, whichever curve comes first."""
    x, a, b = _steps(0.3, 0.6)
    if order == 2:
        a, b = b, a
    assert sorted(butterfly.lobes(x, a, b)) == pytest.approx([0.3, 0.6], abs=5e-4)
    assert butterfly.hold_snm(x, a, b) == pytest.approx(0.3, abs=5e-4)


@pytest.mark.parametrize("order", [1, 2])
def test_the_hold_snm_bench_reports_the_smaller_lobe(monkeypatch, order, tmp_path):
    """The bench's own figure (the row hold_snm and its lobes) from the same curves."""
    x, a, b = _steps(0.3, 0.6)
    if order == 2:
        a, b = b, a
    monkeypatch.setattr(bitcell, "run_many",
                        lambda decks, build=None: [dict(vin=x, outa_0=a, outb_0=b)] * len(decks))
    out = bitcell.hold_snm_bench(bitcell.CellUnderTest(Bank(), build=tmp_path), [TT])
    fig, = out.figures
    assert fig.detail["snm_v"] == pytest.approx(0.3, abs=5e-4)
    assert fig.value == pytest.approx(100 * 0.3 / TT.vdd, abs=0.05)


def _record(setup: tuple, hold: tuple) -> dict:
    """One corner's record as the datasheet's timing table reads it, ADDR unequal, the other
    classes 0."""
    ch = json.loads((ROOT / "macros" / "zalvo_sram_16x16" / "characterization.json")
                    .read_text())["corners"][TT.name]
    for kind, (r, f) in (("setup", setup), ("hold", hold)):
        ch[kind] = {c: {"rise": 0.0, "fall": 0.0} for c in ("addr", "din", "we", "ce")}
        ch[kind]["addr"] = {"rise": r, "fall": f}
    return ch


@pytest.mark.parametrize("setup,hold", [((-0.31, -0.45), (0.33, 0.47)),
                                        ((-0.45, -0.31), (0.47, 0.33))])
def test_datasheet_columns_hold_for_both_edges(setup, hold):
    """Setup -0.31 / -0.45 and hold 0.33 / 0.47 ns: the columns give -0.31 and 0.47 in both
    orders (the requirement that holds for both edges, the larger)."""
    row = next(l for l in datasheet.timing_section({TT.name: _record(setup, hold)})
               if l.startswith(f"| {TT.name} |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[2].split(" / ")[0] == "-0.31" and cells[3].split(" / ")[0] == "0.47", row


@pytest.mark.parametrize("order", [1, 2])
def test_max_capacitance_takes_the_worse_edge(order):
    """Delays 14/18/22 ns (rise) and 13/16/25 ns (fall) at 10/50/150 fF against 20 ns: 78.57 fF
    in both orders (the better edge would give 150 fF)."""
    rise, fall = (14, 18, 22), (13, 16, 25)
    if order == 2:
        rise, fall = fall, rise
    lut = dict(clk_ramp_ns=[0.2, 1.0, 3.0], load_ff=[10.0, 50.0, 150.0],
               delay_rise=[list(rise)] * 3, delay_fall=[list(fall)] * 3,
               slew_rise=[[0.5, 0.6, 0.7]] * 3, slew_fall=[[0.5, 0.6, 0.7]] * 3)
    assert timing.max_load_ff({"c": dict(dout_table=lut)}, 20.0) == pytest.approx(78.5714, abs=1e-3)


@pytest.mark.parametrize("size", list(committed_macros()))
def test_committed_datasheet_columns_are_the_characterization(size):
    """The committed datasheet's setup and hold columns, per corner and class: the larger of
    the committed characterization's rise and fall figures."""
    bank = committed_macros()[size]
    macro = ROOT / "macros" / bank.name
    char = json.loads((macro / "characterization.json").read_text())["corners"]
    text = (macro / f"{bank.name}_datasheet.md").read_text()
    for corner, ch in char.items():
        row = next(l for l in text.splitlines() if l.startswith(f"| {corner} |") and "/" in l)
        cells = [c.strip() for c in row.strip("|").split("|")]
        for col, kind in ((2, "setup"), (3, "hold")):
            got = [float(v) for v in cells[col].split(" / ")]
            want = [max(ch[kind][c].values()) for c in ("addr", "din", "we", "ce")]
            assert got == pytest.approx(want, abs=0.005 + 1e-9), (corner, kind, got, want)


# the other worst values the views carry, on unequal inputs in both orders

def _char(access: dict) -> dict:
    """Records whose clock-to-DOUT (table at the march point, rise / fall) and march access
    are given per corner."""
    out = {}
    for corner, (rise, fall, march) in access.items():
        lut = dict(clk_ramp_ns=[0.2, 1.0, 3.0], load_ff=[10.0, 50.0, 150.0],
                   delay_rise=[[0, rise, 0]] * 3, delay_fall=[[0, fall, 0]] * 3)
        out[corner] = dict(dout_table=lut, access_ns=march)
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_t_access_is_the_slowest_of_corners_edges_and_benches(order):
    cases = [({"a": (5.0, 6.0, 5.5), "b": (9.0, 8.0, 8.9)}, 9.0),     # b's rise
             ({"a": (5.0, 6.0, 5.5), "b": (8.0, 9.0, 8.9)}, 9.0),     # b's fall
             ({"a": (5.0, 6.0, 9.5), "b": (8.0, 9.0, 8.9)}, 9.5)]     # a's march
    for access, want in cases:
        char = _char(dict(list(access.items())[::order]))
        assert timing.worst_access_ns(char) == want


@pytest.mark.parametrize("order", [1, -1])
def test_clock_limits_take_the_largest_setup(order):
    """CLK low lasts the largest setup of any class and edge (here 2.0 ns, over the pulse
    recovery of 1.0 ns)."""
    setups = [("addr", {"rise": 2.0, "fall": -0.5}), ("din", {"rise": 0.1, "fall": 1.5})]
    ch = dict(setup=dict(setups[::order]), pulse_recovery_ns=1.0, pulse_ns=10.0,
              access_end_ns=20.0, rbl_recovery_ns=2.0)
    timing.clock_limits(ch)
    assert ch["min_low_ns"] == 2.0 and ch["min_period_ns"] == 24.0


@pytest.mark.parametrize("order", [1, -1])
def test_march_edges_take_the_slowest_bit(order):
    from zalvo.benches import bank as B
    delays = [dict(name=f"acc3_{i}", rise=i % 2) for i in range(4)][::order]
    values = {"acc3_0": 5e-9, "acc3_1": 6e-9, "acc3_2": 7e-9, "acc3_3": 4e-9,
              "tr3_0": 1e-9, "tr3_1": 3e-9, "tr3_2": 2e-9, "tr3_3": 0.5e-9}
    got = B.edge_figures(delays, values)
    assert got == pytest.approx(dict(delay_rise_ns=6.0, slew_rise_ns=3.0,
                                     delay_fall_ns=7.0, slew_fall_ns=2.0))


@pytest.mark.parametrize("order", [1, -1])
def test_spec_row_takes_its_worst_corner(order):
    """A `le` row (access_time: two extractions at its corner) takes the largest figure, a `ge`
    row (hold_snm, two corners) the smallest, whichever comes first."""
    from zalvo import spec
    from zalvo.results import Figure
    rows = {r.id: r for r in spec.load_table()}
    acc = rows["access_time"]
    figs = [Figure("access_time", acc.corners[0], v, acc.view, detail=dict(rc=rc))
            for v, rc in ((14.9, False), (16.7, True))]
    st, = spec.evaluate([acc], figs[::order])
    assert st.value == 16.7
    snm = rows["hold_snm"]
    corners = [c for c, k in snm.required() if k == "nominal"][:2]
    figs = [Figure("hold_snm", c, v, snm.view or "schematic") for c, v in zip(corners, (20.0, 30.0))]
    st, = spec.evaluate([snm], figs[::order])
    assert st.value == 20.0
