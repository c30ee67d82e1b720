"""Case c-views-agree: one quantity, one figure. Every committed macro's Liberty (each corner),
datasheet and Verilog model, and the example SDC, read back and compared pair by pair
(zalvo/views/agree.py): clock-to-DOUT at the march's edge and load, the access times the
datasheet reports, minimum period and pulse widths, max_capacitance against the access limit and
the library's max transition, setup/hold columns, pin capacitance, leakage. Then damaged copies,
one figure each just past its tolerance (and one just inside), in one corner's file with the
others as committed, and views that are missing or do not parse. No simulation."""
import re
import shutil
from pathlib import Path

import pytest

from conftest import committed_macros
from zalvo.spec import load_table
from zalvo.views import agree, liberty

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "examples" / "orfs" / "constraint.sdc"
BANKS = committed_macros()
LIMIT = next(r for r in load_table() if r.id == "access_time").limit
BANK = BANKS["16x16"]
SS, TT = "ss_2.0V_125C", "tt_3.3V_27C"


def _check(folder: Path, sdc: Path = SDC, bank=BANK) -> list[str]:
    return agree.disagreements(bank, folder, sdc, LIMIT)


@pytest.mark.parametrize("size", list(BANKS))
def test_committed_views_agree(size):
    bank = BANKS[size]
    assert _check(ROOT / "macros" / bank.name, bank=bank) == []


@pytest.fixture
def copy(tmp_path):
    d = tmp_path / BANK.name
    shutil.copytree(ROOT / "macros" / BANK.name, d)
    shutil.copy(SDC, tmp_path / "constraint.sdc")
    return d


def _edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))


def _lib(d: Path, corner: str) -> Path:
    return d / liberty.file_name(BANK, corner)


def _row(d: Path, corner: str) -> list[str]:
    ln = next(l for l in (d / f"{BANK.name}_datasheet.md").read_text().splitlines()
              if l.startswith(f"| {corner} |") and "/" in l.split("|")[2])
    return ln, [x.strip() for x in ln.strip().strip("|").split("|")]


def _set_row(d: Path, corner: str, col: int, value: str) -> None:
    ln, cells = _row(d, corner)
    cells[col] = value
    _edit(d / f"{BANK.name}_datasheet.md", ln, "| " + " | ".join(cells) + " |")


def test_datasheet_access_past_rounding_fails_inside_passes(copy):
    lib = agree.read_liberty(_lib(copy, SS))
    rise = agree.march_entry(lib, "cell_rise")
    _, cells = _row(copy, SS)
    fall = cells[1].split(" / ")[1]
    _set_row(copy, SS, 1, f"{rise + 0.004:.3f} / {fall}")        # inside the 2-decimal rounding
    assert _check(copy, copy.parent / "constraint.sdc") == []
    _set_row(copy, SS, 1, f"{rise + 0.007:.3f} / {fall}")
    got = _check(copy, copy.parent / "constraint.sdc")
    assert len(got) == 1 and "clock-to-DOUT rise" in got[0] and SS in got[0], got


def test_rise_and_fall_swapped_in_the_datasheet_fail(copy):
    _, cells = _row(copy, TT)
    r, f = cells[1].split(" / ")
    _set_row(copy, TT, 1, f"{f} / {r}")
    got = _check(copy, copy.parent / "constraint.sdc")
    assert any("clock-to-DOUT rise" in g for g in got) and any("clock-to-DOUT fall" in g for g in got)


def test_verilog_faster_than_the_slowest_liberty_fails(copy):
    v = copy / f"{BANK.name}.v"
    t = agree.read_verilog(v)
    _edit(v, f"T_ACCESS = {t:.3f};", f"T_ACCESS = {t - 0.002:.3f};")
    got = _check(copy, copy.parent / "constraint.sdc")
    assert got and all("T_ACCESS" in g for g in got), got


