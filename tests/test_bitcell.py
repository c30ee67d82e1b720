"""Bitcell benches at the CI corners, the 40-sample MC, and the planted write-access fault.

These run ngspice on the kit models through the `zalvo` command, as a designer would.
"""
import subprocess

import pytest

from zalvo.cells.bitcell import netlist
from zalvo.description import Bitcell

CELL_ROWS = ("hold_snm", "write_trip", "read_swing", "retention_voltage", "leakage", "rwl_disturb",
             "cell_area", "wwl_glitch")


def test_netlist_interface():
    text = netlist(Bitcell())
    assert text.splitlines()[0] == ".subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS"
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert len(devs) == 8 and all(" l=" in l and " w=" in l for l in devs)
    lvs = netlist(Bitcell(), "lvs")
    assert all(l.startswith("M") for l in lvs.splitlines() if l.startswith(("M", "X")))


@pytest.fixture(scope="module")
def cell_results(zalvo_cmd, build_root, spec_rows):
    build = build_root / "cell"
    subprocess.run(zalvo_cmd + ["--build", str(build), "bench", "all", "--mc", "40"], check=True)
    return spec_rows(build)


@pytest.mark.sim
@pytest.mark.parametrize("row", CELL_ROWS)
def test_cell_row_measured_and_passing(cell_results, row):
    r = cell_results[row]
    assert r["measured"], f"{row} missing at {r['missing']}"
    assert r["passed"], f"{row} = {r['value']} {r['unit']} at {r['corner']}, limit {r['limit']}"


@pytest.mark.sim
def test_planted_fault_write_access_min_width(zalvo_cmd, build_root, spec_rows):
    """A write access shrunk to minimum width must make the write-trip row fail at 2.0 V,
    while the normal cell passes the same check (test above)."""
    build = build_root / "fault_wax"
    subprocess.run(zalvo_cmd + ["--build", str(build), "bench", "wtrip",
                                "--fault", "write-access-min-width"], check=True)
    r = spec_rows(build)["write_trip"]
    assert r["verdict"] == "fail" and not r["passed"]
    assert r["corner"].split("_")[1] == "2.0V", r["corner"]
    # the CI gate form: `zalvo spec --require write_trip` exits non-zero
    rc = subprocess.run(zalvo_cmd + ["--build", str(build), "spec", "--require", "write_trip"],
                        capture_output=True).returncode
    assert rc == 1
