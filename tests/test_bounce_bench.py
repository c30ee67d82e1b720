"""The supply-bounce bench (zalvo/benches/bounce.py): its pattern, its deck and its figures.

The deck checks need no simulator; the simulation test runs `zalvo bounce` on the trimmed
extracted 8x32 as a designer would, beside planted fault 3 (stagger removed) on the same bank.
"""
import json
import re
import subprocess

import pytest

import planted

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
# generators ignore the stagger the description asks for). Where it matters: the widest word (32
# bits), whose full-word read with every DOUT driver in phase droops VDD past 5 % (docs/bounce.md);
# the 8-word bank is the cheapest x32 to simulate. Without stagger the write alone stays under 5 %
# at every size measured, so the read is what fails. Five cycles at FF 3.6 V -40 C at the bench's
# own 20 ps step, the step the rows are measured at (a coarser step reads the peaks low:
# docs/bounce.md section 3). The design as generated runs beside it, the same command from the
# product, and must pass the same limits.
FAULT_ARGS = ["bounce", "--words=8", "--bits=32", "--corners=ff_3.6V_-40C", "--short"]
RESULTS = "results/zalvo_sram_8x32_bounce_extracted_short.json"


@pytest.fixture(scope="module")
def stagger_runs(zalvo_cmd, build_root, fault_runs, spec_rows):
    f = planted.fault("stagger-removed")
    d = planted.folder(fault_runs, f)
    runs = {"design": (zalvo_cmd, build_root / "bounce_8x32"),
            "fault": (planted.source_copy(f, d), d / "build")}
    procs = {k: subprocess.Popen(cmd + ["--build", str(b)] + FAULT_ARGS, stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True)
             for k, (cmd, b) in runs.items()}           # side by side: one core each
    out = {k: p.communicate() for k, p in procs.items()}
    for k, p in procs.items():
        assert p.returncode == 0, (k, out[k][0][-2000:], out[k][1][-2000:])
    figs, rows = {}, {}
    for k, (_, b) in runs.items():
        figs[k] = {x["row"]: x for x in json.loads((b / RESULTS).read_text())}
        for x in figs[k].values():
            assert x["view"] == "extracted" and x["detail"]["data_errors"] == 0, (k, x["detail"])
            assert x["detail"]["stagger"]       # the description says stagger on in both
        rows[k] = spec_rows(b)
    return f, figs, rows


def _said(figs: dict, row: str, limit: float) -> dict:
    return {k: f"{row} {v[row]['value']:.2f} % of VDD at {v[row]['corner']} (limit {limit:g}; the "
               f"row's other corner not run here)" for k, v in figs.items()}


@pytest.mark.sim
def test_stagger_removed_fails_the_bounce_row(stagger_runs, fault_runs):
    f, figs, rows = stagger_runs
    row, ok = rows["fault"]["vdd_droop"], rows["design"]["vdd_droop"]
    limit = row["limit"]
    droop = {k: v["vdd_droop"] for k, v in figs.items()}
    caught = row["verdict"] == "fail" and droop["fault"]["detail"]["read_pct"] > limit
    said = _said(figs, "vdd_droop", limit)
    planted.record(fault_runs, f, caught, said["fault"], said["design"])
    assert droop["design"]["value"] < limit and ok["verdict"] != "fail", ok
    assert caught, droop["fault"]["detail"]
    # what the patch removed: the write groups' skew, measured by the same deck
    st = {k: v["detail"]["stagger_ns"] for k, v in droop.items()}
    assert abs(st["fault"]) < 0.1 < st["design"], st


@pytest.mark.sim
def test_stagger_removed_fails_the_ground_bounce_row(stagger_runs):
    """The same runs judged on ground bounce, the row the fault was first checked on."""
    _, figs, rows = stagger_runs
    row, ok = rows["fault"]["ground_bounce"], rows["design"]["ground_bounce"]
    g = {k: v["ground_bounce"] for k, v in figs.items()}
    assert g["design"]["value"] < row["limit"] and ok["verdict"] != "fail", ok
    assert row["verdict"] == "fail", _said(figs, "ground_bounce", row["limit"])["fault"]
