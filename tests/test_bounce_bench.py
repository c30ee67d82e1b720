"""The supply-bounce bench (zalvo/benches/bounce.py): its pattern, its deck and its figures.

The deck checks need no simulator. The simulation tests run `zalvo bounce --short` as a designer
would, with planted fault 3 (stagger removed) on the 8x32, held against the design's committed
figures of the same command on today's netlist. The 16x16's rows are held on its committed
figures on today's netlist (.ci/held.toml): its two corners do not fit CI's time beside the rest
(README, "Two commands").
"""
import json
import re
import subprocess

import pytest

import planted

from zalvo import spec, unmet, variant
from zalvo.benches import bounce
from zalvo.corners import parse
from zalvo.description import Bank

FF = parse("ff_3.6V_-40C")


def test_main_pattern_writes_full_words_and_toggles_every_dout():
    bank = Bank()
    cyc = bounce.main_cycles(bank)
    a, b = bounce.words_ab(bank)
    full = (1 << bank.bits) - 1
    writes = [(c.addr, c.data) for c in cyc if c.op == "W"]
    assert (a, 0) in writes and (a, full) in writes          # all-zeros over all-ones and back
    info = bounce.cycle_info(cyc, bounce.B.clock_for(FF))
    reads = [i for i in info if i.op == "R" and i.known]
    assert reads and all(i.rise + i.fall == bank.bits for i in reads)   # every DOUT toggles
    assert {i.rise for i in reads} >= {bank.bits} and {i.fall for i in reads} >= {bank.bits}
    # the neighbour is read after the writes of A: undisturbed data is checked
    last_write_a = max(k for k, c in enumerate(cyc) if c.op == "W" and c.addr == a)
    assert any(c.op == "R" and c.addr == b for c in cyc[last_write_a:])
    # both words survive the march trim
    assert {a, b} <= {c.addr for c in bounce.B.march(bank)}


@pytest.mark.parametrize("bits", [16, 32])
def test_sweep_reads_toggle_k_bits_each_way(bits):
    bank = Bank(words=64, bits=bits)
    info = bounce.cycle_info(bounce.sweep_cycles(bank), bounce.B.clock_for(FF))
    ks = bounce.sweep_counts(bits)
    falls = {i.fall for i in info if i.op == "R" and i.known and not i.rise}
    rises = {i.rise for i in info if i.op == "R" and i.known and not i.fall}
    assert ks[0] == 1 and ks[-1] == bits
    assert set(ks) <= falls and set(ks) <= rises


def test_deck_puts_the_bank_behind_two_pin_inductors(tmp_path):
    bank = Bank()
    net = tmp_path / "bank.sp"
    net.write_text("* placeholder\n")
    d, info, plan = bounce.deck(bank, FF, net, "extracted", "t", "main")
    text = d.text
    assert re.search(r"^LVDD vddp vddi 1\.0n$", text, re.M)
    assert re.search(r"^LVSS vssi 0 1\.0n$", text, re.M)
    assert re.search(r"^VDD vddp 0 ", text, re.M)
    dut = next(ln for ln in text.splitlines() if ln.startswith("XDUT"))
    nets = dut.split()[1:-1]
    assert nets[-2:] == ["vddi", "vssi"] and "0" not in nets    # the trap: no inner node on 0
    assert "decoupling capacitor" in text and "bench" in text
    assert len(info) == len(bounce.main_cycles(bank))
    assert all(f"gmax{i.k}" in d.expect for i in info)


def test_fit_recovers_a_line():
    b, a = bounce.fit([1, 2, 4, 8], [0.3 + 0.2 * x for x in (1, 2, 4, 8)])
    assert b == pytest.approx(0.2) and a == pytest.approx(0.3)


def test_short_pattern_toggles_every_dout_both_ways():
    bank = Bank(words=8, bits=32)
    info = bounce.cycle_info(bounce.short_cycles(bank), bounce.B.clock_for(FF))
    known = [i for i in info if i.op == "R" and i.known]
    assert {(i.rise, i.fall) for i in known} == {(32, 0), (0, 32)}


