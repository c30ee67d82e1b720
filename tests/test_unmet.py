"""The list of what is not met or not built (`zalvo spec --unmet`, zalvo/unmet.py) and CI's stage
that prints it (.ci/report.py): complete, worst figure first, and never printed short."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zalvo import results, unmet, variant
from zalvo.description import Bank
from zalvo.generate import family, read_char, write_char
from zalvo.results import Figure, ResultsError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bare(tmp_path_factory):
    """The list with no run in the build folder: committed figures only."""
    return unmet.build_list(tmp_path_factory.mktemp("bare"))


def _find(items, part, scope, what=None):
    return [i for i in items if i.part == part and i.scope == scope
            and (what is None or what in i.what.split(", "))]


def test_the_unbuilt_cell_blocks_and_option_are_listed(bare):
    ids = {i.what for i in bare if i.part == "not built" and i.scope == "family"}
    assert ids == {"cell_10t", "write_driver_adaptive", "option_lv_1v2"}
    cell = _find(bare, "not built", "family", "cell_10t")[0]
    assert cell.figure == "not built" and "40 um^2" in cell.limit


def test_every_variant_without_its_own_views_is_listed(bare):
    items = bare
    listed = {i.scope for i in items if i.part == "not built" and i.what == "characterization"}
    built = {t for t in (variant.tag(b) for b in family()) if _judged_on_the_bank(t)}
    assert listed == {variant.tag(b) for b in family()} - built
    assert len(listed) >= 21       # 24 variants; at most 8x8, 16x16 and 64x32 have their views


def _judged_on_the_bank(tag: str) -> bool:
    """Every corner's setup/hold judged on the bank, by every test of every path, at every
    entry."""
    from zalvo.benches.setup_hold import class_tests
    d = unmet.macro_dir(variant.parse(tag))
    want = set(class_tests(variant.parse(tag)))
    if not (d / "characterization.json").exists():
        return False
    tests = [ch.get("window_tests", {}) for ch in read_char(d)["corners"].values()]
    return all(set(t) >= want and "null" not in json.dumps(t) for t in tests)


@pytest.mark.parametrize("damage", ["drop", "none"])
def test_views_whose_setup_hold_lack_one_path_are_listed(tmp_path, monkeypatch, damage):
    """A copy of the committed 16x16 record with every test of every path at every entry (an
    entry not judged there filled with a number) is not listed; with one corner lacking the test
    of one address bit alone (dropped, or one entry not judged) it is listed as not built, the
    corner and test named."""
    from zalvo.benches.setup_hold import class_tests
    bank = variant.parse("16x16")
    src = unmet.macro_dir(bank)
    shutil.copytree(src, tmp_path / src.name)
    monkeypatch.setattr(unmet, "macro_dir", lambda b: tmp_path / b.name)
    rec = read_char(tmp_path / src.name)
    for ch in rec["corners"].values():
        lead = ch["window_tests"]["addr_read"]
        for t in class_tests(bank):
            tab = ch["window_tests"].setdefault(t, json.loads(json.dumps(lead)))
            for k in tab:
                for e in tab[k]:
                    tab[k][e] = [[lead[k][e][i][j] if v is None else v
                                  for j, v in enumerate(row)] for i, row in enumerate(tab[k][e])]
    write_char(tmp_path / src.name, rec)
    assert unmet._views_missing(bank) is None
    tests = rec["corners"]["ff_3.6V_125C"]["window_tests"]
    if damage == "drop":
        del tests["addr3_write"]
    else:
        tests["addr3_write"]["hold"]["fall"][2][1] = None
    write_char(tmp_path / src.name, rec)
    why = unmet._views_missing(bank)
    assert why and "not judged on every path" in why and "ff_3.6V_125C lacks addr3_write" in why
    assert "tt_3.3V_27C" not in why


def test_views_whose_setup_hold_is_the_latch_instant_are_listed(bare):
    """A committed characterization whose setup/hold tables are the input latches' instants at
    some corner (made before the window bench judged them on the bank) is listed as not built,
    the corners named."""
    for b in family():
        tag = variant.tag(b)
        d = unmet.macro_dir(b)
        if (d / "characterization.json").exists() and any(
                "window_tests" not in ch for ch in read_char(d)["corners"].values()):
            item = _find(bare, "not built", tag, "characterization")
            assert item and "not judged on the bank" in item[0].reason, tag


def test_committed_failing_rows_of_16x16_and_64x32_are_listed(bare):
    leak = _find(bare, "variant rows", "16x16", "bank_leakage")
    assert leak and leak[0].reason.startswith("fails at ff_3.6V_125C"), leak
    acc = _find(bare, "variant rows", "64x32", "access_time")
    assert acc and acc[0].reason.startswith("fails at ss_2.0V_125C (extracted)"), acc
    assert float(acc[0].figure.split()[0]) > 20


def test_a_variant_nobody_measured_lists_every_size_row(bare):
    got = _find(bare, "variant rows", "32x16-nostagger")
    assert len(got) == 1 and got[0].figure == "not measured"
    assert set(got[0].what.split(", ")) == set(variant.SIZE_ROWS)


def _variant_list(tmp_path, figs_by_bench):
    # made-up figures: a folder named so, which CI's list of measured figures leaves out
    build = tmp_path / "synthetic"
    for bench, figs in figs_by_bench:
        results.save(bench, figs, build)
    return unmet.build_list(build)


@pytest.mark.parametrize("order", [(18.0, 23.0), (23.0, 18.0)])
def test_the_worst_access_of_two_runs_is_listed_in_either_order(tmp_path, order):
    """Two runs of the 32x8's access at SS: the slower sets the row, whichever was saved first."""
    a, b = order
    got = _variant_list(tmp_path, [
        ("zalvo_sram_32x8_march_extracted", [Figure("access_time", "ss_2.0V_125C", a, "extracted")]),
        ("zalvo_sram_32x8_march_extracted_short",
         [Figure("access_time", "ss_2.0V_125C", b, "extracted")])])
    acc = _find(got, "variant rows", "32x8", "access_time")
    assert acc and acc[0].figure == "23 ns" and acc[0].reason.startswith("fails"), acc


