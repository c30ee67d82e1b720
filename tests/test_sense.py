"""Sense timing of the read path: SAE must open the output latch after the sense
inverter has resolved a read 0, at mean - 3 sigma of a fixed-seed 40-sample mismatch Monte Carlo
at SS 2.0 V 125 C. SAE is timed by the replica column, which must follow the word count."""
import json
import subprocess

import pytest

from zalvo.benches import sense
from zalvo.cells import bank as bank_netlist
from zalvo.cells import column
from zalvo.corners import parse
from zalvo.description import Bank


@pytest.mark.parametrize("words", [8, 16, 64])
def test_replica_column_tracks_the_word_count(words):
    """One replica cell per word on the replica RBL, every one written 0 by any write of its row
    (WBL tied to VSS, WBLB to VDD), and the same precharge and sense as a data column."""
    bank = Bank(words=words, bits=8)
    rep = column.replica_subckt(bank.column, bank.cell, bank.periphery)
    cells = [ln for ln in rep.lines if ln.endswith(bank.cell.name)]
    assert len(cells) == words
    assert all(ln.split()[1:3] == ["VSS", "VDD"] for ln in cells)
    data = column.subckt(bank.column, bank.cell, bank.periphery)
    sizes = lambda sub: sorted(ln.split(None, 5)[-1] for ln in sub.lines if "sg13_hv" in ln)
    assert sizes(rep) == sizes(data)
    top = bank_netlist.netlist(bank)
    assert f"RBLR PREB RDEN SAE SAEB VDD VSS {column.replica_name(words)}" in top
    assert "zalvo_dlysae" not in top                 # no delay line sets SAE


def test_sense_deck_uses_the_description():
    bank = Bank(words=64, bits=32)
    d = sense.deck(bank, parse("ss_2.0V_125C"), samples=4, seed=3)
    assert "mos_ss_mismatch" in d.text and "setseed 3" in d.text
    assert f" rblr preb enr sae saeb vdd 0 {column.replica_name(64)}" in d.text   # the replica times SAE
    assert "CRBL rbl 0 160.0f" in d.text                          # 64 cells x 2.5 fF of RBL wire
    assert len(d.expect) == 4 * len(sense.KEYS)


@pytest.mark.sim
@pytest.mark.long      # the sense Monte Carlo: 8 minutes of one core (README)
def test_sae_after_the_sense_at_mean_minus_3_sigma(zalvo_cmd, build_root):
    build = build_root / "sense_mc"
    r = subprocess.run(zalvo_cmd + ["--build", str(build), "bank", "sense", "--mc", "40"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr[-2000:]
    fig, = json.loads((build / "results" / "zalvo_sram_16x16_sense_mc.json").read_text())
    d = fig["detail"]
    assert fig["corner"] == "ss_2.0V_125C" and fig["kind"] == "mc" and d["n"] == 40
    assert d["sigma_ns"] > 0                     # mismatch did vary the devices
    assert fig["value"] == pytest.approx(d["mean_ns"] - 3 * d["sigma_ns"])
    assert fig["value"] > 0 and d["min_ns"] > 0, d
