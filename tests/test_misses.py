"""The listed-miss plugin (tests/misses.py) on a planted list: a listed case that fails its
assertion is recorded and does not fail the run; a listed case that crashes, and a failing case
that is not listed, still fail it; a listed case that passes is reported."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = '''
def test_fails_listed():
    assert 5.01 <= 5, "ground 5.01 % of VDD, not above 5"

def test_passes_listed():
    assert True

def test_crashes_listed():
    raise RuntimeError("no results file")

def test_fails_unlisted():
    assert 1 == 2
'''


def _run(tmp_path, listed: list[str], select: list[str],
         workers: int = 0) -> tuple[subprocess.CompletedProcess, dict]:
    (tmp_path / "test_planted.py").write_text(CASES)
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    (tmp_path / "misses.toml").write_text("".join(
        f'[[miss]]\ntest = "test_planted.py::{n}"\nreason = "planted"\n' for n in listed))
    record = tmp_path / "record.json"
    record.unlink(missing_ok=True)
    env = {**os.environ, "ZALVO_MISSES": str(tmp_path / "misses.toml"),
           "ZALVO_MISS_RECORD": str(record), "PYTHONPATH": str(HERE), "PYTEST_ADDOPTS": ""}
    spread = ["-n", str(workers), "--dist", "loadfile"] if workers else []
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "misses", "-p",
                        "no:cacheprovider", *spread, *[f"test_planted.py::{n}" for n in select]],
                       cwd=tmp_path, env=env, capture_output=True, text=True)
    return r, (json.loads(record.read_text()) if record.exists() else {})


@pytest.mark.parametrize("workers", [0, 2])
def test_a_listed_failure_is_recorded_and_does_not_fail_the_run(tmp_path, workers):
    """In one process, and spread over two workers as `make test` runs (pytest-xdist)."""
    r, rec = _run(tmp_path, ["test_fails_listed", "test_passes_listed"],
                  ["test_fails_listed", "test_passes_listed"], workers)
    assert r.returncode == 0, r.stdout
    assert rec["test_planted.py::test_fails_listed"] == {
        "outcome": "failed", "message": "ground 5.01 % of VDD, not above 5"}
    assert rec["test_planted.py::test_passes_listed"]["outcome"] == "passed"
    assert "listed miss test_planted.py::test_passes_listed: NOW PASSES" in r.stdout
    assert "listed miss test_planted.py::test_fails_listed: fails as listed" in r.stdout


def test_a_listed_crash_still_fails_the_run(tmp_path):
    r, rec = _run(tmp_path, ["test_crashes_listed"], ["test_crashes_listed"])
    assert r.returncode == 1 and "1 failed" in r.stdout, r.stdout
    assert "test_planted.py::test_crashes_listed" not in rec


def test_an_unlisted_failure_still_fails_the_run(tmp_path):
    r, _ = _run(tmp_path, ["test_fails_listed"], ["test_fails_listed", "test_fails_unlisted"])
    assert r.returncode == 1 and "1 failed, 1 passed" in r.stdout, r.stdout