@pytest.mark.parametrize("value, listed", [(19.99, False), (20.0, False), (20.01, True)])
def test_access_just_past_the_limit_is_listed(tmp_path, value, listed):
    got = _variant_list(tmp_path, [
        ("zalvo_sram_32x8_march_extracted",
         [Figure("access_time", "ss_2.0V_125C", value, "extracted")])])
    assert bool(_find(got, "variant rows", "32x8", "access_time")) == listed
    if not listed:      # met rows leave the list; the rows not measured stay
        rest = _find(got, "variant rows", "32x8")
        assert rest and "access_time" not in rest[-1].what


@pytest.mark.parametrize("value, listed", [(99.9, True), (100.0, False)])
def test_read_swing_just_under_the_limit_is_listed(tmp_path, value, listed):
    """The other side: a row with a lower limit, one of four corners short."""
    figs = [Figure("read_swing", c, 1000.0, "extracted") for c in
            ("tt_3.3V_27C", "ss_2.0V_125C", "ff_3.6V_125C")]
    figs.append(Figure("read_swing", "ff_3.6V_-40C", value, "extracted"))
    got = _variant_list(tmp_path, [("zalvo_sram_32x8_march_extracted", figs)])
    sw = _find(got, "variant rows", "32x8", "read_swing")
    assert bool(sw) == listed
    if listed:
        assert sw[0].reason.startswith("fails at ff_3.6V_-40C"), sw


