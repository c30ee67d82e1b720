"""WWL glitch bench: the W search on synthetic flip functions (no ngspice), and at the CI corners
the wwl_glitch spec row plus a pulse that must flip the cell (so the bench can fail)."""
import json
import math
import subprocess
import sys

import pytest

from zalvo.benches import glitch as G


def _evaluate(boundary):
    """A monotonic synthetic cell: flips when w >= boundary(search key)."""
    calls = []

    def ev(todo):
        calls.append(len(todo))
        return [(w >= boundary(s.key), False) for s, w in todo]
    return ev, calls


@pytest.mark.parametrize("true_w", [0.137, 1.0, 4.2, 77.0, 1999.0])
def test_search_brackets_boundary_within_tolerance(true_w):
    ev, calls = _evaluate(lambda key: true_w)
    s, = G.run_searches([G.Search(("c", 1, "write", 1.0))], ev)
    assert s.status == "bracketed"
    assert s.lo < true_w <= s.hi
    assert s.hi - s.lo <= max(G.RTOL * s.lo, G.ATOL_NS) + 1e-12
    assert s.w_safe == s.lo and s.lo < s.w < s.hi
    assert len(calls) <= 4          # k-section: a few rounds, not one trial per round


def test_search_edges():
    ev, _ = _evaluate(lambda key: key[3])
    never, always = G.Search(("c", 1, "idle", 1e9)), G.Search(("c", 1, "write", 0.0))
    G.run_searches([never, always], ev)
    assert never.status == "no_flip" and never.w == math.inf and never.w_safe == math.inf
    assert always.status == "below_min" and always.w == G.W_MIN_NS and always.w_safe == 0.0


def test_search_many_boundaries_share_rounds():
    """Several searches advance together (one batch per round, as the decks are packed)."""
    ws = {h: 0.2 * 10 ** h for h in range(4)}
    ev, calls = _evaluate(lambda key: ws[key[3]])
    ss = G.run_searches([G.Search(("c", 0, "write", h)) for h in ws], ev)
    assert all(s.lo < ws[s.key[3]] <= s.hi for s in ss)
    assert len(calls) <= 4


def test_search_flags_nonmonotonic():
    s = G.Search(("c", 1, "write", 1.0))
    for w, f in ((1.0, True), (2.0, False), (0.5, False)):
        s.record(w, f)
    assert s.nonmonotonic and s.hi == 1.0 and s.lo == 0.5


def test_geometric():
    g = G.geometric(0.1, 1000.0, 5)
    assert g[0] == 0.1 and g[-1] == 1000.0
    assert all(math.isclose(b / a, 10.0, rel_tol=1e-4) for a, b in zip(g, g[1:]))


# ---------------------------------------------------------------- with ngspice
@pytest.fixture(scope="module")
def spec_run(build_root):
    build = build_root / "glitch"
    subprocess.run([sys.executable, "-m", "zalvo.benches.glitch", "--corners", "ci",
                    "--spec-only", "--build", str(build)], check=True)
    return build


@pytest.mark.sim
def test_wwl_glitch_row_passes_at_ci_corners(spec_run, zalvo_cmd):
    out = subprocess.run(zalvo_cmd + ["--build", str(spec_run), "spec", "--json"], check=True,
                         capture_output=True, text=True).stdout
    r = {x["id"]: x for x in json.loads(out)}["wwl_glitch"]
    assert r["measured"], f"wwl_glitch missing at {r['missing']}"
    assert r["passed"], f"wwl_glitch = {r['value']} ns at {r['corner']}, needs > 2 ns"
    figs = json.loads((spec_run / "results" / "glitch.json").read_text())
    assert len(figs) == 4
    for f in figs:
        # all four conditions searched at H = 0.5 VDD, and the write case does flip on the ramp
        assert len([k for k in f["detail"] if k.startswith("q")]) == 4
        assert f["detail"]["asymptote_v"]["q1_write"] is not None


@pytest.mark.sim
def test_large_pulse_flips(build_root):
    """H = VDD, W = 20 ns with a write-condition bitline must flip the cell at every CI corner."""
    from zalvo.corners import CI_CORNERS
    from zalvo.description import Bank
    from zalvo.ngspice import run_many
    cut = G.CellUnderTest(Bank(), tag="glitchbig")
    decks = [G.pulse_deck(cut, c, [(s, "write", c.vdd, 20.0) for s in (1, 0)],
                          f"glitchbig_{c.name}") for c in CI_CORNERS]
    for c, res in zip(CI_CORNERS, run_many(decks, build_root / "glitchbig")):
        for i in range(2):
            assert res[f"end_t{i}"] < -0.5 * c.vdd, f"{c.name}: cell {i} kept its value"
