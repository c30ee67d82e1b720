"""Bitcell benches at the CI corners, the 40-sample MC, the extracted cell's benches, and planted
fault 1 (write access at minimum width, tests/faults/).

These run ngspice on the kit models through the `zalvo` command, as a designer would.
"""
import json
import re
import subprocess
from pathlib import Path

import pytest

import planted

from zalvo.cells.bitcell import netlist
from zalvo.description import Bitcell

ROOT = Path(__file__).resolve().parents[1]

CELL_ROWS = ("hold_snm", "write_trip", "read_swing", "retention_voltage", "leakage", "rwl_disturb",
             "cell_area", "wwl_glitch")


def test_netlist_interface():
    text = netlist(Bitcell())
    assert text.splitlines()[0] == ".subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS"
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert len(devs) == 8 and all(" l=" in l and " w=" in l for l in devs)
    lvs = netlist(Bitcell(), "lvs")
    assert all(l.startswith("M") for l in lvs.splitlines() if l.startswith(("M", "X")))


# the rows whose extracted bench CI runs too (Magic extraction of the cell layout; 20 s), at the
# CI corners: each row's figure is then the worse of the two views
EXTRACTED = ("snm", "wtrip", "leakage")


@pytest.fixture(scope="module")
def cell_results(zalvo_cmd, build_root, spec_rows):
    build = build_root / "cell"
    subprocess.run(zalvo_cmd + ["--build", str(build), "bench", "all", "--mc", "40"], check=True)
    subprocess.run(zalvo_cmd + ["--build", str(build), "bench", *EXTRACTED, "--view",
                                "extracted"], check=True)
    return spec_rows(build)


@pytest.mark.sim
@pytest.mark.parametrize("row", CELL_ROWS)
def test_cell_row_measured_and_passing(cell_results, row):
    r = cell_results[row]
    assert r["measured"], f"{row} missing at {r['missing']}"
    assert r["passed"], f"{row} = {r['value']} {r['unit']} at {r['corner']}, limit {r['limit']}"


# the write-trip corners of docs/limits.md section 2: the four 2.0 V corners first, then the
# other CI corners
WTRIP_CORNERS = ("sf_2.0V_-40C", "ss_2.0V_125C", "sf_2.0V_125C", "ss_2.0V_-40C", "tt_3.3V_27C",
                 "ff_3.6V_-40C", "ff_3.6V_125C")


def _wtrip(cmd: list[str], build: Path) -> dict[str, float]:
    """Write-trip margin (%VDD, schematic, nominal) at WTRIP_CORNERS."""
    subprocess.run(cmd + ["--build", str(build), "bench", "wtrip", "--corners",
                          ",".join(WTRIP_CORNERS)], check=True, capture_output=True)
    figs = json.loads((build / "results" / "bitcell_wtrip_custom.json").read_text())
    return {f["corner"]: f["value"] for f in figs if f["kind"] == "nominal"}


@pytest.fixture(scope="module")
def fault_wtrip(fault_runs):
    """Planted fault 1 (tests/faults/write_access_min_width.patch) on a copy of zalvo/."""
    f = planted.fault("write-access-min-width")
    d = planted.folder(fault_runs, f)
    patched = planted.source_copy(f, d)
    return f, d, patched, _wtrip(patched, d / "build")


@pytest.mark.sim
def test_planted_fault_write_access_min_width(cell_results, fault_wtrip, fault_runs, spec_rows):
    """Planted fault 1 (tests/faults/write_access_min_width.patch, on a copy of zalvo/): the
    write access at minimum width must fail the write-trip row at 2.0 V, where the cell as
    described passes the same row (cell_results, this run)."""
    f, d, patched, _ = fault_wtrip
    r, ok = spec_rows(d / "build")["write_trip"], cell_results["write_trip"]
    caught = r["verdict"] == "fail" and r["corner"].split("_")[1] == "2.0V"
    planted.record(fault_runs, f, caught, planted.row_figure(r), planted.row_figure(ok))
    assert ok["passed"]
    assert caught, r
    # the CI gate form: `zalvo spec --require write_trip` exits non-zero on the fault's figures
    rc = subprocess.run(patched + ["--build", str(d / "build"), "spec", "--require", "write_trip"],
                        capture_output=True).returncode
    assert rc == 1


def _doc_wtrip() -> tuple[dict, str]:
    """docs/limits.md section 2: its table of margins per corner (cell as described, planted
    fault 1) and its sentence on the fault's mildest 2.0 V corner."""
    text = (ROOT / "docs" / "limits.md").read_text()
    sec = text[text.index("## 2. "):text.index("## 3. ")]
    table = {}
    for m in re.finditer(r"^\| (\w\w) (\d\.\d) V (-?\d+) C \| ([\d.]+) % \| ([\d.]+) % \|$", sec,
                         re.M):
        table[f"{m[1]}_{m[2]}V_{m[3]}C"] = (float(m[4]), float(m[5]))
    return table, " ".join(sec.split())


@pytest.mark.sim
def test_the_write_trip_figures_of_the_docs_are_todays(zalvo_cmd, build_root, fault_wtrip):
    """docs/limits.md section 2 regenerated: the margins of the cell as described and of planted
    fault 1 at each corner of its table (schematic, nominal, to the 0.1 point shown), and its
    mildest 2.0 V corner with the points by which the fault fails there."""
    nominal = _wtrip(zalvo_cmd, build_root / "cell_doc")
    fault = fault_wtrip[3]
    table, text = _doc_wtrip()
    assert list(table) == list(WTRIP_CORNERS)
    for c, (doc_nom, doc_fault) in table.items():
        assert (doc_nom, doc_fault) == (round(nominal[c], 1), round(fault[c], 1)), \
            (c, "docs", doc_nom, doc_fault, "today", nominal[c], fault[c])
    low = {c: v for c, v in fault.items() if "_2.0V_" in c}
    mild = max(low, key=low.get)
    p, t, c = mild.split("_")
    said = f"by {10 - low[mild]:.1f} points at its mildest ({p} {t[:-1]} V {c[:-1]} C)"
    assert said in text, (said, {k: round(v, 2) for k, v in low.items()})
