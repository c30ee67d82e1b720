"""Listed misses (tests/misses.toml), a pytest plugin: a listed case that fails its assertion is
recorded and does not fail the run; a crash, or an error in its set-up, still fails. The record
($ZALVO_MISS_RECORD, else <build>/test_misses.json) is what the list of unmet figures shows
(zalvo/unmet.py); a listed case that passes is reported there and in the summary, to be taken off
the list. $ZALVO_MISSES names another list (tests/test_misses.py plants one)."""
import fcntl
import json
import os
from pathlib import Path

import pytest

from zalvo import unmet

ROOT = Path(__file__).resolve().parents[1]
SEEN: dict = {}


def listed() -> dict:
    """The list as the list of unmet figures reads it (one parser, one check of its entries)."""
    env = os.environ.get("ZALVO_MISSES")
    return {m["test"]: m for m in unmet.misses(Path(env) if env else None)}


LISTED = listed()


SECTION = "listed miss"
SAID = "fails as listed in tests/misses.toml: "


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    rep = (yield).get_result()
    if item.nodeid not in LISTED or rep.when != "call":
        return
    if rep.failed and call.excinfo is not None and call.excinfo.errisinstance(AssertionError):
        msg = (str(call.excinfo.value).strip().splitlines() or ["assertion failed"])[0][:300]
        rep.outcome = "passed"
        rep.sections.append((SECTION, SAID + msg))


def pytest_runtest_logreport(report):
    """Where the verdicts arrive: in the process that ran the test and, when the run is spread
    over workers (pytest-xdist), in the one that prints the summary."""
    if report.nodeid not in LISTED or report.when != "call":
        return
    said = dict(report.sections).get(SECTION)
    if said is not None:
        SEEN[report.nodeid] = {"outcome": "failed", "message": said.removeprefix(SAID)}
    elif report.passed:
        SEEN[report.nodeid] = {"outcome": "passed", "message": ""}


def record_path() -> Path:
    env = os.environ.get("ZALVO_MISS_RECORD")
    return Path(env) if env else ROOT / os.environ.get("ZALVO_BUILD", "build") / unmet.MISS_RECORD


def pytest_sessionfinish(session):
    """Each process of the run adds what it saw, one at a time (a lock beside the record)."""
    if not SEEN:
        return
    path = record_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        old = json.loads(path.read_text()) if path.exists() else {}
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_text(json.dumps({**old, **SEEN}, indent=1) + "\n")
        os.replace(tmp, path)


def pytest_terminal_summary(terminalreporter):
    for nodeid, seen in SEEN.items():
        said = ("fails as listed: " + seen["message"] if seen["outcome"] == "failed"
                else "NOW PASSES: take it off tests/misses.toml")
        terminalreporter.write_line(f"listed miss {nodeid}: {said}")