def test_liberty_faster_than_a_reported_access_fails(copy):
    """The datasheet's own access row 1 % above the Liberty (the issue's case: 12 %)."""
    ds = copy / f"{BANK.name}_datasheet.md"
    lib = agree.read_liberty(_lib(copy, SS))
    worst = max(agree.march_entry(lib, g) for g in ("cell_rise", "cell_fall"))
    m = re.search(rf"^\| access_time \| ([\d.]+) ns", ds.read_text(), re.M)
    _edit(ds, m.group(0), f"| access_time | {worst * 1.01:.2f} ns")
    got = _check(copy, copy.parent / "constraint.sdc")
    assert any("(faster)" in g and SS in g for g in got), got


def test_min_period_one_corner_off_fails(copy):
    lib = _lib(copy, TT)
    p = agree.read_liberty(lib)["min_period"]
    _edit(lib, f"min_period : {p:.4f} ;", f"min_period : {p + 0.01:.4f} ;")
    got = _check(copy, copy.parent / "constraint.sdc")
    assert got and all(TT in g and "min_period" in g for g in got), got


def test_sdc_period_under_the_slow_corner_fails(copy):
    sdc = copy.parent / "constraint.sdc"
    period, _ = agree.read_sdc(sdc)
    ss = agree.read_liberty(_lib(copy, SS))["min_period"]
    _edit(sdc, f"set clk_period {period:g}", f"set clk_period {ss - 0.01:.2f}")
    got = _check(copy, sdc)
    assert len(got) == 1 and "clocks the example" in got[0] and SS in got[0], got


def test_sdc_quotation_off_fails(copy):
    sdc = copy.parent / "constraint.sdc"
    _, quoted = agree.read_sdc(sdc)
    q = quoted[BANK.name][SS]
    _edit(sdc, f"{SS} {q:.2f} ns", f"{SS} {q + 0.02:.2f} ns")
    got = _check(copy, sdc)
    assert len(got) == 1 and "SDC quotes" in got[0], got


def test_max_capacitance_past_the_max_transition_fails(copy):
    """max_capacitance moved to the largest load in one corner's file: its transition breaks the
    library's max transition there (the issue's case, 2.49 ns against 1.8 ns)."""
    lib = _lib(copy, SS)
    cap = agree.read_liberty(lib)["max_cap_pf"]
    _edit(lib, f"max_capacitance : {cap:.5f} ;", "max_capacitance : 0.15000 ;")
    got = _check(copy, copy.parent / "constraint.sdc")
    assert len(got) == 1 and "transition" in got[0] and SS in got[0], got


def test_setup_column_min_for_max_fails(copy):
    """The datasheet's setup column written as the smaller edge of the Liberty's two."""
    lib = agree.read_liberty(_lib(copy, SS))
    _, cells = _row(copy, SS)
    setups = cells[2].split(" / ")
    for k, (cls, _) in enumerate(agree.CLASSES):
        lo, hi = sorted(lib["setup"][cls].values())
        if hi - lo > 0.01:
            setups[k] = f"{lo:.2f}"
            break
    else:
        pytest.fail("no class with unequal setup edges at SS")
    _set_row(copy, SS, 2, " / ".join(setups))
    got = _check(copy, copy.parent / "constraint.sdc")
    assert len(got) == 1 and "setup" in got[0], got


def test_missing_or_garbled_view_does_not_pass(copy):
    sdc = copy.parent / "constraint.sdc"
    lib = _lib(copy, SS)
    text = lib.read_text()
    _edit(lib, "min_period :", "min_period_garbled :")
    with pytest.raises(agree.ViewError, match="min_period"):
        _check(copy, sdc)
    lib.write_text(text.replace("cell_rise (", "cell_rise_x (", 1))
    with pytest.raises(agree.ViewError, match="cell_rise"):
        _check(copy, sdc)
    lib.unlink()
    with pytest.raises(agree.ViewError, match="missing"):
        _check(copy, sdc)
    shutil.copy(ROOT / "macros" / BANK.name / lib.name, lib)
    _, cells = _row(copy, TT)
    _set_row(copy, TT, 5, "n/a")
    with pytest.raises(agree.ViewError, match="not a number"):
        _check(copy, sdc)
