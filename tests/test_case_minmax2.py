"""Case c-minmax2: the worst values the benches judge, report or write to Liberty, on unequal
inputs, each answer worked by hand (tests/cases/c-minmax2/case.json, a copy of the case as given),
fed to the product's own functions in the order given and reversed, and for a pick between two
inputs with the two swapped. Each answer must hold and must not be what the better end gives.
Where a bench is cheap to drive without ngspice (its runner replaced by the case's figures), its
own figure is checked too. No simulation."""
import json
from pathlib import Path

import pytest

from zalvo.benches import bank as B
from zalvo.benches import bitcell, bounce, glitch, sense, timing
from zalvo.corners import parse
from zalvo.description import Bank
from zalvo.ngspice import Result

CASE = Path(__file__).parent / "cases" / "c-minmax2" / "case.json"
CASES = json.loads(CASE.read_text())["cases"]
# the case's answers carry three or four decimals; its better ends are 0.08 or more away
TOL = 1e-3
TT, SS, FF = parse("tt_3.3V_27C"), parse("ss_2.0V_125C"), parse("ff_3.6V_-40C")


def _case(figure: str) -> dict:
    return next(c for c in CASES if c["figure"].startswith(figure))


def _is(got: float, want: float, better: float) -> None:
    assert abs(want - better) > 2 * TOL
    assert got == pytest.approx(want, abs=TOL), (got, want)
    assert got != pytest.approx(better, abs=TOL), (got, "the better end")


def _runner(monkeypatch, module, values: dict) -> None:
    """The module's ngspice runner replaced: every deck reads `values`."""
    monkeypatch.setattr(module, "run_many",
                        lambda decks, build=None: [Result(d.name, dict(values)) for d in decks])


# each figure of the case is checked below, under the name it starts with
FIGURES = ("read_swing", "Monte Carlo", "access_time", "rwl_disturb", "cell leakage",
           "bank standby", "clock-to-DOUT table entry", "ground_bounce of one cycle",
           "ground_bounce of a run", "vdd_droop of one cycle", "glitch envelope")


def test_every_figure_of_the_case_is_checked():
    assert sorted(next(f for f in FIGURES if c["figure"].startswith(f)) for c in CASES) \
        == sorted(FIGURES)


# ---------------------------------------------------------------- the bank march

@pytest.mark.parametrize("o1,o0", [(1, 1), (-1, -1), (1, -1), (-1, 1)])
def test_read_swing_is_the_worst_pair_of_bits(o1, o0):
    c = _case("read_swing")
    ones, zeros = c["inputs"]["rbl_read1_v"][::o1], c["inputs"]["rbl_read0_v"][::o0]
    _is(B.read_swing_mv(ones, zeros), c["answer_mv"], c["better_end_mv"])
    assert B.rbl_worst_levels(ones, zeros) == (1.70, 0.30)


@pytest.mark.parametrize("order", [1, -1])
def test_access_is_the_slowest_bit(order):
    c = _case("access_time")
    per_bit = [t * 1e-9 for t in c["inputs"]["per_bit_clk_to_dout_ns"][::order]]
    _is(B.access_ns(per_bit), c["answer_ns"], c["better_end_ns"])


@pytest.mark.parametrize("order", [1, -1])
def test_the_march_reports_them(order):
    """The march's own figures (read_march) from a 16x16 short march whose bits read the case's
    levels and delays in turn, the first order or the reverse: read swing 1400 mV, access
    14.9 ns. Its sense margin, SAE at 10 ns against read-0 senses at 8.0 / 9.5 / 9.0 ns, is
    0.5 ns (the fastest sense would give 2.0)."""
    bank = Bank()
    p = B.plan(bank, B.march(bank, short=True), TT.vdd, B.clock_for(TT))
    sw, acc = _case("read_swing"), _case("access_time")
    ones, zeros = sw["inputs"]["rbl_read1_v"][::order], sw["inputs"]["rbl_read0_v"][::order]
    delays = acc["inputs"]["per_bit_clk_to_dout_ns"][::order]
    sout = [8.0, 9.5, 9.0][::order]
    v = {n: TT.vdd * bit for n, bit in p.expect.items()}
    for i, m in enumerate(p.delays):
        v[m["name"]] = delays[i % 3] * 1e-9
    k1 = k0 = 0
    for n, bit in p.rbl_read.items():
        if bit:
            v[n], k1 = ones[k1 % 3], k1 + 1
        else:
            v[n], v[f"tsout{n.split('_')[1]}"] = zeros[k0 % 3], sout[k0 % 3] * 1e-9
            k0 += 1
    v["tsae"] = 10e-9
    figs, bad = B.read_march(bank, TT, p, Result("march", v), "schematic", short=True)
    assert not bad
    f = {x.row: x for x in figs}
    _is(f["access_time"].value, acc["answer_ns"], acc["better_end_ns"])
    _is(f["read_swing"].value, sw["answer_mv"], sw["better_end_mv"])
    assert f["read_swing"].detail["rbl_read1_min_v"] == 1.70
    assert f["read_swing"].detail["rbl_read0_max_v"] == 0.30
    _is(f["access_time"].detail["sense_margin_ns"], 0.5, 2.0)


