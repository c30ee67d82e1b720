"""CI's held rows (.ci/held.toml, `.ci/report.py CI --held`): the table against the
specification's, then the gate on made-up CI folders and made-up committed figures: every figure
in place and inside its limit passes; one figure missing, not a number, or just past its limit
(each row, each side) fails; a row listed as not met that passes fails; committed figures count
only for the entries marked `source = "committed"`, and this run's figures never for those; a
table or results file that does not parse fails. No simulation."""
import importlib.util
import json
import math
import tomllib
from pathlib import Path

import pytest

from zalvo import spec, unmet, variant
from zalvo.results import Figure

ROOT = Path(__file__).resolve().parents[1]
_s = importlib.util.spec_from_file_location("ci_report", ROOT / ".ci" / "report.py")
report = importlib.util.module_from_spec(_s)
_s.loader.exec_module(report)

ROWS = {r.id: r for r in spec.load_table()}
HELD = tomllib.loads(report.HELD.read_text())["held"]
BANK = variant.parse(report.HELD_VARIANT)
TT = "tt_3.3V_27C"


@pytest.fixture
def tmp(tmp_path):
    """Made-up figures live under a `synthetic` folder, which the CI report leaves out."""
    (tmp_path / "synthetic").mkdir()
    return tmp_path / "synthetic"

def _corners(names) -> list[str]:
    out = []
    for c in names:
        out += spec.ptgrid() if c == "ptgrid" else [c]
    return out


# ---- the table against the specification

def test_every_row_of_the_specification_is_held():
    assert {e["row"] for e in HELD} == set(ROWS)


def test_committed_figures_are_held_only_where_the_bench_does_not_fit_ci():
    """The bounce rows at both corners of their table, and the march's rows at TT and FF -40 C
    beside CI's own figures at SS (README, "Two commands")."""
    got = {(e["row"], tuple(e["corners"])) for e in HELD if e.get("source") == "committed"}
    march = ("tt_3.3V_27C", "ff_3.6V_-40C")
    assert got == {("ground_bounce", tuple(ROWS["ground_bounce"].corners)),
                   ("vdd_droop", tuple(ROWS["vdd_droop"].corners)),
                   ("access_time", march), ("read_swing", march)}
    assert {e.get("source", "run") for e in HELD} == {"run", "committed"}
    for row in ("access_time", "read_swing"):
        assert any(e["row"] == row and e.get("source") is None and e["corners"] == ["ss_2.0V_125C"]
                   for e in HELD)


@pytest.mark.parametrize("row", sorted(ROWS))
def test_held_corners_cover_typical_and_two_extremes_of_the_table(row):
    """On each view, over the row's entries (this run's and committed figures)."""
    r = ROWS[row]
    table = _corners(r.corners)
    for view in {e["view"] for e in HELD if e["row"] == row}:
        held = {c for e in HELD if e["row"] == row and e["view"] == view
                for c in _corners(e["corners"])}
        if len(table) <= 3:
            assert set(table) <= held, (view, table)
        else:
            assert TT not in table or TT in held, view
            assert len(held & set(table)) >= 3, (view, table)
    for e in (e for e in HELD if e["row"] == row):
        assert set(e.get("mc_corners", [])) <= set(r.mc_corners), e
        assert not r.view or e["view"] == r.view, e
    mc = set().union(*(e.get("mc_corners", []) for e in HELD if e["row"] == row))
    assert len(r.mc_corners) > 3 or set(r.mc_corners) <= mc, row


@pytest.mark.parametrize("i", range(len(HELD)))
def test_met_as_the_committed_figures_say(i):
    """A row listed met is not failed by the committed figures of today's cell and netlist (the
    file sizes have none), and one listed not met is failed by them."""
    e = HELD[i]
    st, = spec.evaluate([ROWS[e["row"]]], unmet.committed_cell() + unmet.committed(BANK))
    assert (st.verdict == "fail") == (e.get("met", True) is False), (e, st.value)


# ---- the gate on made-up CI folders

def _good(row: spec.Row) -> float:
    lim = row.limit
    return (lim * 0.5 if lim else -1.0) if row.check in ("le", "lt") else lim * 2 + 1


def _figures(entry: dict, value: float | None = None) -> list[dict]:
    r = ROWS[entry["row"]]
    v = _good(r) if value is None else value
    if entry.get("met", True) is False:
        v = r.limit * 2 + 1 if r.check in ("le", "lt") else r.limit * 0.5
    src = entry.get("source", "run")     # where the gate reads it: this run's folder or committed
    out = [dict(row=r.id, corner=c, value=v, view=entry["view"], kind="nominal", detail={}, src=src)
           for c in _corners(entry["corners"])]
    out += [dict(row=r.id, corner=c, value=v, view=entry["view"], kind="mc", detail={}, src=src)
            for c in entry.get("mc_corners", [])]
    return out


def _fig(f: dict) -> dict:
    return {k: v for k, v in f.items() if k != "src"}


def _run(figs: list[dict]) -> list[dict]:
    return [_fig(f) for f in figs if f["src"] == "run"]


def _committed(figs: list[dict]) -> list[Figure]:
    return [Figure(**_fig(f)) for f in figs if f["src"] == "committed"]


def _ci(tmp: Path, figs: list[dict]) -> Path:
    ci = tmp / "ci"
    res = ci / "pytest" / "t0" / "build" / "results"
    res.mkdir(parents=True)
    size = [f for f in figs if f["row"] in variant.SIZE_ROWS]
    (res / f"{BANK.name}_held.json").write_text(json.dumps(size))
    (res / "cell.json").write_text(json.dumps([f for f in figs if f not in size]))
    return ci


