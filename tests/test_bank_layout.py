"""Bank layout: generation across the size family, hierarchy and file sizes, pins, LEF; LVS of
internal net labels. The 16x16 macro's DRC and LVS: tests/test_signoff_faults.py.
"""
import gzip
import re
import struct
import subprocess

import klayout.db as db
import pytest

from zalvo.cells import bank as bank_netlist
from zalvo.description import Bank, DescriptionError
from zalvo.layout import bank as bank_layout
from zalvo.layout import library
from zalvo.layout.gates import GRID
from zalvo.layout.draw import new_layout
from zalvo.signoff import pex_bank
from zalvo.tech import load_technology
from zalvo.views import lef

MAX_BYTES = 50_000
SIZES = [(8, 8, True), (16, 16, True), (16, 16, False), (64, 32, True)]


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("bank_layout")


@pytest.fixture(scope="module")
def written(out):
    """Every size of the family written once: name -> (gds path, plan, bank)."""
    res = {}
    for w, b, st in SIZES:
        bank = Bank(words=w, bits=b, stagger=st)
        d = out / f"{w}x{b}_{'st' if st else 'nost'}"
        gds, plan = bank_layout.write(bank, d)
        res[(w, b, st)] = (gds, plan, bank)
    return res


def _stamps(gds) -> list[tuple]:
    """The dates of a GDS stream's BGNLIB and BGNSTR records (twelve 2-byte numbers each)."""
    data = gzip.open(gds).read() if gds.suffix == ".gz" else gds.read_bytes()
    at, dates = 0, []
    while at + 4 <= len(data):
        size, kind = struct.unpack(">HB", data[at:at + 3])
        if kind in (0x01, 0x05):                       # BGNLIB, BGNSTR
            dates.append(struct.unpack(">12h", data[at + 4:at + 28]))
        if kind == 0x04 or size < 4:                   # ENDLIB, or padding after it
            break
        at += size
    return dates


def test_written_gds_carries_no_write_time(written, out):
    """Left to itself GDS stamps the library and each cell with the time of writing, so the
    compressed file changed size from run to run (64x32: 44669 and 44670 bytes on this machine,
    2026-12-20; more in the project's CI, which read docs/limits.md section 11's 12.8 % as 12.7 %)."""
    gds, _, _ = written[(64, 32, True)]
    dates = _stamps(gds)
    assert len(dates) > 10 and all(d == (0,) * 12 for d in dates)
    again, _ = bank_layout.write(Bank(words=64, bits=32), out / "again")
    assert again.read_bytes() == gds.read_bytes()
    ly = db.Layout()                                   # the parser sees a stamp where one is
    ly.read(str(gds))
    ly.write(str(out / "stamped.gds"))
    assert any(d != (0,) * 12 for d in _stamps(out / "stamped.gds"))


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s[0]}x{s[1]}{'' if s[2] else '_nostagger'}")
def test_generates_small_hierarchical_files(written, size):
    gds, plan, bank = written[size]
    for f in gds.parent.rglob("*"):
        if f.is_file():
            assert f.stat().st_size < MAX_BYTES, f"{f.name}: {f.stat().st_size} bytes"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(bank.name)
    assert top is not None and ly.top_cell().name == bank.name
    # the bitcell is instanced as arrays, never flattened
    bc = ly.cell(bank.cell.name)
    assert bc is not None
    arrays = [i for c in ly.each_cell() for i in c.each_inst() if i.cell_index == bc.cell_index()]
    assert arrays and all(i.is_regular_array() for i in arrays)
    assert sum(i.na * i.nb for i in arrays) == bank.words * (bank.bits + 1)   # and the replica
    bnd = db.Region(top.shapes(ly.layer(*load_technology().layer("prBoundary"))))
    assert bnd.bbox() == db.Box(0, 0, plan.width, plan.height) == top.bbox()


@pytest.mark.parametrize("size", SIZES[:2], ids=lambda s: f"{s[0]}x{s[1]}")
def test_every_port_labelled_on_the_bottom_edge(written, size):
    gds, plan, bank = written[size]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(bank.name)
    labels = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text():
                labels[s.text.string] = (info.datatype, s.text.y)
    for p in bank_netlist.ports(bank):
        assert p in labels, p
        dt, y = labels[p]
        assert dt == 25 and y < 1000, (p, dt, y)          # text datatype, on the pin at the edge
        layer, box = plan.pins[p]
        assert box.bottom == 0 and layer in ("Metal4", "Metal5")


def test_leaf_cells_fit_the_pitch():
    ly = new_layout()
    lib = library.build(ly, Bank(), 4890)
    assert set(lib.leaves) >= {"zalvo_inv", "zalvo_inv2", "zalvo_nand2", "zalvo_nand3", "zalvo_latch",
                               "zalvo_wldrv", "zalvo_outdrv", "zalvo_wdrv", "zalvo_dly"}
    for leaf in lib.leaves.values():
        assert leaf.height == 4890 and leaf.width % GRID == 0
        assert leaf.cell.bbox() == db.Box(0, 0, leaf.width, leaf.height)


