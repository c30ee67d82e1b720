"""The setup/hold bench (benches/timing.py, templates/timing_latch.cir.j2): the bisection runs in
ngspice's own control loop; each answer is checked here by single tries on either side of it.
8x8 periphery at TT 3.3 V 27 C, the march's edges (grid point 0, 0)."""
import pytest

from zalvo.benches import timing
from zalvo.corners import parse
from zalvo.ngspice import run_many
from zalvo.variant import bank_of

BANK = bank_of(8, 8)
TT = parse("tt_3.3V_27C")


@pytest.fixture(scope="module")
def found(build_root):
    return timing.setup_hold(BANK, [TT], build_root, grid=[(0, 0)])[TT.name]


@pytest.mark.sim
def test_setup_and_hold_of_one_transition_meet(found):
    """Setup and hold of one data transition (Liberty's rise/fall_constraint) are the two sides of
    one instant: a transition before it is taken, after it not. Each bisection stops within TOL_NS
    above it, so 0 < setup + hold <= 2 TOL_NS. Labels that mixed up the transitions (hold measured
    on the opposite edge, as this bench once wrote them) miss it by the latch's rise/fall skew."""
    for cls in timing.LATCH_NODE:
        for edge in ("rise", "fall"):
            s, h = found["setup"][cls][edge], found["hold"][cls][edge]
            assert 0 < s + h <= 2 * timing.TOL_NS + 1e-4, (cls, edge, s, h)
            assert found["setup_table"][cls][edge][0][0] == s


@pytest.mark.sim
def test_answer_passes_and_a_step_closer_fails(found, build_root):
    """One try at the setup found and one a tolerance closer to the edge (single-shot decks of the
    same template): the first holds the new value, the second does not."""
    net = timing.periphery_netlist(BANK, build_root)
    s = found["setup"]["din"]["rise"]
    tries = [(s, True), (round(s - 1.5 * timing.TOL_NS, 4), False)]
    decks = [timing.latch_deck(BANK, TT, net, "setup", True, f"try_setup_{k}", search=(off, off),
                               rounds=0) for k, (off, _) in enumerate(tries)]
    for (off, passes), res in zip(tries, run_many(decks, build_root)):
        assert (res["far_din"] > TT.vdd / 2) == passes, (off, res["far_din"])