# ---------------------------------------------------------------- Monte Carlo rows

@pytest.mark.parametrize("order", [1, -1])
def test_mc_figure_is_mean_minus_three_sigma(order):
    c = _case("Monte Carlo")
    samples = c["inputs"]["samples_pct_vdd"][::order]
    st = bitcell.mc_stats(samples, "ge")
    assert st["mean"] == pytest.approx(c["answer"]["mean"], abs=TOL)
    assert st["sigma"] == pytest.approx(c["answer"]["sigma"], abs=TOL)     # n - 1
    _is(st["bound"], c["answer"]["bound"], c["better_end"]["bound"])
    _is(st["worst"], c["answer"]["worst_sample"], c["better_end"]["worst_sample"])
    # a `le` figure's worse end is the other one: the case's better end
    st = bitcell.mc_stats(samples, "le")
    _is(st["bound"], c["better_end"]["bound"], c["answer"]["bound"])
    _is(st["worst"], c["better_end"]["worst_sample"], c["answer"]["worst_sample"])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worse", [0, 1])
def test_mc_write_trip_bench_figure(monkeypatch, tmp_path, order, worse):
    """The write-trip Monte Carlo row's own figure (mc_bench): each sample's margin the worse of
    writing 0 and writing 1 (the other side 10 %VDD better), the case's samples at TT: 6.283."""
    c = _case("Monte Carlo")
    samples = c["inputs"]["samples_pct_vdd"][::order]
    v = {}
    for i, pct in enumerate(samples):
        for s in (0, 1):
            v[f"end{s}_{i}"] = -1.0                       # flipped
            v[f"wwl{s}_{i}"] = TT.vdd * (1 - (pct + (s != worse) * 10) / 100)
    _runner(monkeypatch, bitcell, v)
    out = bitcell.mc_bench(bitcell.CellUnderTest(Bank(), build=tmp_path), len(samples), 1, [],
                           [TT])
    fig, = out.figures
    assert (fig.row, fig.kind) == ("write_trip", "mc")
    _is(fig.value, c["answer"]["bound"], c["better_end"]["bound"])
    _is(fig.detail["worst"], c["answer"]["worst_sample"], c["better_end"]["worst_sample"])


@pytest.mark.parametrize("order", [1, -1])
def test_sense_margin_statistics(order):
    """The sense Monte Carlo's statistics (datasheet): the case's samples as margins and as
    accesses (ns); the margin's mean - 3 sigma and least sample, the access's greatest."""
    c = _case("Monte Carlo")
    s = [dict(margin_ns=x, dout_ns=x, k=i) for i, x in enumerate(c["inputs"]["samples_pct_vdd"])]
    st = sense.margin_stats(s[::order])
    _is(st["bound_ns"], c["answer"]["bound"], c["better_end"]["bound"])
    _is(st["min_ns"], c["answer"]["worst_sample"], c["better_end"]["worst_sample"])
    _is(st["dout_max_ns"], 40, 20)
    assert sense.worst_sample(s[::order]) == s[1]


# ---------------------------------------------------------------- the cell's other rows

@pytest.mark.parametrize("swap", [False, True])
def test_rwl_disturb_is_the_worse_stored_value(monkeypatch, tmp_path, swap):
    c = _case("rwl_disturb")
    i = c["inputs"]
    m1, m0 = i["min_separation_store1_v"], i["min_separation_store0_v"]
    if swap:
        m1, m0 = m0, m1
    assert SS.vdd == i["vdd_v"]
    value, kept = bitcell.rwl_disturb_pct(i["vdd_v"], m1, m0, 1.9, 1.8)
    assert kept
    _is(value, c["answer_pct_vdd"], c["better_end_pct_vdd"])
    # the bench's own figure, at SS 2.0 V
    _runner(monkeypatch, bitcell, dict(min1=m1, min0=m0, end1=1.9, end0=1.8))
    fig, = bitcell.read_disturb_bench(bitcell.CellUnderTest(Bank(), build=tmp_path), [SS]).figures
    _is(fig.value, c["answer_pct_vdd"], c["better_end_pct_vdd"])
    # a flipped cell: the smaller final separation, -0.4 V of 2.0 V (-20 %, not 50 %)
    e1, e0 = (-0.4, 1.0)[::-1 if swap else 1]
    _is(bitcell.rwl_disturb_pct(2.0, m1, m0, e1, e0)[0], -20.0, 50.0)


