"""Case c-addr-race: the committed 16x16 netlist (macros/zalvo_sram_16x16/zalvo_sram_16x16.sp,
schematic; the rows of words 2 and 3 complete, every other row trimmed to its load as the window
bench does, benches/trim.py, which keeps every wordline and its driver: a try of the whole bank
takes three times as long) read and written with ADDR[0] or every DIN bit changing just inside
the setup and just past the hold that its committed Liberty of the same corner states (bus ADDR / DIN, the smallest
data and CLK slews), so a later Liberty is held to it too.

Stimulus of the case: CLK and the data 0.2 ns linear ramps; 10 fF on each DOUT; the output latches
holding 0x0F0F before the edge. Read: CE high, WE low, ADDR[3:1] = 001, ADDR[0] falling from word
3 (0xFF00) to word 2 (0x00FF). Write: CE and WE high, ADDR = 2, every DIN bit
rising (word 2 holding 0x0000 before) or falling (0xFFFF before). The Liberty's meaning: a
transition tau = -setup - 1/64 ns after CLK is taken (the new word read with no other row's read
wordline above WL_FRAC of VDD, or the new data written), one tau = hold + 1/32 ns is not (the old
word read, or the old data written). Each try reads DOUT and the cells once the access pulse is
over (benches/setup_hold.py judge_after_ns of the committed pulse width). The window bench
judges every corner, class and edge in the characterization; this case re-reads the committed
files on the case's own stimulus."""
import json
import re
from pathlib import Path

import pytest

from zalvo.benches import setup_hold as sh
from zalvo.corners import parse
from zalvo.ngspice import run_many
from zalvo.variant import bank_of
from zalvo.views import liberty

ROOT = Path(__file__).resolve().parents[1]
BANK = bank_of(16, 16)
MACRO = ROOT / "macros" / BANK.name
CHAR = json.loads((MACRO / "characterization.json").read_text())["corners"]
WORD2, WORD3, DOUT0 = 0x00FF, 0xFF00, 0x0F0F
READ = sh.Stimulus(sh.Inputs(1, 0, 3, 0), sh.Inputs(1, 0, 2, 0), {2: WORD2, 3: WORD3}, DOUT0)
FULL = 0xFFFF
ROWS = {2, 3}     # the rows the case's accesses touch


def write(rising: bool) -> sh.Stimulus:
    old, new = (0, FULL) if rising else (FULL, 0)
    return sh.Stimulus(sh.Inputs(1, 1, 2, old), sh.Inputs(1, 1, 2, new), {2: old}, DOUT0)


def constraint(corner: str, bus: str, kind: str, edge: str) -> float:
    """The committed Liberty's {kind}_rising {edge}_constraint of `bus` at the smallest slews."""
    text = (MACRO / liberty.file_name(BANK, corner)).read_text()
    body = text.split(f"bus ({bus})")[1].split(f"timing_type : {kind}_rising")[1]
    body = body.split("timing ()")[0]
    m = re.search(rf'{edge}_constraint \(\w+\) {{\s*values \(\s*"([^"]*)"', body)
    return float(m.group(1).split(",")[0])


# (corner, part, edge, side): the read at the four Liberty corners, both sides; the write both
# sides at TT and on the setup side at the corners where the case saw new data lost (FF 3.6 V
# -40 C, SS 2.0 V 125 C)
CASES = ([(c, "addr", "fall", s) for c in ("tt_3.3V_27C", "ss_2.0V_125C", "ff_3.6V_-40C",
                                             "ff_3.6V_125C") for s in ("setup", "hold")]
         + [("tt_3.3V_27C", "din", e, s) for e in ("rise", "fall") for s in ("setup", "hold")]
         + [(c, "din", e, "setup") for c in ("ff_3.6V_-40C", "ss_2.0V_125C")
            for e in ("rise", "fall")])


def _deck(net, corner: str, part: str, edge: str, side: str):
    """The deck of one case: the tries of one side of the window ("setup": taken, "hold": not
    taken), and their tau (ns after CLK)."""
    c = parse(corner)
    stim = READ if part == "addr" else write(edge == "rise")
    bus = "ADDR" if part == "addr" else "DIN"
    if side == "setup":
        offs = [round(constraint(corner, bus, "setup", edge) + 1 / 64, 4)]
        if part == "addr" and corner == "tt_3.3V_27C":
            offs.append(-0.2)     # the case's tau 0.2 ns: the new word
    else:
        offs = [round(constraint(corner, bus, "hold", edge) + 1 / 32, 4)]
    deck = sh.window_deck(BANK, c, net, stim, side,
                          f"case_addr_race_{part}_{edge}_{side}_{corner}",
                          sh.judge_after_ns(CHAR[corner]["pulse_ns"]), tries=offs,
                          rows=ROWS, load_ff=10.0)
    return deck, [-o if side == "setup" else o for o in offs]


@pytest.fixture(scope="module")
def runs(build_root):
    """Every case's deck, run in one batch across the cores: {case: (tau list, readings)}."""
    net = build_root / f"{BANK.name}_rows23.sp"
    net.write_text(sh.trim.trim_schematic((MACRO / f"{BANK.name}.sp").read_text(), ROWS,
                                          BANK.cell.name))
    made = [_deck(net, *case) for case in CASES]
    got = run_many([d for d, _ in made], build_root)
    return {case: (taus, res) for case, (_, taus), res in zip(CASES, made, got)}


@pytest.mark.sim
@pytest.mark.parametrize("corner,part,edge,side", CASES)
def test_addr_race_case(runs, corner, part, edge, side):
    c = parse(corner)
    stim = READ if part == "addr" else write(edge == "rise")
    taus, res = runs[(corner, part, edge, side)]
    inp = stim.after if side == "setup" else stim.before
    want = sh.outcome(stim, inp)
    for k, tau in enumerate(taus):
        dout = sum(1 << i for i in range(BANK.bits) if res[f"mo{i}_{k}"] > c.vdd / 2)
        raised = {f"{kd}{r}": res[f"m{kd}{r}_{k}"] for r in range(BANK.words) for kd in "rw"
                  if f"{kd}{r}" not in want.raised}
        high = {n: v for n, v in raised.items() if v > sh.WL_FRAC * c.vdd}
        word = sum(1 << i for i in range(BANK.bits) if res[f"mc2_{i}_{k}"] > 0)
        what = f"{corner} {part} {edge} tau {tau:+.4f} ns ({side} side)"
        assert len(raised) == 2 * BANK.words - 1, what     # every other wordline read
        if part == "addr":
            assert dout == want.dout, f"{what}: DOUT {dout:#06x}, expected {want.dout:#06x}"
        else:
            assert word == want.contents[2], f"{what}: word 2 {word:#06x}, " \
                                             f"expected {want.contents[2]:#06x}"
        assert not high, f"{what}: other wordlines raised {high}"
        assert res[f"ok{k}"] == 1, what
