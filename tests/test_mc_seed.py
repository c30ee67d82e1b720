"""Fixed-seed Monte Carlo repeats bit for bit: every sample of the hold-SNM and write-trip decks,
the first included, is drawn by `mc_source` after `setseed` (a sample drawn when ngspice reads
the netlist would not follow the seed)."""
import json
import subprocess

import pytest

SAMPLES = 3


def _mc(zalvo_cmd, build, seed):
    subprocess.run(zalvo_cmd + ["--build", str(build), "bench", "mc", "--mc", str(SAMPLES),
                                "--seed", str(seed)], check=True, capture_output=True)
    figs = json.loads((build / "results" / f"bitcell_mc{SAMPLES}.json").read_text())
    curves = json.loads((build / "curves" / f"bitcell_mc{SAMPLES}.json").read_text())
    return figs, curves


@pytest.mark.sim
def test_same_seed_gives_identical_figures(zalvo_cmd, build_root):
    a_figs, a = _mc(zalvo_cmd, build_root / "mc_seed_a", 7)
    b_figs, b = _mc(zalvo_cmd, build_root / "mc_seed_b", 7)
    c_figs, c = _mc(zalvo_cmd, build_root / "mc_seed_c", 8)
    assert a and all(len(v) == SAMPLES for v in a.values())
    assert a == b, "same seed, different samples"
    assert [f["value"] for f in a_figs] == [f["value"] for f in b_figs]
    # the check can fail: another seed moves every sample, the first included
    for key in a:
        assert all(x != y for x, y in zip(a[key], c[key])), key
