"""The LEF abstract read back: every signal pin on the flow's routing tracks, the size on the site
grid, no gap between pins and obstruction (checked against the GDS), antenna areas from the
layout, the committed LEF current, and OpenROAD's macro placer aligning every pin (no MPL-0002).
About 20 s on two cores."""
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import committed_macros
from zalvo import tracks
from zalvo.cells import bank as bank_netlist
from zalvo.description import Bank
from zalvo.layout import bank as bank_layout
from zalvo.tech import load_technology
from zalvo.views import lef

ROOT = Path(__file__).resolve().parents[1]
SIZES = [(16, 16), (64, 32)]
COMMITTED = committed_macros()


@pytest.fixture(scope="module")
def built():
    out = {}
    for w, b in SIZES:
        bank = Bank(words=w, bits=b)
        ly, plan = bank_layout.build(bank)
        text = lef.lef_text(bank, plan, lef.antenna_areas(ly, plan))
        out[(w, b)] = (bank, ly, plan, text)
    return out


def _um(s: str) -> int:
    return round(float(s) * 1000)


def read_lef(text: str) -> dict:
    """SIZE, pins (name -> [(layer, box)], antenna) and obstructions (layer -> [box]) of a LEF."""
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    pins = {}
    for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        body, shapes, layer = m.group(2), [], None
        for ln in body.splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                shapes.append((layer, db.Box(*map(_um, t[1:5]))))
        ant = {k: float(v) for k, v in re.findall(r"(ANTENNA\w+AREA) ([\d.]+) ;", body)}
        use = re.search(r"USE (\w+) ;", body).group(1)
        pins[m.group(1)] = dict(shapes=shapes, antenna=ant, use=use)
    obs, layer = {}, None
    for ln in text.split("  OBS")[1].split("  END")[0].splitlines():
        t = ln.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"]:
            obs.setdefault(layer, []).append(db.Box(*map(_um, t[1:5])))
    return dict(size=(_um(size.group(1)), _um(size.group(2))), pins=pins, obs=obs)


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s[0]}x{s[1]}")
def test_pins_on_tracks_and_size_on_sites(built, size):
    bank, ly, plan, text = built[size]
    r = read_lef(text)
    assert list(r["pins"]) == list(bank_netlist.ports(bank))
    sw, sh = tracks.site()
    w, h = r["size"]
    assert w % sw == 0 and h % sh == 0, r["size"]
    for name, p in r["pins"].items():
        if p["use"] != "SIGNAL":
            continue
        (layer, box), = p["shapes"]
        t = tracks.layer(layer)
        x = box.center().x
        # on a vertical track as placed and as mirrored (MY): the width is on the track pitch too
        assert t.on_x(x) and t.on_x(w - x), (name, x)
        assert box.bottom == 0 and box.width() == 200, (name, box)


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s[0]}x{s[1]}")
def test_no_gap_between_pins_and_obstruction(built, size):
    """On each obstructed layer, the drawn metal outside the obstruction is exactly the pins."""
    bank, ly, plan, text = built[size]
    r = read_lef(text)
    tech = load_technology()
    top = ly.cell(bank.name)
    for layer, boxes in r["obs"].items():
        drawn = db.Region(top.begin_shapes_rec(ly.layer(*tech.layer(layer)))).merged()
        free = drawn - db.Region(boxes)
        pins = db.Region([b for p in r["pins"].values() for lay, b in p["shapes"] if lay == layer])
        assert (free ^ pins).is_empty(), (layer, (free ^ pins).bbox())
        # the obstruction reaches the pins: no space a wire could enter between them
        assert not pins.is_empty() or layer != "Metal4"
        for b in pins.each():
            assert any(o.bottom == b.bbox().top for o in boxes), (layer, b)


def test_antenna_areas_from_the_layout(built):
    """CLK drives gates; ADDR/DIN/CE/WE enter transmission gates (diffusion); DOUT is a driver's
    drain. Each figure is the layout's, not a constant: the 64x32 and 16x16 agree pin by pin."""
    r16 = read_lef(built[(16, 16)][3])["pins"]
    r64 = read_lef(built[(64, 32)][3])["pins"]
    assert r16["CLK"]["antenna"].get("ANTENNAGATEAREA", 0) > 0
    for name in ("CE", "WE", "ADDR[0]", "DIN[0]", "DIN[15]"):
        assert r16[name]["antenna"].get("ANTENNADIFFAREA", 0) > 0, name
    assert r16["DOUT[3]"]["antenna"]["ANTENNADIFFAREA"] > r16["DIN[3]"]["antenna"]["ANTENNADIFFAREA"]
    for name in ("CLK", "CE", "DIN[0]", "DOUT[0]"):
        assert r16[name]["antenna"] == r64[name]["antenna"], name


@pytest.mark.parametrize("tag", list(COMMITTED))
def test_committed_lef_is_current(built, tag):
    bank = COMMITTED[tag]
    got = built.get((bank.words, bank.bits))
    if got and got[0] == bank:
        text = got[3]
    else:
        ly, plan = bank_layout.build(bank)
        text = lef.lef_text(bank, plan, lef.antenna_areas(ly, plan))
    assert (ROOT / "macros" / bank.name / f"{bank.name}.lef").read_text() == text


@pytest.mark.parametrize("size", SIZES, ids=lambda s: f"{s[0]}x{s[1]}")
def test_openroad_aligns_every_pin(built, size, tmp_path):
    """rtl_macro_placer snaps the macro to the track grid and warns MPL-0002 for pins it cannot
    align; the committed 1.0 um pins of the first macro gave '4 out of 38 pins'."""
    bank, ly, plan, text = built[size]
    src = tracks.default_source()
    tech_lef = src.parent / "lef" / "sg13g2_tech.lef"
    if src.name != "make_tracks.tcl" or not tech_lef.is_file():
        pytest.fail(f"the ORFS platform is not where the tracks came from: {src}")
    (tmp_path / "m.lef").write_text(text)
    ports = ", ".join(f".{p}({p.lower().replace('[', '_').replace(']', '')})"
                      for p in bank_netlist.ports(bank) if p not in ("VDD", "VSS"))
    nets = sorted({p.split("(")[1].rstrip(")") for p in ports.split(", ")})
    (tmp_path / "top.v").write_text(
        f"module top ({', '.join(nets)});\n" + "".join(f"inout {n};\n" for n in nets)
        + f"{bank.name} u_sram ({ports});\nendmodule\n")
    die = max(plan.width, plan.height) // 1000 + 80
    (tmp_path / "mpl.tcl").write_text(
        f"read_lef {tech_lef}\nread_lef {tech_lef.parent / 'sg13g2_stdcell.lef'}\n"
        f"read_lef {tmp_path / 'm.lef'}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        f"initialize_floorplan -die_area {{0 0 {die} {die}}} -core_area {{20 20 {die - 20} "
        f"{die - 20}}} -site {tracks.SITE}\nsource {src}\n"
        "place_pins -hor_layers Metal3 -ver_layers Metal2\n"
        "rtl_macro_placer -halo_width 10 -halo_height 10\n"
        "foreach i [[ord::get_db_block] getInsts] { puts \"PLACED [$i getName] [$i isPlaced]\" }\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", str(tmp_path / "mpl.tcl")],
                       capture_output=True, text=True, timeout=300, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert "PLACED u_sram 1" in out, out[-2000:]
    assert "MPL-0002" not in out and "ERROR" not in out, out[-2000:]
