"""The setup/hold benches (benches/setup_hold.py): the input latch's instant on the periphery
(templates/timing_latch.cir.j2) and the window judged on the bank (templates/timing_window.cir.j2),
on the 8x8 at TT 3.3 V 27 C and the march's edges (grid point 0, 0); then the arithmetic of the
record without simulation. The bisections are checked by single tries on either side of their
answers, and the window's verdict by tries whose expected outcome is wrong in one item only."""
import re
from dataclasses import replace

import pytest

from zalvo.benches import setup_hold as sh
from zalvo.benches import timing
from zalvo.cells import bank as bank_netlist
from zalvo.corners import parse
from zalvo.ngspice import run_many
from zalvo.variant import bank_of

BANK = bank_of(8, 8)
TT = parse("tt_3.3V_27C")
# the window test searched here: WE falling (a write turned read), whose window is far wider than
# its latch's instant on this bank
TEST, KIND, RISING = "we", "setup", False


@pytest.fixture(scope="module")
def latch(build_root):
    return sh.latch_instants(BANK, [TT], build_root, [(0, 0)])


@pytest.fixture(scope="module")
def t_after(build_root):
    return sh.judge_after_ns(timing.pins_and_pulse(BANK, [TT], build_root)[TT.name]["pulse_ns"])


@pytest.fixture(scope="module")
def window(latch, t_after, build_root):
    """The window search of TEST, KIND, RISING from its latch's failing end, as the
    characterization runs it: (lo, hi) and the number of tries."""
    lo = latch[(TT.name, KIND, RISING, (0, 0))][sh.class_of(TEST)][0]
    deck = sh.window_deck(BANK, TT, sh.window_netlist(BANK, build_root),
                          sh.stimulus(BANK, TEST, RISING), KIND, "window_search", t_after,
                          bracket=(lo, lo + sh.WINDOW_STEP_NS))
    res, = run_many([deck], build_root)
    assert res["stage"] == 2 and res["tries"] <= sh.WINDOW_MAX_TRIES
    return res["lo"], res["hi"]


def _tries(build_root, t_after, offsets, name, want=None):
    deck = sh.window_deck(BANK, TT, sh.window_netlist(BANK, build_root),
                          sh.stimulus(BANK, TEST, RISING), KIND, name, t_after, tries=offsets,
                          want=want)
    res, = run_many([deck], build_root)
    return [bool(res[f"ok{k}"]) for k in range(len(offsets))]


@pytest.mark.sim
def test_latch_setup_and_hold_of_one_transition_meet(latch):
    """The latch's setup and hold of one data transition (Liberty's rise/fall_constraint) are the
    two sides of one instant: a transition before it is taken, after it not. Each bisection
    stops within TOL_NS, so 0 < setup + hold <= 2 TOL_NS. Labels that mixed up the transitions
    (hold on the opposite edge, as the bench once wrote them) miss it by the rise/fall skew."""
    for cls in sh.LATCH_NODE:
        for rising in (True, False):
            s = latch[(TT.name, "setup", rising, (0, 0))][cls][1]
            h = latch[(TT.name, "hold", rising, (0, 0))][cls][1]
            assert 0 < s + h <= 2 * sh.TOL_NS + 1e-4, (cls, rising, s, h)


@pytest.mark.sim
def test_latch_answer_passes_and_a_step_closer_fails(latch, build_root):
    """One try at the latch setup found and one a tolerance closer to the edge (single-shot decks
    of the same template): the first holds the new value, the second does not."""
    net = sh.periphery_netlist(BANK, build_root)
    s = latch[(TT.name, "setup", True, (0, 0))]["din"][1]
    tries = [(s, True), (round(s - 1.5 * sh.TOL_NS, 4), False)]
    decks = [sh.latch_deck(BANK, TT, net, "setup", True, f"try_setup_{k}", search=(off, off),
                           rounds=0) for k, (off, _) in enumerate(tries)]
    for (off, passes), res in zip(tries, run_many(decks, build_root)):
        assert (res["far_din"] > TT.vdd / 2) == passes, (off, res["far_din"])


