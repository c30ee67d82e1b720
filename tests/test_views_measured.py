"""Every Liberty entry type of the committed 16x16 measured again here by a bench other than the
one that wrote it, on the trimmed RC extraction of the bank as generated (the Liberty's source).
Every test here is marked long: `make test-long` runs them, CI does not (its six RC marches
took 8-25 minutes each in CI's run of 6a95256, beside four other decks on two cores; README,
"Two commands"):

- clock-to-DOUT (cell_rise / cell_fall), DOUT transition per edge and the access energies
  (internal power): the short march (benches/bank.py: two words written, read back in turn) at
  TT 3.3 V 27 C and SS 2.0 V 125 C, against the Liberty's entries at the march's CLK edge and
  load, which the table deck wrote (benches/timing.py dout_table);
- max_capacitance: the same march at SS with every other pair of DOUT bits at max_capacitance:
  their access within the specification's limit, their transitions within
  default_max_transition, and one of the two reached there;
- min_period: the short march at TT clocked at the Liberty's min_period (CLK high its
  min_pulse_width_high) reads and writes right; at half the period and half the high time it
  does not;
- setup and hold of every input class (the smallest slews): the short march with a cycle
  without access after the writes and one between the reads (bank.march_ce: CE falls and rises,
  and an access in those cycles would show), at TT, with each class's inputs changing the
  Liberty's setup before the CLK edge (the larger of its two edges), then the Liberty's hold
  after the edge before, reads and writes right;
- pin capacitance: small signal (templates/pin_ac.cir.j2) against the charge bench, at TT;
- leakage: the idle bank with every cell node set by .ic (timing.leakage ic_cells) against the
  kick bench, at FF 3.6 V 125 C, the leakage row's corner.

The tolerances catch a factor of 2, a swapped edge (rise and fall differ by more than twice the
delay tolerance at TT and SS) and a smaller edge or corner written for the larger; each is
written beside its comparison."""
import json
from pathlib import Path

import pytest

from zalvo.benches import bank as B
from zalvo.benches import timing
from zalvo.benches.run_bank import extracted_netlist
from zalvo.corners import parse
from zalvo.description import Bank
from zalvo.ngspice import run_many
from zalvo.spec import load_table
from zalvo.views import agree, liberty

pytestmark = pytest.mark.long

ROOT = Path(__file__).resolve().parents[1]
BANK = Bank()
MACRO = ROOT / "macros" / BANK.name
TT, SS, FF_HOT = parse("tt_3.3V_27C"), parse("ss_2.0V_125C"), parse("ff_3.6V_125C")
LIMIT = next(r for r in load_table() if r.id == "access_time").limit
DELAY_TOL = 0.01      # march against table deck, one netlist: rise and fall differ by 3-4 %
SLEW_TOL = 0.04       # transitions: the slowest bit at 50 fF of the march against that of the
                      # table deck (a third of its bits): 0.3-1.2 % apart; rise and fall 7-10 %
ENERGY_TOL = 0.08     # same cycles (second write, first toggling read), other DOUT loads: the
                      # table deck's bits carry 10/50/150 fF (reads 4.8-5.2 % lower here at TT
                      # and SS, 2026-12-18); read and write differ by 11-15 %
REACHED_TOL = 0.10    # the tables interpolate linearly between 50 and 150 fF: at the 16x16's
                      # max_capacitance the march's slowest transition is 3.6 % under the
                      # limit the table reaches there (2026-12-18); half the load gives 30 %
CAP_TOL = 0.30        # small signal at the rails against charge over the swing (TT: 13 % lower on
                      # the latch inputs, 21 % on CLK)
LEAK_TOL = 0.01       # two ways of holding the cells, one operating point; the DOUT states differ by 2.4 %


def _lib(corner) -> dict:
    return agree.read_liberty(MACRO / liberty.file_name(BANK, corner.name))


@pytest.fixture(scope="module")
def runs(build_root):
    """Every march of this module in one batch, on the trimmed RC extraction."""
    build = build_root / "views_measured"
    net = extracted_netlist(BANK, build, trimmed=True, rc=True)
    tt, ss = _lib(TT), _lib(SS)
    setup = {c: max(tt["setup"][c].values()) for c in ("addr", "din", "we", "ce")}
    hold = {c: max(tt["hold"][c].values()) for c in ("addr", "din", "we", "ce")}
    per = B.clock_for(TT).period_ns      # hold: the next cycle's inputs change `hold` after
    conds = {
        "tt": (TT, B.Conditions()),
        # bits 0, 1 at the march's load, 2, 3 at max_capacitance, and so on: each load has
        # bits that rise and bits that fall on the timed read
        "ss": (SS, B.Conditions(loads_ff=(B.LOAD_FF, B.LOAD_FF, ss["max_cap_pf"] * 1000,
                                          ss["max_cap_pf"] * 1000))),
        "tt_minperiod": (TT, B.Conditions(clock=B.Clock(tt["min_period"], tt["min_high"]))),
        "tt_halfperiod": (TT, B.Conditions(clock=B.Clock(tt["min_period"] / 2,
                                                         tt["min_high"] / 2))),
        "tt_setup": (TT, B.Conditions(setup_ns=setup)),
        "tt_hold": (TT, B.Conditions(setup_ns={c: per - h for c, h in hold.items()})),
    }
    ce_march = B.march_ce(BANK)       # the setup and hold sides: CE falls and rises too
    decks, plans = [], []
    for name, (c, cond) in conds.items():
        cyc = ce_march if name in ("tt_setup", "tt_hold") else None
        d, p = B.march_deck(BANK, c, net, "extracted", f"{BANK.name}_{name}", short=True,
                            cond=cond, cycles=cyc)
        decks.append((d, cyc))
        plans.append(p)
    out = {}
    for (name, (c, cond)), p, (d, cyc), res in zip(conds.items(), plans, decks,
                                                    run_many([d for d, _ in decks], build)):
        figs, bad = B.read_march(BANK, c, p, res, "extracted", short=True, cond=cond,
                                 cycles=cyc)
        out[name] = (figs[0], bad)
    (build / "marches.json").write_text(json.dumps(
        {k: dict(value=f.value, detail=f.detail, errors=bad) for k, (f, bad) in out.items()},
        indent=1, default=str))
    return out


