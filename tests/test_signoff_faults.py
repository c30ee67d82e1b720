"""The 16x16 macro as `zalvo generate` writes it (GDS and CDL) signed off by `zalvo drc` and
`zalvo lvs` (the kit's decks), and the planted layout and netlist faults (tests/faults/, numbers
4-10 of faults.toml) each applied to a copy: every one must fail the check that the macro as
generated passes here. Eight LVS runs of about 5 s and two DRC runs of 22-28 s: 78 s of CI's
two cores (2026-12-17).
"""
import subprocess

import pytest

import planted
from zalvo.cells import bank as bank_netlist
from zalvo.description import Bank
from zalvo.signoff import lvs

BANK = Bank()
LVS_FAULTS = ("rbl-short", "via-open", "device-w-step", "device-l-step", "cell-ports-swapped",
              "macro-ports-swapped")


@pytest.fixture(scope="module")
def macro(zalvo_cmd, tmp_path_factory):
    d = tmp_path_factory.mktemp("macro_16x16")
    subprocess.run(zalvo_cmd + ["--build", str(d / "build"), "generate", "--words", "16", "--bits",
                                "16", "--no-char", "--out", str(d / "views")],
                   check=True, capture_output=True)
    return d / "views" / f"{BANK.name}.gds.gz", d / "views" / f"{BANK.name}.cdl"


def _signoff(zalvo_cmd, tool: str, gds, run_dir, cdl=None):
    """`zalvo lvs|drc` with its options, as a designer runs it: (exit status, verdict line,
    the report's lines)."""
    cmd = zalvo_cmd + [tool, "--gds", str(gds), "--top", BANK.name, "--run-dir", str(run_dir)]
    if cdl:
        cmd += ["--netlist", str(cdl)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    lines = r.stdout.strip().splitlines()
    if r.returncode not in (0, 1) or not lines or lines[-1] not in (f"{tool.upper()} PASS",
                                                                     f"{tool.upper()} FAIL"):
        raise AssertionError(f"zalvo {tool} did not run to a verdict (exit {r.returncode}): "
                             f"{r.stdout[-1500:]}{r.stderr[-1500:]}")
    return r.returncode, lines[-1], lines


@pytest.fixture(scope="module")
def clean(zalvo_cmd, macro, tmp_path_factory):
    gds, cdl = macro
    d = tmp_path_factory.mktemp("signoff_16x16")
    return {"lvs": _signoff(zalvo_cmd, "lvs", gds, d / "lvs", cdl),
            "drc": _signoff(zalvo_cmd, "drc", gds, d / "drc")}


@pytest.mark.sim
def test_generated_macro_is_drc_and_lvs_clean(clean):
    rc, verdict, what = clean["lvs"]
    assert (rc, verdict) == (0, "LVS PASS"), what
    # every level of the hierarchy compared, devices included, the wrapper of the port order too
    counts = {ln.split()[0]: int(ln.split()[2]) for ln in what if ln.endswith("devices matched")}
    assert counts["zalvo_bitcell8t"] == 8 and counts["zalvo_latch"] == 10
    assert counts[BANK.name + lvs.WRAPPER] == 0 and counts[BANK.name] > 0
    rc, verdict, what = clean["drc"]
    assert (rc, verdict) == (0, "DRC PASS"), what
    assert int(what[0].split("rule categories")[0].split()[-1]) > 500     # the extra rules ran


def test_port_order_wrapper(tmp_path):
    """The wrapper instantiates the macro by position in the order of its LEF and Verilog pins."""
    ports = lvs.port_order(BANK.name)
    assert ports == bank_netlist.ports(BANK)
    text = lvs.wrapped_netlist(".subckt m A B\n.ends\n.end\n", "m", ("B", "A"))
    assert text.splitlines()[-4:] == [".subckt m_by_port_order B A", "X0 B A m", ".ends", ".end"]
    assert lvs.port_order("zalvo_tile_2x2") is None


@pytest.mark.sim
@pytest.mark.parametrize("name", LVS_FAULTS)
def test_planted_fault_fails_lvs(zalvo_cmd, fault_runs, clean, macro, name):
    assert clean["lvs"][0] == 0           # the same check passes the macro as generated
    f = planted.fault(name)
    d = planted.folder(fault_runs, f)
    gds, cdl = macro
    if f.on == "layout":
        gds, what = planted.layout_copy(f, gds, d)
    else:
        cdl, what = planted.netlist_copy(f, cdl, d), f.file
    rc, verdict, lines = _signoff(zalvo_cmd, "lvs", gds, d / "lvs", cdl)
    caught = rc == 1 and verdict == "LVS FAIL"
    found = "; ".join(ln.strip(" !") for ln in lines if ln.startswith("  !"))
    planted.record(fault_runs, f, caught, f"{verdict}: {found[:300]}", clean["lvs"][1])
    assert caught, f"{name} ({what}) passed LVS"
    if name == "macro-ports-swapped":
        assert "top pin DIN[0] paired with DIN[1]" in found, found


@pytest.mark.sim
def test_planted_contact_spacing_fails_drc_on_cnt_e_only(zalvo_cmd, fault_runs, clean, macro):
    assert clean["drc"][0] == 0
    f = planted.fault("cnt-e")
    d = planted.folder(fault_runs, f)
    gds, what = planted.layout_copy(f, macro[0], d)
    rc, verdict, lines = _signoff(zalvo_cmd, "drc", gds, d / "drc")
    rules = {ln.split()[0]: int(ln.split()[1]) for ln in lines[1:-1]}
    caught = rc == 1 and rules.get("Cnt.e", 0) > 0
    planted.record(fault_runs, f, caught, f"{verdict}: {rules}", clean["drc"][1])
    assert caught, f"{what}: {verdict} {rules}"
    assert set(rules) == {"Cnt.e"}, rules      # the spacing cut, and nothing else broken


@pytest.mark.sim
@pytest.mark.parametrize("damage", ["no netlist", "netlist cut in half", "no layout"])
def test_signoff_without_its_input_does_not_pass(zalvo_cmd, macro, tmp_path, damage):
    gds, cdl = macro
    if damage == "netlist cut in half":
        text = cdl.read_text()
        cdl = tmp_path / cdl.name
        cdl.write_text(text[:len(text) // 2])
    elif damage == "no netlist":
        cdl = tmp_path / "missing.cdl"
    else:
        gds = tmp_path / "missing.gds"
    for tool in ("lvs", "drc") if damage == "no layout" else ("lvs",):
        cmd = zalvo_cmd + [tool, "--gds", str(gds), "--top", BANK.name, "--run-dir",
                           str(tmp_path / tool)] + (["--netlist", str(cdl)] if tool == "lvs" else [])
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode != 0 and f"{tool.upper()} PASS" not in r.stdout, (tool, r.stdout[-800:])