@pytest.mark.sim
@pytest.mark.long      # the window bench on the 8x8: 10 minutes of two cores (README)
def test_window_answer_passes_and_a_step_closer_fails(window, build_root, t_after):
    """The window's answer is the bank's: a try there does the new access and nothing else, a
    try 1.5 tolerances closer to the edge does not."""
    lo, hi = window
    assert 0 < hi - lo <= sh.TOL_NS * (1 + 1e-6)
    assert _tries(build_root, t_after, [hi, round(hi - 1.5 * sh.TOL_NS, 4)],
                  "window_sides") == [True, False]


@pytest.mark.sim
@pytest.mark.long      # the window bench on the 8x8: 10 minutes of two cores (README)
def test_window_of_we_falling_is_wider_than_its_latch_instant(window, latch):
    """WE is one pin: a fall its latch does not take never reaches the array, so the window's
    setup is at least the latch's. It is well beyond: the write enable of the transparent latch
    still reaches the wordline drivers after the pulse has started (the write wordline of the
    row rises), so the latch's instant alone, which the Liberty once carried, lets WE fall where
    the bank does part of a write."""
    s_latch = latch[(TT.name, KIND, RISING, (0, 0))]["we"][1]
    assert window[1] >= s_latch - sh.TOL_NS
    assert window[1] - s_latch > 5 * sh.TOL_NS, (window, s_latch)


@pytest.mark.sim
@pytest.mark.long      # the window bench on the 8x8: 10 minutes of two cores (README)
def test_each_term_of_the_verdict_fails_alone(window, build_root, t_after):
    """At an offset 0.3 ns beyond the answer, the try passes with the access's own outcome and
    fails when one item of the expected outcome is wrong: one DOUT bit, one cell, or the access's
    own wordline not allowed (it rises: the wordline term)."""
    stim = sh.stimulus(BANK, TEST, RISING)
    right = sh.outcome(stim, stim.after)
    a = sh.window_rows(BANK)[0]
    wrongs = {"right": right,
              "dout": replace(right, dout=right.dout ^ 1),
              "cell": replace(right, contents={**right.contents, a: right.contents[a] ^ 2}),
              "wordline": replace(right, raised=frozenset())}
    off = round(window[1] + 0.3, 4)
    got = {k: _tries(build_root, t_after, [off], f"window_term_{k}", want=w)[0]
           for k, w in wrongs.items()}
    assert got == {"right": True, "dout": False, "cell": False, "wordline": False}


def test_strictest_is_the_largest_in_either_order():
    """A class's figure is the largest of its tests' (c-minmax: setup -0.31 / -0.45 gives -0.31,
    hold 0.33 / 0.47 gives 0.47), whichever test comes first; and so is each table entry."""
    assert sh.strictest([-0.31, -0.45]) == sh.strictest([-0.45, -0.31]) == -0.31
    assert sh.strictest([0.33, 0.47]) == sh.strictest([0.47, 0.33]) == 0.47
    one = {k: {e: [[0.1, -0.2]] for e in ("rise", "fall")} for k in ("setup", "hold")}
    two = {k: {e: [[-0.3, 0.4]] for e in ("rise", "fall")} for k in ("setup", "hold")}
    for order in ((one, two), (two, one)):
        rec = sh.class_tables({"addr_read": order[0], "addr_write": order[1]})
        assert rec["setup_table"]["addr"]["rise"] == [[0.1, 0.4]]
        assert rec["hold"]["addr"]["fall"] == 0.1


def test_an_entry_one_bit_test_did_not_judge_is_the_every_pin_tests_and_none_without_them():
    """A class entry is the largest of the tests judged there: a test of one address bit not
    judged at an entry (None) is left out of it, in either order; an every-pin test that has
    no entry leaves the class entry None."""
    lead = {k: {e: [[0.1, -0.2, None]] for e in ("rise", "fall")} for k in ("setup", "hold")}
    one = {k: {e: [[0.3, None, 0.5]] for e in ("rise", "fall")} for k in ("setup", "hold")}
    for order in (("addr_read", "addr2_read"), ("addr2_read", "addr_read")):
        tabs = dict(zip(order, (lead, one) if order[0] == "addr_read" else (one, lead)))
        rec = sh.class_tables(tabs)
        assert rec["setup_table"]["addr"]["rise"] == [[0.3, -0.2, None]]
        assert rec["hold"]["addr"]["fall"] == 0.3


