"""Views of the bank: the Verilog model against its own testbench in Icarus, the Liberty files in
OpenSTA, netlists and file sizes."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from conftest import committed_macros
from zalvo.cells import bank as bank_netlist
from zalvo.description import Bank
from zalvo.generate import read_char
from zalvo.views import liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "macros" / "zalvo_sram_16x16"
COMMITTED = list(committed_macros().values())


def _icarus(model: str, tb: str, tmp: Path) -> str:
    (tmp / "m.v").write_text(model)
    (tmp / "tb.v").write_text(tb)
    subprocess.run(["iverilog", "-g2005", "-o", str(tmp / "sim"), str(tmp / "m.v"),
                    str(tmp / "tb.v")], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(tmp / "sim")], capture_output=True, text=True,
                          check=True).stdout


@pytest.mark.parametrize("words,bits", [(16, 16), (8, 8), (64, 32)])
def test_verilog_model_passes_its_testbench(tmp_path, words, bits):
    b = Bank(words=words, bits=bits)
    out = _icarus(verilog.model(b, 17.5), verilog.testbench(b, 17.5), tmp_path)
    assert "PASS" in out, out[-500:]


@pytest.mark.parametrize("bug", [
    ("mem[ADDR] <= DIN;", "mem[ADDR ^ 1] <= DIN;"),           # writes the wrong word
    ("DOUT <= #(T_ACCESS) mem[ADDR];", "DOUT <= mem[ADDR];"),   # data before the access time
    ("if (WE === 1'b1)", "if (WE === 1'b1 || CE)"),             # reads also write
])
def test_testbench_catches_a_broken_model(tmp_path, bug):
    b = Bank()
    model = verilog.model(b, 17.5)
    assert bug[0] in model
    out = _icarus(model.replace(bug[0], bug[1]), verilog.testbench(b, 17.5), tmp_path)
    assert "FAIL" in out


def test_netlist_ports_follow_the_interface():
    b = Bank()
    text = bank_netlist.netlist(b)
    head = next(l for l in text.splitlines() if l.startswith(".subckt zalvo_sram_16x16 "))
    ports = head.split()[2:]
    assert ports[:3] == ["CLK", "CE", "WE"] and ports[-2:] == ["VDD", "VSS"]
    assert ports[3:7] == ["ADDR[3]", "ADDR[2]", "ADDR[1]", "ADDR[0]"]
    assert ports[7] == "DIN[15]" and ports[23] == "DOUT[15]"
    lvs = bank_netlist.netlist(b, "lvs")
    assert not re.search(r"^X\w+ \S+ \S+ \S+ \S+ sg13_hv", lvs, re.M)   # devices are M in LVS


def _libs():
    return sorted(p for b in COMMITTED for p in (ROOT / "macros" / b.name).glob("*.lib"))


@pytest.mark.parametrize("bank", COMMITTED, ids=lambda b: b.name)
def test_liberty_per_corner_committed(bank):
    names = {p.name for p in _libs()}
    for corner in ("tt_3p3V_27C", "ss_2p0V_125C", "ff_3p6V_m40C", "ff_3p6V_125C"):
        assert f"{bank.name}_{corner}.lib" in names


@pytest.mark.parametrize("bank", COMMITTED, ids=lambda b: b.name)
def test_liberty_matches_the_characterization(bank, tmp_path):
    """The committed Liberty files are exactly what the committed measurements give."""
    macro = ROOT / "macros" / bank.name
    data = read_char(macro)
    for corner, ch in data["corners"].items():
        p = liberty.write(bank, corner, ch, tmp_path)
        assert p.read_text() == (macro / p.name).read_text(), p.name


def test_opensta_reads_every_liberty(tmp_path):
    for lib in _libs():
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {lib}\nputs \"cells: [llength [get_lib_cells */*]]\"\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                           capture_output=True, text=True, timeout=120)
        out = r.stdout + r.stderr
        assert r.returncode == 0 and "cells: 1" in out, out
        assert not re.search(r"\b(Error|Warning)\b", out), out


@pytest.mark.parametrize("b", COMMITTED, ids=lambda b: b.name)
def test_committed_views_are_current(b):
    """The committed macro was generated from today's description (a stale one fails here)."""
    from zalvo.generate import fingerprint
    macro = ROOT / "macros" / b.name
    assert (macro / f"{b.name}.sp").read_text() == bank_netlist.netlist(b, "ngspice")
    assert (macro / f"{b.name}.cdl").read_text() == bank_netlist.netlist(b, "lvs")
    assert json.loads((macro / "characterization.json").read_text())["fingerprint"] == fingerprint(b)


@pytest.mark.parametrize("b", COMMITTED, ids=lambda b: b.name)
def test_committed_characterization_is_as_generate_writes_it(b, tmp_path):
    """The committed record in the form `zalvo generate` writes (generate.write_char: each table
    row on one line, the window tables of every test beside it, each file under the 50 KB
    limit), and that form reads back to the same record; a window file of another netlist is
    refused."""
    from zalvo.generate import WINDOW_FILE, write_char
    macro = ROOT / "macros" / b.name
    data = read_char(macro)
    write_char(tmp_path, data)
    assert read_char(tmp_path) == data
    for name in ("characterization.json", WINDOW_FILE):
        if (macro / name).exists() or (tmp_path / name).exists():
            assert (tmp_path / name).read_text() == (macro / name).read_text(), name
            assert (macro / name).stat().st_size < 50_000, name
    if (tmp_path / WINDOW_FILE).exists():
        w = json.loads((tmp_path / WINDOW_FILE).read_text())
        (tmp_path / WINDOW_FILE).write_text(json.dumps(dict(w, fingerprint="0" * 16)))
        with pytest.raises(ValueError, match="another netlist"):
            read_char(tmp_path)