def test_invalid_size_names_the_field():
    with pytest.raises(DescriptionError, match="bank.words"):
        bank_layout.build(Bank(words=12))


def test_lef_sanity(written, tmp_path):
    gds, plan, bank = written[(16, 16, True)]
    text = lef.lef_text(bank, plan)
    assert text.startswith("VERSION 5.7 ;") and text.rstrip().endswith("END LIBRARY")
    assert f"MACRO {bank.name}" in text and "CLASS BLOCK ;" in text
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    assert (float(size.group(1)), float(size.group(2))) == (plan.width / 1000, plan.height / 1000)
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == list(bank_netlist.ports(bank))
    layers = set(re.findall(r"LAYER (\S+) ;", text))
    assert layers <= {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}
    assert "DIRECTION OUTPUT ;" in text.split("PIN DOUT[0]")[1].split("END DOUT[0]")[0]
    assert "USE GROUND ;" in text.split("PIN VSS")[1].split("END VSS")[0]
    from zalvo.kit import find_kit
    tech_lef = find_kit().root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    f = tmp_path / f"{bank.name}.lef"
    f.write_text(text)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {tech_lef}\nread_lef {f}\n"
                   f"puts \"PINS [llength [[[ord::get_db] findMaster {bank.name}] getMTerms]]\"\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    assert f"PINS {len(pins)}" in r.stdout, r.stdout + r.stderr
    assert "ERROR" not in r.stdout


def test_pex_postprocess_names_cells_by_row_and_column():
    """A synthetic Magic netlist of an 8x8 array: port order, instance names, neighbour coupling."""
    bank = Bank(words=8, bits=8)
    mports = ["WBL", "VSS", "RBL", "WBLB", "VDD", "WWL", "RWL"]      # Magic's own order
    wl = bank_layout.wordline_nets(bank)
    lines = [f".subckt zalvo_bitcell8t {' '.join(mports)}"]
    lines += [f"X{k} Q QB VSS VSS sg13_hv_nmos w=0.3u l=1u" for k in range(8)]
    lines += ["C0 Q QB 0.4f", ".ends", f".subckt {bank.name} {' '.join(bank_netlist.ports(bank))}"]
    for r in range(8):
        for c in range(9):          # the eight bits and the replica column (write bitlines tied)
            nets = dict(WBL=f"WBL{c}", VSS="VSS", RBL=f"RBL{c}", WBLB=f"WBLB{c}", VDD="VDD",
                        WWL=wl[f"WWL{r}"], RWL=wl[f"RWL{r}"])
            if c == 8:
                nets.update(WBL="VSS", WBLB="VDD", RBL="RBLR")
            lines.append(f"Xzalvo_bitcell8t_0[{c}|{r}] {' '.join(nets[p] for p in mports)} zalvo_bitcell8t")
    lines += ["C1 zalvo_bitcell8t_0[0|0]/QB VDD 7.2f", "C2 CLK VSS 1f", ".ends", ".end"]
    text = pex_bank.postprocess("\n".join(lines), bank)
    assert ".subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS" in text
    inst = [ln for ln in text.splitlines() if ln.startswith("XBIT_r")]
    assert len(inst) == 72
    assert f"XBIT_r3_c5 WBL5 WBLB5 {wl['WWL3']} {wl['RWL3']} RBL5 VDD VSS zalvo_bitcell8t" in inst
    assert f"XBIT_r3_cR VSS VDD {wl['WWL3']} {wl['RWL3']} RBLR VDD VSS zalvo_bitcell8t" in inst
    assert "/" not in text                         # inner nodes of cells never reach the parent
    assert re.search(r"^CNB\d+ QB VDD 0\.1000\d*f$", text, re.M)   # 7.2 fF over 72 cells


@pytest.mark.sim
def test_bank_lvs_checks_internal_net_labels(out):
    """The internal net names are labels the LVS checks: two wordline labels swapped must fail."""
    from zalvo.signoff.lvs import run_lvs
    bank = Bank(words=8, bits=8)
    ly, plan = bank_layout.build(bank)
    top = ly.cell(bank.name)
    wl = bank_layout.wordline_nets(bank)
    a, b = wl["WWL0"], wl["WWL1"]
    swapped = 0
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text.string in (a, b):
                t = s.text
                t.string = b if t.string == a else a
                s.text = t
                swapped += 1
    assert swapped == 2
    d = out / "mislabel"
    d.mkdir()
    gds, cdl = d / f"{bank.name}.gds.gz", d / f"{bank.name}.cdl"
    ly.write(str(gds))
    cdl.write_text(bank_netlist.netlist(bank, "lvs"))
    res = run_lvs(gds, bank.name, cdl, d / "lvs")
    assert not res.passed
