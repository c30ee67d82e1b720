"""DELIBERATE TEST BUG, planted fault 5 (cnt-e); never applied to the product.
tests/test_signoff_faults.py applies it to a copy of the 16x16 GDS that `zalvo generate` wrote
and runs `zalvo drc` on the copy. In the bitcell, the lowest gate contact (a Cont on GatPoly
outside Activ) moves one manufacturing-grid step (5 nm) toward the nearest Activ: the layout
draws it exactly at rule Cnt.e (gate contact to Activ >= 0.14 um), so it now sits 5 nm inside
the rule in every bitcell, and DRC must report Cnt.e (and, as drawn today, nothing else).
"""
import klayout.db as db

from zalvo.tech import load_technology

CELL = "zalvo_bitcell8t"


def plant(ly: db.Layout, top: db.Cell) -> str:
    tech = load_technology()
    cell = ly.cell(CELL)
    li = {n: ly.find_layer(*tech.layer(n)) for n in ("Cont", "GatPoly", "Activ")}
    region = {n: db.Region(cell.shapes(i)) for n, i in li.items()}
    gates = region["Cont"].interacting(region["GatPoly"]).not_interacting(region["Activ"])
    c = min((p.bbox() for p in gates.each()), key=lambda b: (b.bottom, b.left))
    # the nearest Activ straight above or below the contact
    gap, step = min((a.bottom - c.top, 1) if a.bottom >= c.top else (c.bottom - a.top, -1)
                    for a in (p.bbox() for p in region["Activ"].each())
                    if a.left < c.right and a.right > c.left and (a.bottom >= c.top or a.top <= c.bottom))
    grid = round(tech.grid * 1000)
    shapes = cell.shapes(li["Cont"])
    shapes.erase(next(s for s in shapes.each() if s.bbox() == c))
    shapes.insert(c.moved(0, step * grid))
    return (f"gate contact {c} moved {grid} nm toward Activ: {gap / 1000:.3f} -> "
            f"{(gap - grid) / 1000:.3f} um (Cnt.e {tech.rule('Cnt_e')} um)")
