"""The bank standby leakage row (issue 11): the whole 16x16 bank idle at FF 3.6 V 125 C, both DOUT
states, and the planted fault (the periphery's long devices back at the minimum length) that must
raise the figure and fail the row (worse DOUT state only). Three 16x16 leakage decks and
two 8x8 ones (the bench against the .ic reference): 59 s of CI's two cores on 2026-12-17."""
import json
import subprocess

import pytest

from zalvo.benches import timing
from zalvo.benches.run_bank import short_periphery
from zalvo.corners import parse
from zalvo.description import RELIABILITY_MIN_L, Bank, Device
from zalvo.variant import bank_of

CORNER = "ff_3.6V_125C"


def test_short_periphery_moves_every_long_device_to_the_minimum():
    bank = Bank()
    short = short_periphery(bank)
    per, sp = bank.periphery, short.periphery
    moved = [k for k, v in vars(per).items() if isinstance(v, Device) and v != getattr(sp, k)]
    assert "delay_n" in moved and "delay_p" in moved
    for k, v in vars(sp).items():
        if isinstance(v, Device):
            assert v.l == RELIABILITY_MIN_L[v.kind] or v == getattr(per, k)
            assert v.l <= getattr(per, k).l and v.w == getattr(per, k).w


def _leak(zalvo_cmd, build, *extra):
    r = subprocess.run(zalvo_cmd + ["--build", str(build), "bank", "leakage", *extra],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr[-2000:]
    name = "zalvo_sram_16x16_leakage" + ("_fault" if extra else "")
    fig, = json.loads((build / "results" / f"{name}.json").read_text())
    return fig


@pytest.fixture(scope="module")
def nominal(zalvo_cmd, build_root):
    build = build_root / "bank_leak"
    return build, _leak(zalvo_cmd, build)


@pytest.mark.sim
def test_bank_leakage_is_measured_in_both_dout_states(nominal, spec_rows):
    build, f = nominal
    assert f["row"] == "bank_leakage" and f["corner"] == CORNER and f["view"] == "schematic"
    st = f["detail"]["leakage_states_uw"]
    assert set(st) == {"DOUT=1", "DOUT=0"}
    # the row's figure is the worse state; DOUT = 0 leaks through the output drivers' wide p
    assert f["detail"]["leakage_uw"] == max(st.values()) and st["DOUT=0"] > st["DOUT=1"]
    bits = 16 * 16
    assert f["value"] == pytest.approx(max(st.values()) / 3.6 * 1e-6 / bits * 1e12)
    # at least the array's own leakage (the cell row's 43.4 pA/bit at the worse value, a
    # checkerboard averages the two values)
    assert f["value"] > 30
    row = spec_rows(build)["bank_leakage"]      # a size row: the variant that set it is named
    assert row["value"] == pytest.approx(f["value"]) and row["corner"] == f"{CORNER} 16x16"


@pytest.mark.sim
def test_planted_short_periphery_raises_leakage_and_fails_the_row(nominal, zalvo_cmd,
                                                                    build_root, spec_rows):
    _, nom = nominal
    build = build_root / "bank_leak_fault"
    f = _leak(zalvo_cmd, build, "--fault", "periphery-short")
    assert f["detail"]["fault"] == "periphery-short"
    # a deterministic simulation: any rise beyond 1 % is the fault, not noise
    assert f["value"] > 1.01 * nom["value"], (f["value"], nom["value"])
    row = spec_rows(build)["bank_leakage"]
    assert row["verdict"] == "fail" and not row["passed"], row
    rc = subprocess.run(zalvo_cmd + ["--build", str(build), "spec", "--require", "bank_leakage"],
                        capture_output=True).returncode
    assert rc == 1


@pytest.mark.sim
def test_kicked_cells_read_what_fixed_cells_read(build_root):
    """The bench holds each cell's state by a current kick that fades out (templates/
    bank_leakage.cir.j2), not by .ic on both its nodes (whose cost grows with the square of the
    bank): on the 8x8 at FF 3.6 V 125 C, both DOUT states, the two agree within 0.5 % (16x16 and
    32x16 within 0.01 %, docs/leakage.md)."""
    bank = bank_of(8, 8)
    corner = [parse(CORNER)]
    kick = timing.leakage(bank, corner, build_root / "leak_kick")[CORNER]["leakage_states_uw"]
    fixed = timing.leakage(bank, corner, build_root / "leak_ic", ic_cells=True)[CORNER]
    for state, uw in fixed["leakage_states_uw"].items():
        assert kick[state] == pytest.approx(uw, rel=0.005), state
