"""The 16x16 bank on its extracted layout: the transistor-level march, the access-time and
read-swing rows, and planted fault 2 (tests/faults/read_buffer_weak.patch: a weak read buffer in
a copy of the extracted netlist) that must fail the access row.

These run `zalvo bank march --view extracted` as a designer would: Magic extraction of the whole
bank, the unaccessed words trimmed to their extracted load (benches/trim.py), ngspice with KLU.
In CI: the short march at SS 2.0 V 125 C on the extraction with wire resistance (`--rc`, the one
the committed views come from: the access row's corner, CI's own figures of access_time and
read_swing there, .ci/held.toml) beside the fault's. Marked long (`make
test-long`, not CI): the full march at SS 2.0 V 125 C and FF 3.6 V -40 C, 21.5 minutes of two cores
beside the fault's march (README, "Two commands").
"""
import json
import subprocess
from pathlib import Path

import pytest

import planted
from zalvo.benches import bank as bank_bench
from zalvo.views import agree, liberty
from zalvo.benches.run_bank import extracted_netlist
from zalvo.corners import FAST_COLD
from zalvo.description import Bank, Periphery

BANK = "zalvo_sram_16x16"
ROOT = Path(__file__).resolve().parents[1]


def test_march_covers_corner_words_bits_and_both_values():
    bank = Bank()
    cyc = bank_bench.march(bank)
    written = {(c.addr, c.data) for c in cyc if c.op == "W"}
    reads = [(c.addr, c.data) for c in cyc if c.op == "R"]
    for addr in (0, bank.words - 1):          # the corner words: both values on first/last bit
        values = {d for a, d in written if a == addr}
        for bit in (0, bank.bits - 1):
            assert {(d >> bit) & 1 for d in values} == {0, 1}, (addr, bit)
    for addr in (1, bank.words - 2):          # their neighbours: read back after the rewrites
        last_write = max(k for k, c in enumerate(cyc) if c.op == "W" and c.addr in (0, bank.words - 1))
        assert any(c.op == "R" and c.addr == addr for c in cyc[last_write:])
    assert {a for a, _ in reads} == {0, 1, bank.words - 2, bank.words - 1}
    # every read expects what was last written there
    last = {}
    for c in cyc:
        if c.op == "W":
            last[c.addr] = c.data
        else:
            assert last[c.addr] == c.data


def test_march_deck_measures_the_write_stagger(tmp_path):
    """First to last write-group enable, both edges (the Liberty's min period pays it); nothing
    to measure with one group."""
    for groups, want in ((4, {"skew", "skewf"}), (1, set())):
        bank = Bank(periphery=Periphery(write_groups=groups))
        deck, p = bank_bench.march_deck(bank, FAST_COLD, tmp_path / "bank.sp", "schematic", "t")
        meas = {ln.split()[2] for ln in p.extra if ln.startswith("meas tran skew")}
        assert meas == want
        assert ("v(xdut.wen3)" in deck.text) == bool(want)
        if want:
            assert "xdut.wen0" in bank_bench.saved_nodes(p) and f"targ v(xdut.wen{groups - 1})" in deck.text


