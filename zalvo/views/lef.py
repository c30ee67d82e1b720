"""LEF abstract of the bank macro, from the same layout as the GDS.

Layer names are the kit's tech LEF names (Metal1..Metal5). Signal pins are Metal4 stubs on the
bottom edge, each centred on a vertical Metal4 track of the flow (zalvo.tracks: the ORFS platform's
make_tracks.tcl unless ZALVO_TRACKS names another file); the macro's size is a whole number of
placement sites and rows. VDD and VSS are the full-height Metal5 straps on both sides. The inside
is an obstruction on Metal1..Metal4; the Metal4 obstruction starts where the pins end (the jogs
from the tracks to the blocks' stubs lie under it), so no wire fits between pin and obstruction.
Metal5 outside the straps and the top metals are left free for routing over the macro.

Antenna data of each signal pin come from the layout: the gate area (GatPoly over Activ) and the
diffusion area (Activ outside the gates) connected to the pin through Cont, Metal1..Metal4 and
their vias, found by KLayout's net extraction of the bank.

    python -m zalvo.views.lef --words 16 --bits 16 [--no-stagger] --out build/bank
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import tracks
from ..cells import bank as bank_netlist
from ..description import Bank, DescriptionError
from ..kit import KitMissing
from ..tech import load_technology

OBS_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(b) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def direction(port: str) -> tuple[str, str]:
    """(DIRECTION, USE) of a bank port."""
    if port == "VDD":
        return "INOUT", "POWER"
    if port == "VSS":
        return "INOUT", "GROUND"
    if port.startswith("DOUT"):
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def antenna_areas(ly: db.Layout, plan, tech=None) -> dict[str, tuple[float, float]]:
    """{signal pin: (gate area, diffusion area)} in um^2, by net extraction of the layout."""
    tech = tech or load_technology()
    top = ly.cell(plan.name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(name):
        return l2n.make_layer(ly.layer(*tech.layer(name)), name)

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    metals = [layer(f"Metal{i}") for i in range(1, 5)]
    vias = [layer(f"Via{i}") for i in range(1, 4)]
    sd = activ - poly
    l2n.register(sd, "sd")
    for x in (poly, sd, cont, *metals, *vias):
        l2n.connect(x)
    for x in (poly, sd, metals[0]):
        l2n.connect(x, cont)
    for m0, v, m1 in zip(metals, vias, metals[1:]):
        l2n.connect(m0, v)
        l2n.connect(v, m1)
    l2n.extract_netlist()
    pin_layer = dict(zip(OBS_LAYERS, metals))
    out = {}
    for port, (lname, b) in plan.pins.items():
        if direction(port)[1] != "SIGNAL":
            continue
        net = l2n.probe_net(pin_layer[lname], db.Point(b.center().x, b.bottom + b.height() // 4))
        if net is None:
            raise RuntimeError(f"LEF antenna: no net under pin {port}")
        gate = (l2n.shapes_of_net(net, poly, True) & activ).area() * 1e-6
        diff = l2n.shapes_of_net(net, sd, True).area() * 1e-6
        out[port] = (gate, diff)
    return out


def lef_text(bank: Bank, plan, antenna: dict[str, tuple[float, float]] | None = None) -> str:
    antenna = antenna or {}
    pin_layers = {layer for layer, _ in plan.pins.values()} - {"Metal5"}
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"# Signal pins on the {', '.join(sorted(pin_layers))} tracks of "
         f"{tracks.source_name()}; size on the {tracks.SITE} grid.",
         f"MACRO {plan.name}",
         "  CLASS BLOCK ;",
         f"  FOREIGN {plan.name} 0 0 ;",
         "  ORIGIN 0 0 ;",
         f"  SIZE {_um(plan.width)} BY {_um(plan.height)} ;",
         "  SYMMETRY X Y ;"]
    pin_top = {}
    for port in bank_netlist.ports(bank):
        d, use = direction(port)
        L += [f"  PIN {port}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
            shapes = [("Metal5", b) for b in plan.supplies[port]]
        else:
            layer, b = plan.pins[port]
            shapes = [(layer, b)]
            pin_top[layer] = max(pin_top.get(layer, 0), b.top)
            gate, diff = antenna.get(port, (0.0, 0.0))
            if gate > 0:
                L.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
            if diff > 0:
                L.append(f"    ANTENNADIFFAREA {diff:.4f} ;")
        L.append("    PORT")
        for layer, b in shapes:
            L += [f"      LAYER {layer} ;", f"        {_rect(b)}"]
        L += ["    END", f"  END {port}"]
    L.append("  OBS")
    for layer in OBS_LAYERS:
        y0 = pin_top.get(layer, 0)    # the obstruction begins where the pins on its layer end
        L += [f"    LAYER {layer} ;",
              f"      RECT 0.000 {_um(y0)} {_um(plan.width)} {_um(plan.height)} ;"]
    L += ["  END", f"END {plan.name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def write(bank: Bank, out: Path, info: dict | None = None) -> Path:
    """Write the LEF to `out` (a .lef path, or a folder for <bank>.lef). `info` is what
    zalvo.layout.bank.write_gds returned; without it the layout is built again."""
    plan, ly = (info or {}).get("plan"), (info or {}).get("layout")
    if plan is None or ly is None:
        from ..layout.bank import build
        ly, plan = build(bank)
    out = Path(out)
    path = out if out.suffix == ".lef" else out / f"{plan.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(bank, plan, antenna_areas(ly, plan)))
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.views.lef", description=__doc__.split("\n")[0])
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True)
    ap.add_argument("--out", type=Path, default=Path("build") / "bank")
    a = ap.parse_args(argv)
    try:
        path = write(Bank(words=a.words, bits=a.bits, stagger=a.stagger), a.out)
    except (DescriptionError, KitMissing) as e:
        print(f"lef: {e}", file=sys.stderr)
        return 2
    print(f"LEF {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
