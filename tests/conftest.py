import json
import subprocess
import sys
from pathlib import Path

import pytest

pytest_plugins = ["misses"]     # tests/misses.py: listed misses (tests/misses.toml)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# The longest modules of CI (`make test`), longest first: it spreads the modules over two workers
# in this order, so that the two end together (planted fault 3's bounce deck alone takes one core
# for about 35 minutes). Then those whose tests are all or mostly long (`make test-long`).
LONGEST = ("test_bounce_bench.py", "test_bank_march.py", "test_case_addr_race.py",
           "test_case_addr_onebit.py",
           "test_variants.py", "test_bitcell.py", "test_views_measured.py", "test_setup_hold.py")


def pytest_collection_modifyitems(items):
    """The modules in the order of LONGEST, and within a module its simulations first: pytest-xdist
    hands a worker its next module once two of its tests are left, and a module whose long
    fixture ran last would hold that next module back behind it (CI of 3d490d2: the c-addr-race
    case waited 41 minutes behind planted fault 3's bounce deck while the other worker idled)."""
    rank = {m: k for k, m in enumerate(LONGEST)}
    items.sort(key=lambda it: (rank.get(it.path.name, len(LONGEST)),
                               it.get_closest_marker("sim") is None))


@pytest.fixture(scope="session")
def zalvo_cmd():
    """The installed `zalvo` entry point of the environment running pytest."""
    exe = Path(sys.executable).with_name("zalvo")
    return [str(exe)] if exe.exists() else [sys.executable, "-m", "zalvo.cli"]


@pytest.fixture(scope="session")
def build_root(tmp_path_factory):
    """One build folder per test session, so tests never touch the developer's build/."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def fault_runs(tmp_path_factory):
    """Where the planted faults run and leave their verdicts (tests/planted.py)."""
    import planted
    return planted.default_root(tmp_path_factory)


@pytest.fixture(scope="session")
def spec_rows(zalvo_cmd):
    """`zalvo spec --json` on a build folder, as {row id: row}."""
    def rows(build):
        out = subprocess.run(zalvo_cmd + ["--build", str(build), "spec", "--json"], check=True,
                             capture_output=True, text=True).stdout
        return {r["id"]: r for r in json.loads(out)}
    return rows


def committed_macros() -> dict:
    """The macros whose views are committed (macros/<bank name>/ with its characterization), as
    {variant tag: Bank}: the view tests cover each one there is."""
    from zalvo import variant
    out = {}
    for char in sorted((ROOT / "macros").glob("zalvo_sram_*/characterization.json")):
        tag = char.parent.name.removeprefix("zalvo_sram_").replace("_", "-")
        out[tag] = variant.parse(tag)
    return out