@pytest.fixture(scope="module")
def marches(zalvo_cmd, build_root, fault_runs):
    """Side by side (two decks on CI's two cores): the short march on the RC extraction of the
    bank at SS 2.0 V 125 C, and planted fault 2 on a copy of the bank's C-only extracted, trimmed
    netlist (extracted in the fault's own folder; the patch is written against that netlist),
    the short march at the same corner (`--netlist`)."""
    build = build_root / "bank_march_short"
    f = planted.fault("read-buffer-weak")
    d = planted.folder(fault_runs, f)
    net = planted.netlist_copy(f, extracted_netlist(Bank(), d / "extraction", trimmed=True), d)
    short = ["bank", "march", "--view", "extracted", "--short", "--corners", "ss_2.0V_125C"]
    cmds = {"design": zalvo_cmd + ["--build", str(build)] + short + ["--rc"],
            "fault": zalvo_cmd + ["--build", str(d / "build")] + short + ["--netlist", str(net)]}
    procs = {k: subprocess.Popen(c, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
             for k, c in cmds.items()}
    out = {k: (p.communicate(), p.returncode) for k, p in procs.items()}   # ((stdout, stderr), status)
    return dict(build=build, run=out["design"], fault=f, fault_dir=d, netlist=net,
                fault_run=out["fault"])


@pytest.fixture(scope="module")
def extracted_march(zalvo_cmd, build_root):
    """The full march (benches/bank.py march()) on the extracted bank at both march corners."""
    build = build_root / "bank_march"
    r = subprocess.run(zalvo_cmd + ["--build", str(build), "bank", "march", "--view", "extracted"],
                       capture_output=True, text=True)
    return build, r


@pytest.mark.sim
def test_short_march_reads_right_and_meets_the_rows_at_ss(marches, spec_rows):
    """CI's own access_time and read_swing at SS 2.0 V 125 C (.ci/held.toml), on the RC
    extraction the committed views come from: its clock-to-DOUT per edge within 1 % of the
    committed Liberty's entry at the march's CLK edge and load (a second bench beside the table
    deck that wrote it), and no C-only march figure in the build for the held rows to take."""
    (stdout, stderr), rc = marches["run"]
    assert rc == 0, stdout + stderr[-2000:]
    build = marches["build"]
    assert sorted(p.name for p in (build / "results").glob("*march*")) == \
        [f"{BANK}_march_extracted_rc.json"]
    figs = json.loads((build / "results" / f"{BANK}_march_extracted_rc.json").read_text())
    got = {(x["row"], x["corner"]): x for x in figs}
    acc = got[("access_time", "ss_2.0V_125C")]
    assert acc["view"] == "extracted" and acc["detail"]["trimmed"] and not acc["detail"]["march_errors"]
    assert acc["detail"]["rc"] is True and got[("read_swing", "ss_2.0V_125C")]["detail"]["rc"]
    assert got[("read_swing", "ss_2.0V_125C")]["value"] >= 100
    lib = agree.read_liberty(ROOT / "macros" / BANK / liberty.file_name(Bank(), "ss_2.0V_125C"))
    for edge in ("rise", "fall"):
        want = agree.march_entry(lib, f"cell_{edge}")
        assert acc["detail"][f"{edge}_ns"] == pytest.approx(want, rel=0.01), (edge, want)
    row = spec_rows(build)["access_time"]
    assert row["measured"] and row["passed"], row


@pytest.mark.sim
@pytest.mark.long
def test_extracted_march_passes_at_both_corners(extracted_march):
    build, r = extracted_march
    assert r.returncode == 0, r.stdout + r.stderr[-2000:]
    figs = json.loads((build / "results" / f"{BANK}_march_extracted.json").read_text())
    acc = {f["corner"]: f for f in figs if f["row"] == "access_time"}
    assert set(acc) == {"ss_2.0V_125C", "ff_3.6V_-40C"}
    bank = Bank()
    reads = len(bank_bench.plan(bank, bank_bench.march(bank), 2.0).delays)   # bit transitions timed
    for f in acc.values():
        assert f["view"] == "extracted" and f["detail"]["trimmed"]
        assert f["detail"]["march_errors"] == 0 and f["detail"]["reads_checked"] == reads > 80
    swing = [f for f in figs if f["row"] == "read_swing"]
    assert len(swing) == 2 and all(f["value"] >= 100 for f in swing)
    # the write stagger's cost, measured on the same march: slower at SS than at FF
    st = {c: f["detail"]["stagger_ns"] for c, f in acc.items()}
    assert 0 < st["ff_3.6V_-40C"] < st["ss_2.0V_125C"], st


@pytest.mark.sim
@pytest.mark.long
def test_extracted_march_times_more_than_100_reads(extracted_march):
    """The march must time more than 100 DOUT bit transitions per corner (as first written; the
    plan of today's march times fewer: tests/misses.toml)."""
    build, r = extracted_march
    assert r.returncode == 0, r.stdout + r.stderr[-2000:]
    figs = json.loads((build / "results" / f"{BANK}_march_extracted.json").read_text())
    for f in figs:
        if f["row"] == "access_time":
            assert f["detail"]["reads_checked"] > 100, \
                f"{f['corner']}: {f['detail']['reads_checked']} DOUT transitions timed, not > 100"


@pytest.mark.sim
@pytest.mark.long
def test_access_time_row_passes_on_the_extracted_bank(extracted_march, zalvo_cmd, spec_rows):
    build, _ = extracted_march
    row = spec_rows(build)["access_time"]
    assert row["measured"] and row["passed"], row
    rc = subprocess.run(zalvo_cmd + ["--build", str(build), "spec", "--require", "access_time"],
                        capture_output=True).returncode
    assert rc == 0


@pytest.mark.sim
def test_planted_weak_read_buffer_fails_the_access_row(marches, zalvo_cmd, fault_runs, spec_rows):
    """Planted fault 2 (the `marches` fixture): the access-time row must fail where the bank as
    extracted passes it on the same march."""
    ok = spec_rows(marches["build"])["access_time"]
    f, d, net = marches["fault"], marches["fault_dir"], marches["netlist"]
    (stdout, stderr), _ = marches["fault_run"]
    row = spec_rows(d / "build")["access_time"]
    caught = row["verdict"] == "fail" and not row["passed"]
    planted.record(fault_runs, f, caught, planted.row_figure(row), planted.row_figure(ok))
    assert ok["passed"], ok
    assert caught, (row, stdout[-2000:], stderr[-2000:])
    fig, = [x for x in json.loads((d / "build" / "results" / f"{BANK}_march_extracted.json")
                                  .read_text()) if x["row"] == "access_time"]
    assert fig["detail"]["netlist"] == str(net.resolve()) and not fig["detail"]["trimmed"]
    rc = subprocess.run(zalvo_cmd + ["--build", str(d / "build"), "spec", "--require", "access_time"],
                        capture_output=True).returncode
    assert rc == 1


def test_march_conditions_set_clock_loads_and_each_class_setup(tmp_path):
    """The march away from its own clock, load and input setup (tests/test_views_measured.py):
    the clock as given, DOUT loads alternating by bit, DIN taking its new value 0.3 ns after the
    edge of its cycle (a setup of -0.3 ns) while ADDR keeps the bench's 5 ns setup."""
    bank = Bank()
    cond = bank_bench.Conditions(clock=bank_bench.Clock(30.0, 12.0), loads_ff=(50.0, 90.0),
                                 setup_ns={"din": -0.3})
    deck, p = bank_bench.march_deck(bank, FAST_COLD, tmp_path / "bank.sp", "schematic", "t",
                                    short=True, cond=cond)
    assert "PULSE(0 3.6 30.0n 0.2n 0.2n 11.8n 30.0n)" in deck.text
    assert "Cdout0 dout0 0 50.0f" in deck.text and "Cdout1 dout1 0 90.0f" in deck.text
    src = dict(p.sources)
    # cycle 1 (edge at 60 ns): DIN changes 0.3 ns after it, ADDR[0] 5 ns before it
    assert src["d0"].split()[2] == "60.3n" and src["a0"].split()[2] == "55n", (src["d0"], src["a0"])


def test_march_without_access_cycles_moves_ce_and_would_show_an_access():
    """bank.march_ce: CE low in cycles 2 and 4; cycle 2 presents a write of word 1's data into
    word 0 (WE high), cycle 4 a read of word 1; the reads after them expect word 0's and word
    1's own data, and DOUT is checked to hold word 0 through cycle 4."""
    bank = Bank()
    cyc = bank_bench.march_ce(bank)
    assert [c.op for c in cyc] == ["W", "W", "N", "R", "N", "R"]
    p = bank_bench.plan(bank, cyc, 3.3, bank_bench.CLOCK)
    src = dict(p.sources)
    edges = [bank_bench.CLOCK.period_ns * (k + 1) for k in range(len(cyc))]
    ce_steps = [float(t[:-1]) for t in src["ce"].split()[2::2]]
    # CE falls before cycle 2 and 4, rises before 3 and 5: four steps, 5 ns before those edges
    assert len(ce_steps) == 8 and ce_steps[::2] == [edges[k] - 5 for k in (2, 3, 4, 5)]
    we_levels = [float(v) for v in src["we"].split()[1::2]]
    assert we_levels[:2] == [3.3, 3.3]          # WE still high through cycle 2 (CE low)
    assert cyc[2].data == cyc[1].data and cyc[3].data == cyc[0].data and cyc[2].addr == cyc[3].addr
    held = [p.expect[f"q4_{i}"] for i in range(bank.bits)]
    assert held == [(cyc[3].data >> i) & 1 for i in range(bank.bits)]
