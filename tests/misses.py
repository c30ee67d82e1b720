"""Listed misses (tests/misses.toml), a pytest plugin: a listed case that fails its assertion is
recorded and does not fail the run; a crash, or an error in its set-up, still fails. The record
($ZALVO_MISS_RECORD, else <build>/test_misses.json) is what the list of unmet figures shows
(zalvo/unmet.py); a listed case that passes is reported there and in the summary, to be taken off
the list. $ZALVO_MISSES names another list (tests/test_misses.py plants one)."""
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


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    rep = (yield).get_result()
    if item.nodeid not in LISTED or rep.when != "call":
        return
    if rep.failed and call.excinfo is not None and call.excinfo.errisinstance(AssertionError):
        msg = (str(call.excinfo.value).strip().splitlines() or ["assertion failed"])[0][:300]
        SEEN[item.nodeid] = {"outcome": "failed", "message": msg}
        rep.outcome = "passed"
        rep.sections.append(("listed miss", f"fails as listed in tests/misses.toml: {msg}"))
    elif rep.passed:
        SEEN[item.nodeid] = {"outcome": "passed", "message": ""}


def record_path() -> Path:
    env = os.environ.get("ZALVO_MISS_RECORD")
    return Path(env) if env else ROOT / os.environ.get("ZALVO_BUILD", "build") / unmet.MISS_RECORD


def pytest_sessionfinish(session):
    if not SEEN:
        return
    path = record_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(path.read_text()) if path.exists() else {}
    path.write_text(json.dumps({**old, **SEEN}, indent=1) + "\n")


def pytest_terminal_summary(terminalreporter):
    for nodeid, seen in SEEN.items():
        said = ("fails as listed: " + seen["message"] if seen["outcome"] == "failed"
                else "NOW PASSES: take it off tests/misses.toml")
        terminalreporter.write_line(f"listed miss {nodeid}: {said}")