def test_a_nostagger_variant_is_judged_on_its_own_bounce(tmp_path):
    """The bounce bench files a stagger-off bank's figures as <row>_nostagger; the variant's own
    list holds them against the rows' limit."""
    figs = [Figure("ground_bounce_nostagger", c, v, "extracted")
            for c, v in (("ff_3.6V_-40C", 5.2), ("ff_3.6V_125C", 3.0))]
    got = _variant_list(tmp_path, [("zalvo_sram_64x8_nostagger_bounce_extracted", figs)])
    gb = _find(got, "variant rows", "64x8-nostagger", "ground_bounce")
    assert gb and gb[0].figure == "5.2 %VDD" and gb[0].reason.startswith("fails at ff_3.6V_-40C")
    assert _find(got, "variant rows", "64x8", "ground_bounce")[0].figure == "not measured"


def test_committed_figures_of_another_netlist_do_not_count(tmp_path, monkeypatch):
    bank = variant.parse("16x16")
    good = dict(row="ground_bounce", corner="ff_3.6V_-40C", value=7.0, view="extracted",
                kind="nominal", detail=dict(fingerprint=unmet.fingerprint(bank)))
    stale = dict(good, value=9.0, detail=dict(fingerprint="0" * 16))
    f = tmp_path / "bounce_figures.json"
    f.write_text(json.dumps({"zalvo_sram_16x16_bounce_extracted": [good, stale]}))
    monkeypatch.setattr(unmet, "BOUNCE_FIGURES", f)
    assert [x.value for x in unmet.committed_bounce(bank)] == [7.0]


def test_committed_cell_figures_of_another_cell_do_not_count(tmp_path, monkeypatch):
    from zalvo.generate import cell_fingerprint
    good = dict(row="hold_snm", corner="tt_3.3V_27C", value=9.0, view="schematic", kind="nominal",
                detail=dict(fingerprint=cell_fingerprint(Bank())))
    stale = dict(good, value=30.0, detail=dict(fingerprint="0" * 16))
    f = tmp_path / "bitcell_figures.json"
    f.write_text(json.dumps([good, stale]))
    monkeypatch.setattr(unmet, "CELL_FIGURES", f)
    assert [x.value for x in unmet.committed_cell()] == [9.0]
    hold = _find(unmet.build_list(tmp_path), "cell rows", "cell", "hold_snm")
    assert hold and hold[0].figure == "9 %VDD" and hold[0].reason.startswith("fails at tt_3.3V_27C")


def test_misses_are_listed_with_what_the_run_saw(tmp_path, monkeypatch):
    m = tmp_path / "misses.toml"
    m.write_text('[[miss]]\ntest = "tests/t.py::test_a"\nreason = "ra"\n'
                 '[[miss]]\ntest = "tests/t.py::test_b"\nreason = "rb"\n'
                 '[[miss]]\ntest = "tests/t.py::test_c"\nreason = "rc"\n')
    monkeypatch.setattr(unmet, "MISSES", m)
    build = tmp_path / "b"
    build.mkdir()
    (build / unmet.MISS_RECORD).write_text(json.dumps({
        "tests/t.py::test_a": {"outcome": "failed", "message": "5.01 <= 5"},
        "tests/t.py::test_b": {"outcome": "passed", "message": ""}}))
    got = {i.what: i for i in unmet.build_list(build) if i.part == "listed misses"}
    assert got["test_a"].figure == "fails as listed: 5.01 <= 5" and got["test_a"].reason == "ra"
    assert got["test_b"].figure.startswith("NOW PASSES")
    assert got["test_c"].figure == "not run in this build"


@pytest.mark.parametrize("damage", ["missing", "garbled", "no reason"])
def test_the_list_is_not_made_from_a_bad_misses_file(tmp_path, monkeypatch, damage):
    m = tmp_path / "misses.toml"
    if damage == "garbled":
        m.write_text("[[miss]\ntest = \n")
    elif damage == "no reason":
        m.write_text('[[miss]]\ntest = "tests/t.py::test_a"\n')
    monkeypatch.setattr(unmet, "MISSES", m)
    with pytest.raises(unmet.ListError):
        unmet.build_list(tmp_path)


