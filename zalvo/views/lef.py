"""LEF abstract of the bank macro, from the same layout plan as the GDS.

Layer names are the kit's tech LEF names (Metal1..Metal5). Signal pins are the Metal4 stubs on the
bottom edge; VDD and VSS are the full-height Metal5 straps on both sides. The inside is an
obstruction on Metal1..Metal4 (Metal4 stops above the pin stubs); Metal5 outside the straps and
the top metals are left free for routing over the macro.

    python -m zalvo.views.lef --words 16 --bits 16 [--no-stagger] --out build/bank
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..cells import bank as bank_netlist
from ..description import Bank, DescriptionError
from ..kit import KitMissing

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


def lef_text(bank: Bank, plan) -> str:
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {plan.name}",
         "  CLASS BLOCK ;",
         f"  FOREIGN {plan.name} 0 0 ;",
         "  ORIGIN 0 0 ;",
         f"  SIZE {_um(plan.width)} BY {_um(plan.height)} ;",
         "  SYMMETRY X Y ;"]
    pin_top = 0
    for port in bank_netlist.ports(bank):
        d, use = direction(port)
        L += [f"  PIN {port}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
            shapes = [("Metal5", b) for b in plan.supplies[port]]
        else:
            layer, b = plan.pins[port]
            shapes = [(layer, b)]
            pin_top = max(pin_top, b.top)
        L.append("    PORT")
        for layer, b in shapes:
            L += [f"      LAYER {layer} ;", f"        {_rect(b)}"]
        L += ["    END", f"  END {port}"]
    L.append("  OBS")
    for layer in OBS_LAYERS:
        y0 = pin_top + 400 if layer == "Metal4" else 0   # keep the pin stubs reachable
        L += [f"    LAYER {layer} ;",
              f"      RECT 0.000 {_um(y0)} {_um(plan.width)} {_um(plan.height)} ;"]
    L += ["  END", f"END {plan.name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def write(bank: Bank, out: Path, info: dict | None = None) -> Path:
    """Write the LEF to `out` (a .lef path, or a folder for <bank>.lef). `info` is what
    zalvo.layout.bank.write_gds returned; without it the layout plan is built again."""
    plan = (info or {}).get("plan")
    if plan is None:
        from ..layout.bank import build
        _, plan = build(bank)
    out = Path(out)
    path = out if out.suffix == ".lef" else out / f"{plan.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(bank, plan))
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