def test_tests_change_the_access_their_class_can_change():
    """Each test moves only its class's pins, between the accesses named in its stimulus; the
    three words of the tests differ pairwise, so every outcome is told from the others."""
    p, np_, q = sh.patterns(BANK)
    assert len({p, np_, q}) == 3 and p ^ np_ == (1 << BANK.bits) - 1
    a, b = sh.window_rows(BANK)
    assert a ^ b == BANK.words - 1
    pins = {"addr": {f"a{i}" for i in range(BANK.addr_bits)}, "din":
            {f"d{i}" for i in range(BANK.bits)}, "we": {"we"}, "ce": {"ce"}}
    pins.update({f"addr{i}": {f"a{i}"} for i in range(BANK.addr_bits)})
    for test, cls in sh.class_tests(BANK).items():
        for rising in (True, False):
            s = sh.stimulus(BANK, test, rising)
            lv0 = sh._levels(BANK, s.before, 1.0)
            lv1 = sh._levels(BANK, s.after, 1.0)
            moved = {n for n in lv0 if lv0[n] != lv1[n]}
            assert moved == pins[test.split("_")[0] if test[4:5].isdigit() else cls], \
                (test, rising)
            assert all(lv1[n] == (1.0 if rising else 0.0) for n in moved), (test, rising)
            new, old = sh.outcome(s, s.after), sh.outcome(s, s.before)
            assert new != old, (test, rising)
    s = sh.stimulus(BANK, "ce_write", True)
    assert sh.outcome(s, s.before).raised == frozenset()
    assert sh.outcome(s, s.after) == sh.Outcome(q, {a: np_, b: np_}, frozenset({f"w{a}"}))


def test_every_address_bit_has_its_own_tests_on_every_macro():
    """ADDR is judged with every bit moving and with each bit alone, read and write (case
    c-addr-onebit: on the 16x16 ADDR[3] alone reached the row gates after the every-bit test's
    setup), on every bank of the family; the other classes keep one test per access."""
    for words, bits in ((8, 8), (16, 16), (64, 32)):
        bank = bank_of(words, bits)
        tests = sh.class_tests(bank)
        assert {t for t in tests if t.startswith("addr")} == \
            {"addr_read", "addr_write"} | {f"addr{i}_{a}" for i in range(bank.addr_bits)
                                           for a in ("read", "write")}
        assert {t: c for t, c in tests.items() if not t.startswith("addr")} == \
            {t: c for t, c in sh.TESTS.items() if not t.startswith("addr")}
        assert all(sh.class_of(t) == c for t, c in tests.items())
        for i in range(bank.addr_bits):
            assert sh.window_rows(bank, f"addr{i}_write") == (0, 1 << i)
    for bad in ("addr", "addrx_read", "dout", "din_read3"):
        with pytest.raises(ValueError):
            sh.class_of(bad)
    with pytest.raises(ValueError, match="unknown window test"):
        sh.stimulus(BANK, f"addr{BANK.addr_bits}_read", True)


def test_window_deck_checks_every_other_wordline(tmp_path):
    """The rendered deck checks every DOUT bit and every cell of the rows kept against the
    outcome, and every wordline but the access's own against WL_FRAC of VDD."""
    stim = sh.stimulus(BANK, "addr_read", False)
    deck = sh.window_deck(BANK, TT, tmp_path / "n.sp", stim, "setup", "d", 15.0,
                          bracket=(-0.5, -0.4))
    wl = re.findall(r"meas tran m([rw]\d+) max v\(xdut\.([rw]\d+)\)", deck.text)
    a = sh.window_rows(BANK)[0]
    assert {x for x, y in wl if x == y} == {f"{k}{r}" for k in "rw" for r in range(BANK.words)} \
        - {f"r{a}"}
    limit = re.search(r"if mw0 > ([\d.]+)", deck.text).group(1)
    assert float(limit) == pytest.approx(sh.WL_FRAC * TT.vdd)
    assert len(re.findall(r"find v\(dout\d+\)", deck.text)) == BANK.bits
    assert len(re.findall(r"find v\(\S+\.q\)", deck.text)) == BANK.bits * 2


def test_trimmed_bank_keeps_the_rows_of_the_tests():
    text = sh.trim.trim_schematic(bank_netlist.netlist(BANK, "ngspice"),
                                  set(sh.window_rows(BANK)), BANK.cell.name)
    kept = re.findall(r"^XC(\d+) .* zalvo_bitcell8t$", text, re.M)
    loads = re.findall(r"^XC(\d+) .* zalvo_bitcell8t_load$", text, re.M)
    # column and replica subcircuits, one line per row each
    assert sorted(set(map(int, kept))) == sorted(sh.window_rows(BANK))
    assert len(kept) == 2 * 2 and len(loads) == 2 * (BANK.words - 2)