@pytest.mark.parametrize("what", ["BOUNCE_FIGURES", "CELL_FIGURES"])
@pytest.mark.parametrize("damage", ["missing", "garbled", "not a number"])
def test_the_list_is_not_made_from_a_bad_committed_file(tmp_path, monkeypatch, what, damage):
    """reports/bounce_figures.json and reports/bitcell_figures.json: removed, cut short, or with a
    figure whose value is no number, the list stops naming the file (never "not measured")."""
    f = tmp_path / getattr(unmet, what).name
    fig = dict(row="hold_snm", corner="tt_3.3V_27C", value="30", view="schematic",
               kind="nominal", detail={})
    body = {"zalvo_sram_16x16_bounce_extracted": [fig]} if what == "BOUNCE_FIGURES" else [fig]
    if damage == "garbled":
        f.write_text(json.dumps(body)[:-5])
    elif damage == "not a number":
        f.write_text(json.dumps(body))
    monkeypatch.setattr(unmet, what, f)
    with pytest.raises((unmet.ListError, ResultsError), match=f.name):
        unmet.build_list(tmp_path)
    r = subprocess.run([sys.executable, "-c", "import sys, zalvo.cli, zalvo.unmet as u; "
                        f"u.{what} = __import__('pathlib').Path({str(f)!r}); "
                        "sys.exit(zalvo.cli.main(['--build', sys.argv[1], 'spec', '--unmet']))",
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == "" and r.stderr.count("\n") == 1, r.stderr


def test_the_listed_misses_exist_as_tests():
    for m in unmet.misses():
        where, name = m["test"].split("::")
        src = (ROOT / where).read_text()
        assert f"def {name.split('[')[0]}(" in src, m["test"]


def test_cli_prints_the_four_parts(zalvo_cmd, tmp_path):
    r = subprocess.run(zalvo_cmd + ["--build", str(tmp_path), "spec", "--unmet"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for part in unmet.PARTS:
        assert f"-- {part}: " in r.stdout
    assert r.stdout.rstrip().splitlines()[-1].startswith("unmet: ")
    js = json.loads(subprocess.run(zalvo_cmd + ["--build", str(tmp_path), "spec", "--unmet",
                                                "--json"], capture_output=True, text=True).stdout)
    assert set(js) == set(unmet.PARTS)


# ---- CI's stage: .ci/report.py BUILD prints the tables and the list, and fails when not made

def _ci(tmp_path, results_files: dict[str, str]) -> subprocess.CompletedProcess:
    res = tmp_path / "synthetic" / "ci" / "pytest" / "t0" / "build" / "results"
    res.mkdir(parents=True)
    for name, text in results_files.items():
        (res / name).write_text(text)
    return subprocess.run([sys.executable, str(ROOT / ".ci" / "report.py"),
                           str(tmp_path / "synthetic" / "ci")],
                          capture_output=True, text=True)


def test_ci_stage_prints_the_list(tmp_path):
    fig = [dict(row="access_time", corner="ss_2.0V_125C", value=18.0, view="extracted",
                kind="nominal", detail={})]
    r = _ci(tmp_path, {"zalvo_sram_32x8_march_extracted.json": json.dumps(fig)})
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    assert "== not met or not built: zalvo spec --unmet ==" in r.stdout
    assert "-- not built: " in r.stdout and "cell_10t" in r.stdout


@pytest.mark.parametrize("text", ['[{"row": "access_time", "corner": ', '[{"row": "x"}]'])
def test_ci_stage_fails_when_the_list_cannot_be_made(tmp_path, text):
    """A results file that does not parse, and one whose figure lacks its fields (zalvo spec
    crashes on it): the stage fails with one line, never "none"."""
    r = _ci(tmp_path, {"zalvo_sram_32x8_march_extracted.json": text})
    assert r.returncode == 1, r.stdout[-2000:]
    assert "ci: " in r.stdout and "unmet: none" not in r.stdout
