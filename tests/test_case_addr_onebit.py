"""Case c-addr-onebit (tests/cases/c-addr-onebit/case.json): the committed 16x16 and 8x8
netlists (schematic; the case's two rows complete, every other row trimmed to its load as the
window bench does) read, and the 16x16 written, with ONE address bit moving alone just inside
the ADDR setup that the committed Liberty of the same corner states (bus ADDR, the smallest data
and CLK slews, the bit's own edge), so a later Liberty is held to it too.

The case's rule: tau = -setup - 1/64 ns after CLK is taken: a read returns word NEW with no
other wordline above WL_FRAC of VDD, a write stores DIN in NEW and keeps OLD, with no other
wordline raised. CLK and the bit 0.2 ns linear ramps, 10 fF on each DOUT; OLD holds 0x5555 and
NEW 0xAAAA (8x8: 0x55, 0xAA), the output latches 0x00FF (0x0F), DIN 0xA5A5. Each try reads
DOUT and the cells once the access pulse is over (benches/setup_hold.py judge_after_ns of the
committed pulse width) and every wordline throughout. The ADDR tests of every-bit moves
passed here while one slow bit alone read neither word: the window bench now judges each
address bit alone too (setup_hold.class_tests)."""
import json
from pathlib import Path

import pytest

from zalvo.benches import setup_hold as sh
from zalvo.corners import parse
from zalvo.ngspice import run_many
from zalvo.variant import bank_of
from zalvo.views import agree, liberty

ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((Path(__file__).parent / "cases" / "c-addr-onebit" / "case.json").read_text())
BANKS = {16: bank_of(16, 16), 8: bank_of(8, 8)}
# (bank bits, corner, op, bit, old word, new word, edge), as the case lists them
CASES = [(bits, c["corner"], c["op"], c["bit"], c["old"], c["new"], c["edge"])
         for bits, key in ((16, "cases"), (8, "cases_8x8")) for c in CASE[key]]
assert len(CASES) == 15, "the case lists 7 cases on the 16x16 and 8 on the 8x8"
TAU_INSIDE_NS = 1 / 64


def words(bits: int) -> tuple[int, int, int, int]:
    """OLD's word, NEW's word, the output latches and DIN of the case."""
    rep = lambda byte: int(byte * (bits // 8), 16)
    return rep("55"), rep("AA"), (1 << (bits // 2)) - 1, rep("A5")


def stimulus(bits, op, old, new) -> sh.Stimulus:
    w_old, w_new, dout, din = words(bits)
    wr = int(op == "write")
    return sh.Stimulus(sh.Inputs(1, wr, old, din), sh.Inputs(1, wr, new, din),
                       {old: w_old, new: w_new}, dout)


def macro(bank) -> Path:
    return ROOT / "macros" / bank.name


def setup_ns(bank, corner: str, edge: str) -> float:
    """The committed Liberty's ADDR setup_rising {edge}_constraint at the smallest slews."""
    return agree.read_liberty(macro(bank) / liberty.file_name(bank, corner))["setup"]["addr"][edge]


@pytest.fixture(scope="module")
def runs(build_root):
    """Every case's deck, run in one batch across the cores: {case: (tau, readings)}."""
    made = {}
    for case in CASES:
        bits, corner, op, bit, old, new, edge = case
        bank = BANKS[bits]
        assert old ^ new == 1 << bit and ((new >> bit) & 1) == (edge == "rise"), case
        rows = tuple(sorted((old, new)))
        net = build_root / f"{bank.name}_onebit_rows{rows[0]}_{rows[1]}.sp"
        if not net.exists():
            net.write_text(sh.trim.trim_schematic((macro(bank) / f"{bank.name}.sp").read_text(),
                                                  set(rows), bank.cell.name))
        char = json.loads((macro(bank) / "characterization.json").read_text())["corners"]
        off = round(setup_ns(bank, corner, edge) + TAU_INSIDE_NS, 4)
        made[case] = (-off, sh.window_deck(
            bank, parse(corner), net, stimulus(bits, op, old, new), "setup",
            f"case_addr_onebit_{bank.name}_{op}_a{bit}_{edge}_{corner}",
            sh.judge_after_ns(char[corner]["pulse_ns"]), clk_ramp=0.2, data_ramp=0.2,
            tries=[off], rows=rows, load_ff=10.0))
    got = run_many([d for _, d in made.values()], build_root)
    return {case: (tau, res) for case, (tau, _), res in zip(made, made.values(), got)}


@pytest.mark.sim
@pytest.mark.parametrize("bits,corner,op,bit,old,new,edge", CASES)
def test_addr_onebit_case(runs, bits, corner, op, bit, old, new, edge):
    bank, c = BANKS[bits], parse(corner)
    stim = stimulus(bits, op, old, new)
    want = sh.outcome(stim, stim.after)
    tau, res = runs[(bits, corner, op, bit, old, new, edge)]
    what = f"{bank.name} {corner} {op} ADDR[{bit}] alone {edge} tau {tau:+.4f} ns"
    raised = {f"{k}{r}": res[f"m{k}{r}_0"] for r in range(bank.words) for k in "rw"
              if f"{k}{r}" not in want.raised}
    assert len(raised) == 2 * bank.words - 1, what      # every other wordline read
    high = {n: round(v, 3) for n, v in raised.items() if v > sh.WL_FRAC * c.vdd}
    dout = sum(1 << i for i in range(bank.bits) if res[f"mo{i}_0"] > c.vdd / 2)
    cells = {r: sum(1 << i for i in range(bank.bits) if res[f"mc{r}_{i}_0"] > 0)
             for r in (old, new)}
    assert dout == want.dout, f"{what}: DOUT {dout:#x}, expected {want.dout:#x}"
    assert cells == want.contents, f"{what}: words {cells}, expected {want.contents}"
    assert not high, f"{what}: other wordlines raised (V) {high}"
    assert res["ok0"] == 1, what

