"""The bank standby leakage row: the whole 16x16 bank idle at FF 3.6 V 125 C, both DOUT states,
and planted fault 11 (tests/faults/periphery_short.patch: the periphery's long devices back at
the minimum length, in a copy of zalvo/) that must raise the figure; the 8x8 bench against its
.ic reference. 47 s of CI's two cores (2026-12-17)."""
import json
import subprocess

import pytest

import planted
from zalvo.benches import timing
from zalvo.corners import parse
from zalvo.variant import bank_of

CORNER = "ff_3.6V_125C"


def _leak(zalvo_cmd, build):
    r = subprocess.run(zalvo_cmd + ["--build", str(build), "bank", "leakage"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr[-2000:]
    fig, = json.loads((build / "results" / "zalvo_sram_16x16_leakage.json").read_text())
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


# Planted fault 11 is caught by its rise over the design, not by the row: the design as generated
# fails the 50 pA/bit row already (266 pA/bit at 16x16), so "the row fails" holds with or without
# the fault. What separates two valid measurements of the same bank is the bench's own error: its
# two ways of holding the cells (a fading current kick, .ic on every cell node) agree within
# 0.01 % at 16x16 and 0.5 % at 8x8 (docs/leakage.md, the test below). A rise of at least RISE is
# twice the larger of the two; the fault measured +4.1 % (docs/leakage.md section 0).
RISE = 0.01


@pytest.mark.sim
def test_planted_short_periphery_raises_leakage(nominal, fault_runs, spec_rows):
    build, nom = nominal
    f = planted.fault("periphery-short")
    d = planted.folder(fault_runs, f)
    fig = _leak(planted.source_copy(f, d), d / "build")
    rise = fig["value"] / nom["value"] - 1
    caught = rise >= RISE
    planted.record(fault_runs, f, caught, f"bank_leakage {fig['value']:.2f} pA/bit "
                   f"(+{100 * rise:.2f} % over the design; caught at +{100 * RISE:g} %)",
                   planted.row_figure(spec_rows(build)["bank_leakage"]))
    assert caught, (fig["value"], nom["value"])
    # both states rise: the long devices leak in either
    for state, uw in fig["detail"]["leakage_states_uw"].items():
        assert uw > nom["detail"]["leakage_states_uw"][state], state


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
