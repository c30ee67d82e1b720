"""The OpenROAD-flow-scripts example's pieces that run without the flow (the flow itself runs by
`make orfs-example`, about 15 minutes, outside CI): floor plan around the macro, the density-rule
filter of the final DRC, and the example's config naming the per-corner Liberty lists."""
import re
from pathlib import Path

from zalvo.signoff import orfs

ROOT = Path(__file__).resolve().parents[1]


def test_floorplan_leaves_room_for_the_power_ring():
    for w, h in ((134.4, 173.88), (215.04, 487.62), (20.0, 30.0)):
        die, core = orfs.floorplan(w, h)
        d = [float(x) for x in die.split()]
        c = [float(x) for x in core.split()]
        assert c[0] - d[0] == orfs.MARGIN_UM and d[3] - c[3] == orfs.MARGIN_UM
        assert c[2] - c[0] >= max(100, w + 2 * orfs.HALO_UM) and c[3] - c[1] >= max(100, h + 2 * orfs.HALO_UM)


def test_only_density_rules_pass_the_filter():
    dens = orfs.density_rules()
    for name in ("AFil.g1", "M1.j", "M5.k", "GFil.g", "TM1.c", "DEN.BND.1"):
        assert dens.fullmatch(name), name
    for name in ("M1.a", "M4.b", "Cnt.a", "Pin.e", "AFil.a", "NW.c1"):
        assert not dens.fullmatch(name), name


def test_example_config_uses_the_platforms_library_lists():
    cfg = (ROOT / "examples" / "orfs" / "config.mk").read_text()
    for var in ("ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
                "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "PDN_TCL"):
        assert re.search(rf"^export {var}\s*=", cfg, re.M), var
    assert not re.search(r"^export ADDITIONAL_LIBS\b", cfg, re.M)   # the platform ignores it
    assert f"MACRO_PLACE_HALO = {orfs.HALO_UM} {orfs.HALO_UM}" in cfg
    pdn = (ROOT / "examples" / "orfs" / "pdn.tcl").read_text()
    assert "-macro" in pdn and "Metal5" in pdn
