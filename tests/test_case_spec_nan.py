"""Case c-spec-nan: a figure that is not a number never passes its row. The case's build folder
(tests/cases/c-spec-nan: hold_snm at its four nominal and three MC corners, 30 %VDD except a bare
NaN at ff_3.6V_125C) through `zalvo spec`, then the same NaN at every place of a row of each
direction, values that are no number at all, and the rows' limits just past on each side with
every figure a number. No simulation."""
import json
import math
import shutil
from pathlib import Path

import pytest

from zalvo import cli, spec
from zalvo.results import Figure

CASE = Path(__file__).parent / "cases" / "c-spec-nan"
ROWS = {r.id: r for r in spec.load_table()}



@pytest.fixture
def tmp(tmp_path):
    """Made-up figures live under a `synthetic` folder, which the CI report leaves out."""
    (tmp_path / "synthetic").mkdir()
    return tmp_path / "synthetic"

def _zalvo(capsys, *argv) -> tuple[int, str, str]:
    rc = cli.main(list(argv))
    out = capsys.readouterr()
    return rc, out.out, out.err


def _row(js: str, row: str) -> dict:
    return next(r for r in json.loads(js) if r["id"] == row)


def _write(build: Path, records: list[dict]) -> Path:
    (build / "results").mkdir(parents=True, exist_ok=True)
    (build / "results" / "results.json").write_text(json.dumps(records))
    return build


def _records(row: str, value: float, nan_at: int | None = None, at: int | None = None,
             other: float | None = None) -> list[dict]:
    """Every figure a row requires, `value` at each; NaN at place `nan_at`, `other` at `at`."""
    r = ROWS[row]
    out = []
    for i, (corner, kind) in enumerate(r.required()):
        v = math.nan if i == nan_at else other if i == at else value
        out.append(dict(row=row, corner=corner, value=v, view=r.view or "schematic", kind=kind,
                        detail={}))
    return out


def test_the_case_fails_its_row_and_names_the_corner(capsys, tmp):
    build = tmp / "build"
    shutil.copytree(CASE, build)
    rc, out, _ = _zalvo(capsys, "--build", str(build), "spec", "--json")
    r = _row(out, "hold_snm")
    assert rc == 0 and r["passed"] is False and r["verdict"] == "fail"
    assert r["undecided"] == ["ff_3.6V_125C"] and r["corner"] == "ff_3.6V_125C"
    assert r["value"] is None and r["measured"] is False
    rc, out, _ = _zalvo(capsys, "--build", str(build), "spec", "--require", "hold_snm")
    assert rc == 1
    line = next(ln for ln in out.splitlines() if ln.startswith("hold_snm"))
    assert "FAIL: not a number at ff_3.6V_125C" in line


# a row of each direction: hold_snm and write_trip take the least (ge), vdd_droop (le, the
# extracted view only) and leakage the greatest
@pytest.mark.parametrize("row", ["hold_snm", "write_trip", "vdd_droop", "leakage"])
def test_a_nan_at_any_place_fails_the_row(capsys, tmp, row):
    r = ROWS[row]
    good = r.limit * (2 if r.check in ("ge", "gt") else 0.5)
    for i, (corner, kind) in enumerate(r.required()):
        build = _write(tmp / f"b{i}", _records(row, good, nan_at=i))
        rc, out, _ = _zalvo(capsys, "--build", str(build), "spec", "--json", "--require", row)
        got = _row(out, row)
        where = corner + (" MC mean-3s" if kind == "mc" else "")
        assert rc == 1 and got["verdict"] == "fail" and got["undecided"] == [where], (i, got)
    build = _write(tmp / "clean", _records(row, good))
    rc, out, _ = _zalvo(capsys, "--build", str(build), "spec", "--json", "--require", row)
    assert rc == 0 and _row(out, row)["passed"], "the same row with every figure a number"


@pytest.mark.parametrize("row", ["hold_snm", "vdd_droop"])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_one_corner_just_past_the_limit_sets_the_row(capsys, tmp, row, side):
    """Numbers only: one figure 1 % inside or past the limit at the last place, the rest well
    inside; the row passes or fails by that one figure and names its corner."""
    r = ROWS[row]
    ge = r.check in ("ge", "gt")
    good = r.limit * (2 if ge else 0.5)
    edge = r.limit * ((1.01 if ge else 0.99) if side == "inside" else (0.99 if ge else 1.01))
    last = len(r.required()) - 1
    build = _write(tmp, _records(row, good, at=last, other=edge))
    rc, out, _ = _zalvo(capsys, "--build", str(build), "spec", "--json", "--require", row)
    got = _row(out, row)
    assert got["value"] == pytest.approx(edge) and got["corner"].startswith(r.required()[last][0])
    assert (rc, got["passed"]) == ((0, True) if side == "inside" else (1, False))


@pytest.mark.parametrize("value", ["NaN", None, True, [30]])
def test_a_value_that_is_no_number_stops_spec_with_one_line(capsys, tmp, value):
    recs = _records("hold_snm", 30.0)
    recs[3]["value"] = value
    build = _write(tmp, recs)
    rc, out, err = _zalvo(capsys, "--build", str(build), "spec", "--require", "hold_snm")
    assert rc == 2 and out == ""
    assert err.count("\n") == 1 and "hold_snm at ff_3.6V_125C" in err and "not a number" in err


def test_a_garbled_results_file_stops_spec(capsys, tmp):
    build = tmp
    (build / "results").mkdir(parents=True)
    (build / "results" / "results.json").write_text((CASE / "results" / "results.json")
                                                    .read_text()[:-40])
    rc, out, err = _zalvo(capsys, "--build", str(build), "spec")
    assert rc == 2 and out == "" and err.count("\n") == 1 and "results.json" in err


def test_the_unmet_list_names_the_undecided_corner(capsys, tmp):
    build = tmp / "build"
    shutil.copytree(CASE, build)
    rc, out, _ = _zalvo(capsys, "--build", str(build), "spec", "--unmet", "--json")
    item = next(i for i in json.loads(out)["cell rows"] if i["what"] == "hold_snm")
    assert rc == 0 and item["figure"] == "not a number"
    assert "undecided (NaN) at ff_3.6V_125C" in item["reason"]


@pytest.mark.parametrize("check", ["ge", "le"])
def test_worst_takes_a_nan_in_every_place(check):
    for k in range(3):
        vals = [10.0, 20.0, 30.0]
        vals[k] = math.nan
        assert math.isnan(spec.worst(check, vals))
    figs = [Figure("leakage", c, v) for c, v in (("a", 40.0), ("b", 45.0))]
    for order in (figs, figs[::-1]):     # unequal numbers in both orders: min for ge, max for le
        assert spec.worst(check, order, key=lambda f: f.value).corner == \
            ("a" if check == "ge" else "b")