class _Res(dict):
    """A deck's results as run_many returns them (values by name)."""
    seconds = 0.0


@pytest.mark.parametrize("bad", [
    dict(stage=1.0, lo=-0.3, hi=-0.2, tries=24.0, moved=0.0),     # the bracket never verified
    dict(stage=2.0, lo=-0.3, hi=-0.2, tries=24.0, moved=0.0),     # bisection not closed
])
def test_a_search_that_did_not_decide_stops_the_characterization(monkeypatch, tmp_path, bad):
    """A window search that ran out of tries before its bracket closed gives no figure: the
    characterization stops with the deck named, never writes the unfinished bracket."""
    good = dict(stage=2.0, lo=-0.31, hi=-0.30, tries=5.0, moved=0.0)
    monkeypatch.setattr(sh, "latch_instants", lambda bank, corners, build, grid: {
        (c.name, k, r, g): {cls: (-0.5, -0.49) for cls in sh.LATCH_NODE}
        for c in corners for k in ("setup", "hold") for r in (True, False) for g in grid})
    monkeypatch.setattr(sh, "window_netlist", lambda bank, build, rows=None: tmp_path / "n.sp")

    def run(decks, build):
        return [_Res(bad if k == 3 else good) for k in range(len(decks))]
    monkeypatch.setattr(sh, "run_many", run)
    with pytest.raises(RuntimeError, match="did not close"):
        sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=[(0, 0)], tests=["we"])
    monkeypatch.setattr(sh, "run_many", lambda decks, build: [_Res(good) for _ in decks])
    rec = sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=[(0, 0)], tests=["we"])
    assert rec[TT.name]["setup"]["we"] == {"rise": -0.3, "fall": -0.3}


def test_points_off_the_anchor_are_tried_at_its_distance_and_searched_when_they_fail(
        monkeypatch, tmp_path):
    """Off the anchor (grid point 0, 0) a point's entry is the offset tried there, its own latch
    instant plus the anchor's distance from its latch plus TOL_NS, when that try passes; after a
    failed try the next is one WINDOW_STEP_NS further (TRIES_OFF_ANCHOR in all), and a point
    whose tries all fail is bisected from the last, known to fail. window_searched tells
    bisections from tries."""
    grid = [(0, 0), (1, 0), (0, 1), (1, 1)]
    monkeypatch.setattr(sh, "latch_instants", lambda bank, corners, build, grid: {
        (c.name, k, r, g): {cls: (-0.5 + 0.1 * g[0], -0.49 + 0.1 * g[0]) for cls in sh.LATCH_NODE}
        for c in corners for k in ("setup", "hold") for r in (True, False) for g in grid})
    monkeypatch.setattr(sh, "window_netlist", lambda bank, build, rows=None: tmp_path / "n.sp")
    seen = []

    def run(decks, build):
        out = []
        for d in decks:
            seen.append(d.name)
            if "_try" in d.name:
                # (1, 0) passes at once, (0, 1) at its second try, (1, 1) at neither
                ok = "_d1c0_" in d.name or ("_d0c1_" in d.name and d.name.endswith("_try1"))
                out.append(_Res(ok0=float(ok)))
            elif "_d0c0_" in d.name:
                out.append(_Res(stage=2.0, lo=-0.31, hi=-0.30, tries=7.0, moved=1.0))
            else:
                assert "set moved = 1" in d.text      # its lower end has failed as a try
                out.append(_Res(stage=2.0, lo=-0.06, hi=-0.05, tries=3.0, moved=1.0))
        return out
    monkeypatch.setattr(sh, "run_many", run)
    rec = sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=grid, tests=["we"])[TT.name]
    tab = rec["window_tests"]["we"]["setup"]["rise"]
    first = -0.49 + 0.19 + sh.TOL_NS                           # the anchor's distance, + TOL
    assert tab[0][0] == -0.30                                  # the anchor's bisection
    assert tab[1][0] == pytest.approx(first + 0.1)             # passed at its first try
    assert tab[0][1] == pytest.approx(first + sh.WINDOW_STEP_NS)  # at its second
    assert tab[1][1] == -0.05                                  # bisected after both failed
    assert rec["window_searched"]["we"]["setup"]["rise"] == [[1, 0, None], [0, 1, None],
                                                             [None, None, None]]
    assert sum(n.endswith("_try") for n in seen) == 3 * 2 * 2
    assert sum(n.endswith("_try1") for n in seen) == 2 * 2 * 2
    with pytest.raises(ValueError, match="anchor"):
        sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=[(1, 0)], tests=["we"])