def _all(skip: int | None = None) -> list[dict]:
    return [f for k, e in enumerate(HELD) if k != skip for f in _figures(e)]


def _held(tmp: Path, figs: list[dict], table: Path = report.HELD) -> int:
    """The gate on a made-up CI folder, the committed entries' figures given as the committed
    figures."""
    return report.held(_ci(tmp, _run(figs)), table, committed=_committed(figs))


def test_every_figure_in_place_passes(tmp, capsys):
    assert _held(tmp, _all()) == 0
    out = capsys.readouterr().out
    assert f"held rows: {len(HELD)} of {len(HELD)} as listed" in out


def test_committed_figures_count_only_where_listed(tmp, capsys):
    """An empty CI folder with today's committed figures: every row not measured here but those
    held on committed figures, which hold."""
    assert report.held(_ci(tmp, [])) == 1
    out = capsys.readouterr().out
    n = sum(e.get("source") != "committed" for e in HELD)
    assert out.count("NOT MEASURED here") == n
    assert out.count("(extracted, committed)") == len(HELD) - n
    assert f"held rows: {len(HELD) - n} of {len(HELD)} as listed" in out


def test_this_runs_figures_do_not_count_for_a_committed_row(tmp, capsys):
    """Every figure in this run's folder and none committed: the committed rows fail."""
    figs = _all()
    assert report.held(_ci(tmp, [_fig(f) for f in figs]), committed=[]) == 1
    out = capsys.readouterr().out
    n = sum(e.get("source") == "committed" for e in HELD)
    assert out.count("NO COMMITTED FIGURE on today's netlist") == n


MET = [k for k, e in enumerate(HELD) if e.get("met", True)]


@pytest.mark.parametrize("k", MET)
@pytest.mark.parametrize("side,expect", [("inside", 0), ("past", 1)])
def test_one_figure_just_past_the_limit_fails(tmp, k, side, expect):
    """The last corner of one row 1 % inside or past its limit, every other figure well inside."""
    e, r = HELD[k], ROWS[HELD[k]["row"]]
    ge = r.check in ("ge", "gt")
    lim = r.limit if r.limit else 1e-3       # a limit of 0: just above or below it
    if side == "inside":
        v = lim * 1.01 if ge else (lim * 0.99 if r.limit else -1e-3)
    else:
        v = lim * 0.99 if ge and r.limit else (-1e-3 if ge else lim * 1.01)
    mine = _figures(e)
    mine[-1]["value"] = v
    assert _held(tmp, _all(skip=k) + mine) == expect, (e["row"], side, v)


@pytest.mark.parametrize("k", range(len(HELD)))
@pytest.mark.parametrize("which", [0, -1])
def test_one_figure_missing_or_nan_fails(tmp, k, which):
    mine = _figures(HELD[k])
    gone = mine[:which] + mine[which + 1:] if which == 0 else mine[:-1]
    assert _held(tmp / "gone", _all(skip=k) + gone) == 1
    mine[which]["value"] = math.nan
    assert _held(tmp / "nan", _all(skip=k) + mine) == 1


def test_a_row_listed_not_met_that_passes_fails(tmp, capsys):
    k = next(k for k, e in enumerate(HELD) if e.get("met", True) is False)
    e, r = HELD[k], ROWS[HELD[k]["row"]]
    mine = _figures(e)
    for f in mine:
        f["value"] = _good(r)
    assert _held(tmp, _all(skip=k) + mine) == 1
    assert "held.toml is wrong" in capsys.readouterr().out


@pytest.mark.parametrize("text", ['[[held]]\nrow = "hold_snm"\n', '[[held]]\nrow = "nokit_row"\n'
                                  'view = "schematic"\ncorners = ["tt_3.3V_27C"]\n', "[[held"])
def test_a_table_that_does_not_parse_fails(tmp, capsys, text):
    table = tmp / "held.toml"
    table.write_text(text)
    assert _held(tmp, _all(), table) == 1
    assert "ci: the held rows cannot be judged" in capsys.readouterr().out


def test_a_results_file_that_does_not_parse_fails(tmp):
    figs = _all()
    ci = _ci(tmp, _run(figs))
    f = ci / "pytest" / "t0" / "build" / "results" / "cell.json"
    f.write_text(f.read_text()[:-30])
    assert report.held(ci, committed=_committed(figs)) == 1


def test_the_figure_view_must_match(tmp):
    """The extracted access rows held on schematic figures are not held."""
    figs = _all()
    for f in figs:
        if f["row"] == "access_time":
            f["view"] = "schematic"
    assert _held(tmp, figs) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_committed_figures_file_missing_or_garbled_fails(tmp, monkeypatch, capsys, damage):
    """The bounce rows' committed figures as the gate reads them by default."""
    f = tmp / "bounce_figures.json"
    if damage == "garbled":
        f.write_text(unmet.BOUNCE_FIGURES.read_text()[:-40])
    monkeypatch.setattr(unmet, "BOUNCE_FIGURES", f)
    assert report.held(_ci(tmp, _run(_all()))) == 1
    assert "ci: the held rows cannot be judged" in capsys.readouterr().out


def test_a_figure_object_is_what_the_gate_reads():
    """The made-up figures are figures as benches save them."""
    for f in _all():
        Figure(**_fig(f))
