"""The fixed list of planted faults (tests/faults/faults.toml): every fault file listed, each one
saying first that it is a deliberate test bug, each run by the test the list names; the patches
still fit what the product writes today; and CI's fault list (.ci/report.py --faults) fails when a
fault was missed, has no verdict or has a verdict it cannot read."""
import difflib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import planted
from zalvo.cells import bank as bank_netlist
from zalvo.description import Bank

ROOT = Path(__file__).resolve().parents[1]
LISTED = planted.listed()


def test_the_list_is_the_eleven_faults_and_their_files():
    assert sorted(f.n for f in LISTED.values()) == list(range(1, 12))
    files = {p.name for p in planted.HERE.iterdir()} - {"faults.toml"}
    assert files == {f.file for f in LISTED.values()}
    for f in LISTED.values():
        assert f.on in ("source", "netlist", "layout")
        assert (ROOT / f.test).read_text().count(f'"{f.name}"') >= 1, (f.name, f.test)


@pytest.mark.parametrize("name", sorted(LISTED))
def test_each_fault_says_first_that_it_is_a_test_bug(name):
    f = LISTED[name]
    first = f.path.read_text().splitlines()[0].lstrip('"')
    assert first.startswith(f"{planted.MARK}, planted fault {f.n} ({name})"), first


def _changed(before: str, after: str) -> list[str]:
    return [ln[1:] for ln in difflib.unified_diff(before.splitlines(), after.splitlines(),
                                                  lineterm="", n=0)
            if ln[:1] == "+" and not ln.startswith("+++")]


@pytest.mark.parametrize("name", sorted(n for n, f in LISTED.items() if f.on == "source"))
def test_source_patches_fit_and_mark_every_line_they_change(name, tmp_path):
    f = LISTED[name]
    planted.source_copy(f, tmp_path)
    added = []
    for new in sorted((tmp_path / "src" / "zalvo").rglob("*.py")):
        old = ROOT / "zalvo" / new.relative_to(tmp_path / "src" / "zalvo")
        added += _changed(old.read_text(), new.read_text())
    assert added and all(planted.MARK in ln for ln in added), added


@pytest.mark.parametrize("name", sorted(n for n, f in LISTED.items()
                                        if f.on == "netlist" and f.file != "read_buffer_weak.patch"))
def test_netlist_patches_fit_the_generated_cdl(name, tmp_path):
    """(read_buffer_weak.patch fits the extracted netlist: tests/test_bank_march.py applies it.)"""
    f = LISTED[name]
    bank = Bank()
    cdl = tmp_path / "views" / f"{bank.name}.cdl"
    cdl.parent.mkdir()
    cdl.write_text(bank_netlist.netlist(bank, "lvs"))
    (tmp_path / "copy").mkdir()
    out = planted.netlist_copy(f, cdl, tmp_path / "copy")
    added = _changed(cdl.read_text(), out.read_text())
    # one comment line saying so, and the line it damages
    assert len(added) == 2 and added[0].startswith(f"* {planted.MARK}"), added


def _report(ci: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / ".ci" / "report.py"), str(ci), "--faults"],
                          capture_output=True, text=True)


def _records(ci: Path) -> Path:
    d = ci / "faults"
    for f in LISTED.values():
        planted.record(d, f, True, "synthetic: fails", "synthetic: passes")
    return d / "records"


def test_ci_fault_list_passes_only_when_every_fault_is_caught(tmp_path):
    rec = _records(tmp_path / "all")
    r = _report(tmp_path / "all")
    assert r.returncode == 0 and "11 of 11 caught" in r.stdout, r.stdout + r.stderr
    # one missed among the caught, whichever it is: the first and the last of the list
    for name in (min(LISTED, key=lambda n: LISTED[n].n), max(LISTED, key=lambda n: LISTED[n].n)):
        ci = tmp_path / f"missed_{name}"
        shutil.copytree(rec.parent, ci / "faults")
        planted.record(ci / "faults", LISTED[name], False, "synthetic: passes", "synthetic")
        r = _report(ci)
        assert r.returncode == 1 and "10 of 11 caught" in r.stdout and "MISSED" in r.stdout


@pytest.mark.parametrize("damage", ["removed", "garbled", "no folder"])
def test_ci_fault_list_fails_without_a_readable_verdict(tmp_path, damage):
    rec = _records(tmp_path)
    victim = rec / "via-open.json"
    if damage == "removed":
        victim.unlink()
    elif damage == "garbled":
        victim.write_text(json.dumps({"n": 6})[:-3])
    else:
        shutil.rmtree(rec)
    r = _report(tmp_path)
    assert r.returncode != 0, r.stdout
    if damage == "removed":
        assert "via-open" in r.stdout and "NOT RUN" in r.stdout
