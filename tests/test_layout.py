"""Bitcell layout: geometry from the description, and the sign-off flow on the 2x2 tile.

Tool-running tests (marked sim) write under build/test_layout/ and take about 20 s (DRC), 6 s (LVS)
and 3 s (extraction plus two ngspice runs) each on two cores.
"""
from pathlib import Path

import klayout.db as db
import pytest

from zalvo.description import Bitcell
from zalvo.layout import bitcell as cell_layout
from zalvo.layout import tile
from zalvo.layout.draw import new_layout
from zalvo.signoff import pex
from zalvo.tech import load_technology

CASES = Path(__file__).parent / "cases"
OUT = Path("build") / "test_layout"
AREA_LIMIT_UM2 = 30.0   # spec row: bitcell area


@pytest.fixture(scope="module")
def drawn():
    ly = new_layout()
    kc, g = cell_layout.draw(ly)
    return ly, kc, g


def _region(ly, kc, name):
    lay, dt = load_technology().layer(name)
    return db.Region(kc.begin_shapes_rec(ly.layer(lay, dt))).merged()


def test_gates_are_the_description_devices(drawn):
    ly, kc, _ = drawn
    gates = _region(ly, kc, "Activ") & _region(ly, kc, "GatPoly")
    assert all(p.is_box() for p in gates.each())
    # every channel runs along x in this cell: W is the gate's height, L its width
    got = sorted((b.height(), b.width()) for b in (p.bbox() for p in gates.each()))
    c = Bitcell()
    want = sorted((round(d.w * 1000), round(d.l * 1000))
                  for d in (c.pu, c.pu, c.pd, c.pd, c.wax, c.wax, c.rbuf, c.rax))
    assert got == want


def test_area_boundary_and_grid(drawn):
    ly, kc, g = drawn
    assert g.area_um2 <= AREA_LIMIT_UM2, f"{g.width / 1000} x {g.height / 1000} um"
    assert g.width % 5 == 0 and g.height % 5 == 0
    bnd = _region(ly, kc, "prBoundary")
    assert bnd.bbox() == db.Box(0, 0, g.width, g.height) == kc.bbox()
    # one ThickGateOx rectangle over the whole cell: every device is HV and the cell tiles
    assert _region(ly, kc, "ThickGateOx").bbox() == bnd.bbox()
    for li in ly.layer_indexes():
        for s in kc.shapes(li).each():
            pts = [s.text_pos] if s.is_text() else list(s.polygon.each_point_hull())
            assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in pts), ly.get_info(li)


def test_ports_labelled_on_text_datatype(drawn):
    _, _, g = drawn
    ports = {k: v for k, v in g.labels.items() if k in Bitcell().ports}
    assert set(ports) == set(Bitcell().ports)
    assert all(layer.endswith(".text") for layer, _, _ in ports.values())


def test_tile_netlist_is_hierarchical():
    text = tile.netlist(2, 2)
    assert ".subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS" in text
    assert sum(ln.startswith("X_r") for ln in text.splitlines()) == 4
    assert sum(ln.startswith("M") for ln in text.splitlines()) == 8


def test_pex_postprocess_contract():
    text = pex.postprocess((CASES / "magic_bitcell8t_raw.spice").read_text())
    lines = text.splitlines()
    sub = [ln for ln in lines if ln.startswith(".subckt")]
    assert sub == [".subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS"]
    devs = [ln.split() for ln in lines if ln.startswith("X")]
    assert len(devs) == 8 and all(d[5] in ("sg13_hv_nmos", "sg13_hv_pmos") for d in devs)
    nodes = {pex.base(n) for d in devs for n in d[1:5]}
    assert {"Q", "QB", "RX"} <= nodes
    assert "**" not in text
    split = pex.split(text)
    assert split.splitlines()[1].endswith(" QIN")
    assert sum(" QIN " in ln for ln in split.splitlines() if ln.startswith("X")) == 2


@pytest.fixture(scope="module")
def written():
    return tile.write(OUT / "layout")


@pytest.mark.sim
def test_drc_tile_clean(written):
    from zalvo.signoff.drc import run_drc
    res = run_drc(written["tile_gds"], written["tile_top"], OUT / "drc")
    assert res.passed, res.table()
    assert len(res.counts) > 500          # the extra rules ran, not just a table or two


@pytest.mark.sim
@pytest.mark.parametrize("which", ["tile", "cell"])
def test_lvs_clean(written, which):
    from zalvo.signoff.lvs import run_lvs
    res = run_lvs(written[f"{which}_gds"], written[f"{which}_top"], written[f"{which}_cdl"],
                  OUT / f"lvs_{which}")
    assert res.passed, res.table()
    assert res.devices["zalvo_bitcell8t"] == 8


@pytest.mark.sim
def test_pex_extracts_and_simulates():
    path = pex.extract(build=OUT)
    text = path.read_text()
    assert text.splitlines()[1] == ".subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS"
    assert any(ln.startswith("R") for ln in text.splitlines())
    assert any(ln.startswith("C") for ln in text.splitlines())
    res = pex.check_sim(text)
    assert res["flips"] and res["write_margin_pct"] > 0
