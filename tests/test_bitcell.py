"""Bitcell benches at the CI corners, the 40-sample MC, and planted fault 1 (write access at
minimum width, tests/faults/).

These run ngspice on the kit models through the `zalvo` command, as a designer would.
"""
import subprocess

import pytest

import planted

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
def test_planted_fault_write_access_min_width(cell_results, fault_runs, spec_rows):
    """Planted fault 1 (tests/faults/write_access_min_width.patch, on a copy of zalvo/): the
    write access at minimum width must fail the write-trip row at 2.0 V, where the cell as
    described passes the same row (cell_results, this run)."""
    f = planted.fault("write-access-min-width")
    d = planted.folder(fault_runs, f)
    patched = planted.source_copy(f, d)
    subprocess.run(patched + ["--build", str(d / "build"), "bench", "wtrip"], check=True,
                   capture_output=True)
    r, ok = spec_rows(d / "build")["write_trip"], cell_results["write_trip"]
    caught = r["verdict"] == "fail" and r["corner"].split("_")[1] == "2.0V"
    planted.record(fault_runs, f, caught, planted.row_figure(r), planted.row_figure(ok))
    assert ok["passed"]
    assert caught, r
    # the CI gate form: `zalvo spec --require write_trip` exits non-zero on the fault's figures
    rc = subprocess.run(patched + ["--build", str(d / "build"), "spec", "--require", "write_trip"],
                        capture_output=True).returncode
    assert rc == 1