# Planted fault 3, stagger removed (tests/faults/stagger_removed.patch on a copy of zalvo/: the
# generators ignore the stagger the description asks for), on the trimmed extracted 8x32 at the
# bench's 20 ps step (a coarser step reads the peaks low: docs/bounce.md section 3; at 100 ps
# this fault's ground bounce read 4.49 % against 5.02 % at 20 ps, 2026-12-20), with the short
# pattern (every DOUT rises, then falls) in place of the full one.
#
# Where the fault matters: the widest word (32 bits), whose full-word read with every DOUT
# driver in phase droops VDD past 5 % (docs/bounce.md); the 8-word bank is the cheapest x32 to
# simulate. Without stagger the write alone stays under 5 % at every size measured, so the read
# is what fails. The design as generated passes the same rows at the 8x32 by the committed
# figures of the same command made on today's netlist (reports/bounce_figures.json, checked by
# the netlist's fingerprint: a changed netlist leaves no figure and fails here).
FAULT_ARGS = ["bounce", "--words=8", "--bits=32", "--corners=ff_3.6V_-40C", "--short"]
SHORT = "results/zalvo_sram_8x32_bounce_extracted_short.json"
FAULT_BANK = variant.parse("8x32")


@pytest.fixture(scope="module")
def bounce_runs(fault_runs, spec_rows):
    f = planted.fault("stagger-removed")
    d = planted.folder(fault_runs, f)
    r = subprocess.run(planted.source_copy(f, d) + ["--build", str(d / "build")] + FAULT_ARGS,
                       capture_output=True, text=True)
    assert r.returncode == 0, (r.stdout[-2000:], r.stderr[-2000:])
    figs = json.loads((d / "build" / SHORT).read_text())
    for x in figs:
        assert x["view"] == "extracted" and x["detail"]["data_errors"] == 0, x["detail"]
        assert x["detail"]["stagger"]       # the description says stagger on
    return f, figs, spec_rows(d / "build")


@pytest.mark.parametrize("row", ["ground_bounce", "vdd_droop"])
def test_the_16x16_meets_the_bounce_rows_at_both_corners(row):
    """On its committed figures made on today's netlist (the ones CI holds): both corners of the
    rows' table, each inside the limit."""
    r = next(r for r in spec.load_table() if r.id == row)
    mine = [x for x in unmet.committed_bounce(Bank()) if x.row == row]
    assert {x.corner for x in mine} >= set(r.corners), ("no committed 16x16 bounce on today's "
                                                        "netlist at both corners", mine)
    st, = spec.evaluate([r], mine)
    assert st.passed, (st.value, st.corner)


def _design_8x32(row: str) -> tuple[spec.Status, dict]:
    """The 8x32 as generated on the rows: the committed figures of the fault's command (short
    pattern) made on today's netlist."""
    committed = [x for x in unmet.committed_bounce(FAULT_BANK) if x.detail.get("pattern") == "short"]
    st, = spec.evaluate([r for r in spec.load_table() if r.id == row], committed)
    at = {x.corner: x for x in committed if x.row == row}
    assert FF.name in at, ("no committed 8x32 short bounce on today's netlist: `zalvo bounce "
                           "--words 8 --bits 32 --short` and commit its figures", committed)
    return st, at[FF.name].detail | dict(value=at[FF.name].value)


def _said(fault: dict, design: tuple, row: str, limit: float) -> tuple[str, str]:
    st, d = design
    return (f"{row} {fault['value']:.2f} % of VDD at {fault['corner']} (limit {limit:g}; the "
            f"row's other corner not run on the fault)",
            f"{row} {d['value']:.2f} % of VDD at {FF.name}, {st.value:.2f} at {st.corner} "
            f"({st.verdict}; committed, today's netlist)")


@pytest.mark.sim
def test_stagger_removed_fails_the_bounce_row(bounce_runs, fault_runs):
    f, figs, rows = bounce_runs
    row = rows["vdd_droop"]
    limit = row["limit"]
    droop = next(x for x in figs if x["row"] == "vdd_droop")
    design = _design_8x32("vdd_droop")
    caught = row["verdict"] == "fail" and droop["detail"]["read_pct"] > limit
    said = _said(droop, design, "vdd_droop", limit)
    planted.record(fault_runs, f, caught, *said)
    assert design[0].passed, said[1]
    assert caught, droop["detail"]
    # what the patch removed: the write groups' skew, measured by the same deck
    assert abs(droop["detail"]["stagger_ns"]) < 0.1 < design[1]["stagger_ns"], \
        (droop["detail"]["stagger_ns"], design[1]["stagger_ns"])


@pytest.mark.sim
def test_stagger_removed_fails_the_ground_bounce_row(bounce_runs):
    """The same run judged on ground bounce, the row the fault was first checked on."""
    _, figs, rows = bounce_runs
    row = rows["ground_bounce"]
    g = next(x for x in figs if x["row"] == "ground_bounce")
    design = _design_8x32("ground_bounce")
    assert design[0].passed, design
    assert row["verdict"] == "fail", _said(g, design, "ground_bounce", row["limit"])[0]
