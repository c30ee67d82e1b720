"""Sense timing of the read path (issue 11): SAE must open the output latch after the sense
inverter has resolved a read 0, at mean - 3 sigma of a fixed-seed 40-sample mismatch Monte Carlo
at SS 2.0 V 125 C, and the SAE delay must track the word count."""
import json
import subprocess

import pytest

from zalvo.benches import sense
from zalvo.corners import parse
from zalvo.description import Bank, DescriptionError, Periphery


def test_sae_delay_tracks_the_word_count():
    stages = {w: Bank(words=w).sae_stages for w in (8, 16, 32, 64)}
    assert stages[8] <= stages[16] < stages[32] < stages[64]
    assert all(s % 2 == 0 and s >= 2 for s in stages.values())
    assert Bank(periphery=Periphery(sae_stages=6)).sae_stages == 6
    with pytest.raises(DescriptionError):
        Bank(periphery=Periphery(sae_stages=3))


def test_sense_deck_uses_the_description():
    bank = Bank(words=64, bits=32)
    d = sense.deck(bank, parse("ss_2.0V_125C"), samples=4, seed=3)
    assert "mos_ss_mismatch" in d.text and "setseed 3" in d.text
    assert d.text.count(" vdd 0 zalvo_dlysae\n") == bank.sae_stages   # the SAE delay line
    assert "CRBL rbl 0 160.0f" in d.text                          # 64 cells x 2.5 fF of RBL wire
    assert len(d.expect) == 4 * len(sense.KEYS)


@pytest.mark.sim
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