@pytest.mark.parametrize("swap", [False, True])
def test_cell_leakage_is_the_worse_state(monkeypatch, tmp_path, swap):
    c = _case("cell leakage")
    totals = {1: c["inputs"]["total_store1_pa"], 0: c["inputs"]["total_store0_pa"]}
    if swap:
        totals = {1: totals[0], 0: totals[1]}
    worse = 0 if swap else 1
    for t in (totals, dict(reversed(totals.items()))):
        assert bitcell.worse_state(t) == worse
        _is(t[bitcell.worse_state(t)], c["answer_pa"], c["better_end_pa"])
    # the bench's own figure: each state's current through its VDD path alone
    v = dict(q1=TT.vdd, q0=0.0, **{f"{p}{s}": 0.0 for p in ("iwbl", "iwblb", "irbl")
                                    for s in (1, 0)})
    v.update(ivdd1=totals[1] * 1e-12, ivdd0=totals[0] * 1e-12)
    _runner(monkeypatch, bitcell, v)
    fig, = bitcell.leakage_bench(bitcell.CellUnderTest(Bank(), build=tmp_path), [TT]).figures
    _is(fig.value, c["answer_pa"], c["better_end_pa"])
    assert fig.detail["worse_state"] == worse


# ---------------------------------------------------------------- the characterization

@pytest.mark.parametrize("swap", [False, True])
def test_bank_standby_is_the_worse_dout_state(swap):
    c = _case("bank standby")
    amps = {"DOUT=0": c["inputs"]["ileak_dout0_na"] * 1e-9,
            "DOUT=1": c["inputs"]["ileak_dout1_na"] * 1e-9}
    if swap:
        amps = {"DOUT=0": amps["DOUT=1"], "DOUT=1": amps["DOUT=0"]}
    bank = Bank()
    for a in (amps, dict(reversed(amps.items()))):
        got = timing.standby_leakage(a, FF.vdd, bank.words * bank.bits)
        _is(got["leakage_per_bit_pa"], c["answer_pa_per_bit"], c["better_end_pa_per_bit"])
        assert got["leakage_uw"] == pytest.approx(1.5e-9 * FF.vdd * 1e6)


@pytest.mark.parametrize("order,bits", [(1, 1), (-1, -1), (1, -1), (-1, 1)])
@pytest.mark.parametrize("rise", [1, 0])
def test_clock_to_dout_entry_is_the_slowest_bit(order, bits, rise):
    """Bits 0 and 3 share the table's first CLK ramp and load (10 fF) on read 3; the delays (and
    transitions of 1 and 2 ns) given to them in either order, the bits measured in either."""
    c = _case("clock-to-DOUT table entry")
    d0, d3 = c["inputs"]["bit_delays_ns"][::order]
    t0, t3 = (1.0, 2.0)[::order]
    _, ramps = timing.table_cycles(Bank())
    delays = [dict(name=f"acc3_{b}", rise=rise) for b in (0, 3)][::bits]
    res = {"acc3_0": d0 * 1e-9, "acc3_3": d3 * 1e-9, "tr3_0": t0 * 1e-9, "tr3_3": t3 * 1e-9}
    tab = timing.table_entries(delays, res, ramps)
    e = "rise" if rise else "fall"
    assert (timing.CLK_RAMPS_NS.index(ramps[3]), timing.LOADS_FF.index(timing.table_load(3))) \
        == (0, 0)
    _is(tab[f"delay_{e}"][0][0], c["answer_ns"], c["better_end_ns"])
    assert tab[f"slew_{e}"][0][0] == pytest.approx(2.0)


# ---------------------------------------------------------------- supply bounce

def _cycle(vdd, g, d, i=(0.0, 0.0)) -> dict:
    """One bounce cycle's measurements (V, A): ground max / min, VDD min / max, pin current."""
    v = {}
    for tag in ("", "i"):
        v.update({f"g{tag}max0": g[0], f"g{tag}min0": g[1], f"d{tag}min0": d[0],
                  f"d{tag}max0": d[1]})
    v.update(imax0=i[0], imin0=i[1], jmax0=i[0], jmin0=i[1])
    c, = bounce.cycle_figures(Result("bounce", v), [bounce.CycleInfo(0, "W", 0.0, 0.0, 1.0)],
                              vdd)
    return c


