"""CI's environment (.ci/run, .ci/tools): every program it uses is there and runs with an empty
HOME, a missing one stops CI with one line naming it, the kit is named, OpenROAD and OpenSTA read
no init file, and .gitignore hides what is never committed."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ROOT / ".ci" / "tools"


def _tools(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(TOOLS), "--check"], env=env, capture_output=True,
                          text=True, timeout=300)


def test_every_tool_runs_with_an_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    r = _tools({**os.environ, "HOME": str(home)})
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().splitlines()[-1].startswith("ci: tools present:")
    assert not any(home.iterdir()), "a tool wrote into the empty HOME"


def _path_without(tmp_path, hidden: str) -> str:
    """A PATH with every program .ci/tools checks except `hidden`, and the system's own bins."""
    base = "/usr/bin:/bin"
    assert shutil.which(hidden, path=base) is None, f"{hidden} is in {base}: cannot hide it"
    progs = re.findall(r'^\s+"([\w.]+):', TOOLS.read_text(), re.M)
    assert hidden in progs and len(progs) > 5, progs
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for p in progs + ["bash", "python3"]:
        where = shutil.which(p)
        if p != hidden and where:
            (bin_ / p).symlink_to(where)
    return f"{bin_}:{base}"


@pytest.mark.parametrize("hidden", ["sta", "openroad"])
def test_a_missing_tool_stops_ci_with_one_line(tmp_path, hidden):
    r = _tools({**os.environ, "PATH": _path_without(tmp_path, hidden), "HOME": str(tmp_path)})
    assert r.returncode == 1
    assert r.stdout.strip().splitlines() == [
        f"ci: error: {hidden} not found on PATH (not a Debian package: install it on the machine)"]


@pytest.mark.parametrize("var, value, said", [
    ("PDK_ROOT", "", "ci: error: PDK_ROOT is not set"),
    ("PDK_ROOT", "/nonexistent", "ci: error: ihp-sg13g2 not found under PDK_ROOT"),
    ("PYTHON_EXE", "false", "ci: error: false cannot import klayout.db")])
def test_a_missing_kit_stops_ci_with_one_line(var, value, said):
    env = {k: v for k, v in os.environ.items() if k != "ZALVO_KIT_PYTHON"}
    env[var] = value
    r = _tools(env)
    assert r.returncode == 1 and r.stdout.strip().startswith(said), r.stdout


def test_ci_and_make_name_the_kit():
    assert re.search(r"^export PDK=ihp-sg13g2\b", (ROOT / ".ci" / "run").read_text(), re.M)
    assert re.search(r"^export PDK := ihp-sg13g2$", (ROOT / "Makefile").read_text(), re.M)


def test_ci_runs_the_tool_check_and_the_readme_test_command():
    run = (ROOT / ".ci" / "run").read_text()
    assert "stage tools bash .ci/tools" in run and "stage test make test" in run
    assert "make test" in (ROOT / "README.md").read_text()


def test_every_openroad_and_sta_call_reads_no_init_file():
    calls = []
    for f in list((ROOT / "zalvo").rglob("*.py")) + list((ROOT / "tests").glob("*.py")) + \
            list((ROOT / "mk").glob("*.mk")) + [ROOT / "Makefile"]:
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if re.search(r"""["'\s](openroad|sta)["']?,?\s+["']?-""", line) and "-version" not in line \
                    and "re.search" not in line:
                calls.append((f.name, i, line))
    assert len(calls) >= 4, calls
    for name, i, line in calls:
        assert "-no_init" in line, f"{name}:{i}: {line.strip()}"


def test_gitignore_hides_what_is_never_committed():
    ignored = set((ROOT / ".gitignore").read_text().split())
    assert {"*.gds", "*.gds.gz", "*.spef", "*.def", "*.log", "*.raw", "build/"} <= ignored


def test_the_longest_modules_named_for_the_order_exist():
    """tests/conftest.py LONGEST orders the run (`make test`); a name that no longer exists would
    leave its module to the end unnoticed."""
    from conftest import LONGEST
    for m in LONGEST:
        assert (ROOT / "tests" / m).is_file(), m