def test_one_bit_alone_is_tried_at_its_class_entry_and_searched_where_it_fails(
        monkeypatch, tmp_path):
    """At the anchor a test of one address bit is first tried at its class's entry from the
    every-bit test: where it passes the entry stays, where it fails it is bisected from there
    (the class's anchor entry stays a bisection). Off the anchor it is tried at the class's
    entry there moved by as much as its anchor entry lies beyond the class's, again
    WINDOW_STEP_NS further after a fail. Entries of `known` are not run again, nor the latch
    instants."""
    grid = [(0, 0), (1, 0)]
    monkeypatch.setattr(sh, "latch_instants", lambda bank, corners, build, grid: {
        (c.name, k, r, g): {cls: (-0.5 + 0.1 * g[0], -0.49 + 0.1 * g[0]) for cls in sh.LATCH_NODE}
        for c in corners for k in ("setup", "hold") for r in (True, False) for g in grid})
    monkeypatch.setattr(sh, "window_netlist", lambda bank, build, rows=None: tmp_path / "n.sp")
    seen = []

    def run(decks, build):
        out = []
        for d in decks:
            seen.append(d.name)
            one = "_addr1_read_setup_r_" in d.name
            if "_try" in d.name:
                # the lone bit fails its first try at either point, passes the second
                out.append(_Res(ok0=float(not (one and d.name.endswith("_try")))))
            elif one:     # the lone bit's anchor, bisected from the class entry
                assert "set moved = 1" in d.text and "set lo = -0.3\n" in d.text, d.name
                out.append(_Res(stage=2.0, lo=-0.23, hi=-0.22, tries=3.0, moved=1.0))
            else:
                out.append(_Res(stage=2.0, lo=-0.31, hi=-0.30, tries=7.0, moved=1.0))
        return out
    monkeypatch.setattr(sh, "run_many", run)
    tests = ["addr_read", "addr1_read"]
    rec = sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=grid, tests=tests)[TT.name]
    lead = -0.39 + 0.19 + sh.TOL_NS       # the every-bit test off the anchor (passed its try);
    # the lone bit's setup rise there starts 0.08 later (its anchor entry is)
    one = rec["window_tests"]["addr1_read"]
    assert one["setup"]["rise"][0][0] == -0.22 and one["hold"]["fall"][0][0] == -0.30
    assert one["setup"]["rise"][1][0] == pytest.approx(lead + 0.08 + sh.WINDOW_STEP_NS)
    assert one["setup"]["fall"][1][0] == pytest.approx(lead)
    assert rec["setup"]["addr"] == {"rise": -0.22, "fall": -0.30}
    assert rec["setup_table"]["addr"]["rise"][1][0] == pytest.approx(lead + 0.16)
    assert rec["window_searched"]["addr1_read"]["setup"]["rise"] == [
        [1, None, None], [0, None, None], [None, None, None]]
    assert rec["window_searched"]["addr1_read"]["hold"]["rise"][0][0] == 0
    assert rec["window_searched"]["addr_read"]["hold"]["rise"][0][0] == 1
    # the lone bit's first tries: 4 transitions at the anchor and 4 off it, one second try
    assert sum("_addr1_read_" in n and n.endswith("_try") for n in seen) == 8
    assert sum(n.endswith("_try1") for n in seen) == 1 and len(set(seen)) == len(seen)
    seen.clear()

    def no_latch(*args):
        raise AssertionError("the latch instants are run again")
    monkeypatch.setattr(sh, "latch_instants", no_latch)
    again = sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=grid, tests=tests,
                          known={TT.name: rec})[TT.name]
    assert seen == [] and again["setup_table"] == rec["setup_table"]
    with pytest.raises(ValueError, match="every-pin test"):
        sh.setup_hold(BANK, [TT], tmp_path, {TT.name: 12.8}, grid=grid, tests=["addr1_read"])