@pytest.mark.parametrize("mirror", [False, True])
def test_one_cycle_bounce_and_droop_take_the_larger_excursion(mirror):
    """The case's cycle, and its mirror (the larger excursion on the other side): 2.222 %."""
    g, d = _case("ground_bounce of one cycle"), _case("vdd_droop of one cycle")
    vdd = g["inputs"]["vdd_v"]
    gmax, gmin = g["inputs"]["vssi_max_v"], g["inputs"]["vssi_min_v"]
    dmin, dmax = d["inputs"]["vddi_min_v"], d["inputs"]["vddi_max_v"]
    if mirror:
        gmax, gmin = -gmin, -gmax
        dmin, dmax = 2 * vdd - dmax, 2 * vdd - dmin
    _is(bounce.ground_bounce_pct(vdd, gmax, gmin), g["answer_pct_vdd"], g["better_end_pct_vdd"])
    _is(bounce.vdd_droop_pct(vdd, dmin, dmax), d["answer_pct_vdd"], d["better_end_pct_vdd"])
    c = _cycle(vdd, (gmax, gmin), (dmin, dmax), (gmax, gmin))
    for k in ("ground_pct", "in_ground_pct"):
        _is(c[k], g["answer_pct_vdd"], g["better_end_pct_vdd"])
    for k in ("droop_pct", "in_droop_pct"):
        _is(c[k], d["answer_pct_vdd"], d["better_end_pct_vdd"])
    _is(c["ivss_peak_ma"], 80.0, 50.0)       # the pin current's peak, either sign


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_run_bounce_is_the_worst_cycle(order, swap):
    c = _case("ground_bounce of a run")
    w, r = c["inputs"]["write_cycles_pct"], c["inputs"]["read_cycles_pct"]
    if swap:
        w, r = r, w
    cyc = [dict(op=op, known=True, ground_pct=x, droop_pct=x, in_ground_pct=0.0,
                in_droop_pct=0.0) for op, xs in (("W", w), ("R", r)) for x in xs][::order]
    figs = bounce.summarize(Bank(), FF, "extracted", cyc, [])
    assert [f.row for f in figs] == ["ground_bounce", "vdd_droop"]
    for f in figs:
        _is(f.value, c["answer_pct"], c["better_end_pct"])
        assert (f.detail["write_pct"], f.detail["read_pct"]) == (max(w), max(r))


# ---------------------------------------------------------------- WWL glitch

@pytest.mark.parametrize("order", [1, -1])
def test_glitch_envelope_takes_the_lowest_asymptote(order):
    """The case's asymptotes, one corner each; beside them (hand figures) the widths verified
    not to flip at H = VDD, 1.3 / 0.9 / 1.1 ns: the envelope at VDD is 0.9 ns."""
    c = _case("glitch envelope")
    rows = [dict(corner=f"c{k}", state=1, bitlines="write", asym_v=f * 3.3, vdd_v=3.3,
                 h_frac=1.0, status="bracketed", w_lo_ns=w)
            for k, (f, w) in enumerate(zip(c["inputs"]["asymptote_frac_vdd"], (1.3, 0.9, 1.1)))]
    env = glitch.envelope(rows[::order])
    _is(env["lowest_frac"][0], c["answer"], c["better_end"])
    assert env["lowest_volt"][2] == "c1"
    x, w, corner, _ = env["table"][-1]
    assert x == 1.0
    _is(w, 0.9, 1.3)
    assert corner == "c1"


@pytest.mark.parametrize("order", [1, -1])
def test_glitch_report_takes_the_worst_condition(order):
    """glitch.md's width at 0.5 VDD of a corner: 2.4 ns of 3.1 / 2.4 ns and a condition that
    does not flip."""
    rows = [dict(status="bracketed", w_lo_ns="3.1"), dict(status="no_flip", w_lo_ns="5000"),
            dict(status="bracketed", w_lo_ns="2.4")][::order]
    _is(glitch.worst_w_ns(rows), 2.4, 3.1)


# ---------------------------------------------------------------- a pick beside the case's

@pytest.mark.parametrize("order", [1, -1])
def test_write_stagger_is_the_later_edge(order):
    """The stagger the minimum period pays: 1.2 ns of the edges' 1.2 and 0.7 ns."""
    names = [n for n, _ in B.STAGGER_MEAS]
    vals = dict(zip(names, [1.2e-9, 0.7e-9][::order]))
    _is(B.stagger_ns(vals), 1.2, 0.7)