@pytest.mark.sim
@pytest.mark.parametrize("which,corner", [("tt", TT), ("ss", SS)])
def test_delay_transition_and_energy_against_the_liberty(runs, which, corner):
    fig, bad = runs[which]
    assert not bad, bad[:5]
    lib, d = _lib(corner), fig.detail
    if "by_load" in d:          # the bits at the march's own load
        d = dict(d, **{k.replace("delay_", ""): v
                       for k, v in d["by_load"][str(B.LOAD_FF)].items()})
    for e in ("rise", "fall"):
        want = agree.march_entry(lib, f"cell_{e}")
        assert d[f"{e}_ns"] == pytest.approx(want, rel=DELAY_TOL), (e, d[f"{e}_ns"], want)
        want = agree.march_entry(lib, f"{e}_transition")
        assert d[f"slew_{e}_ns"] == pytest.approx(want, rel=SLEW_TOL), (e, d[f"slew_{e}_ns"], want)
    for kind in ("read", "write"):
        assert d[f"{kind}_energy_pj"] == pytest.approx(lib["energy_pj"][kind], rel=ENERGY_TOL), \
            (kind, d[f"{kind}_energy_pj"], lib["energy_pj"][kind])


@pytest.mark.sim
def test_max_capacitance_holds_on_the_march(runs):
    fig, bad = runs["ss"]
    lib = _lib(SS)
    assert not bad, bad[:5]
    cap = lib["max_cap_pf"] * 1000
    d = fig.detail["by_load"][str(cap)]
    for e in ("rise", "fall"):
        assert d[f"delay_{e}_ns"] <= LIMIT, (e, d)
        assert d[f"slew_{e}_ns"] <= lib["max_transition"] * (1 + SLEW_TOL), \
            (e, d, lib["max_transition"])
    # and tight: below the largest load of the tables, max_capacitance is where a limit is
    # reached (SS sets both: the slowest delay and transition), so one of them is met there,
    # within REACHED_TOL
    if cap < lib["loads"][-1] * 1000:
        slew = max(d["slew_rise_ns"], d["slew_fall_ns"])
        delay = max(d["delay_rise_ns"], d["delay_fall_ns"])
        assert (slew == pytest.approx(lib["max_transition"], rel=REACHED_TOL)
                or delay == pytest.approx(LIMIT, rel=REACHED_TOL)), (cap, d)


@pytest.mark.sim
def test_min_period_holds_and_half_of_it_does_not(runs):
    fig, bad = runs["tt_minperiod"]
    assert not bad and fig.value < float("inf"), bad[:5]
    fig, bad = runs["tt_halfperiod"]
    assert bad or fig.value == float("inf"), \
        "the march reads and writes right at half the Liberty's min_period: it is 2x too long"


@pytest.mark.sim
@pytest.mark.parametrize("side", ["setup", "hold"])
def test_inputs_at_the_liberty_setup_and_hold(runs, side):
    fig, bad = runs[f"tt_{side}"]
    assert not bad and fig.value < float("inf"), (fig.detail.get("setup_ns"), bad[:5])


@pytest.mark.sim
def test_pin_capacitance_small_signal(build_root):
    lib = _lib(TT)
    got = timing.pins_ac(BANK, TT, build_root / "views_measured_pins")
    for cls, ff in got.items():
        assert ff == pytest.approx(lib["cap_pf"][cls] * 1000, rel=CAP_TOL), (cls, ff, lib["cap_pf"])


@pytest.mark.sim
def test_leakage_with_every_cell_set_by_ic(build_root):
    lib = _lib(FF_HOT)
    got = timing.leakage(BANK, [FF_HOT], build_root / "views_measured_leak", tag="_ic",
                         ic_cells=True)[FF_HOT.name]
    assert got["leakage_uw"] == pytest.approx(lib["leakage_uw"], rel=LEAK_TOL), \
        (got, lib["leakage_uw"])
