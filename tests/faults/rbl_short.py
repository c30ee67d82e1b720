"""DELIBERATE TEST BUG, planted fault 4 (rbl-short); never applied to the product.
tests/test_signoff_faults.py applies it to a copy of the 16x16 GDS that `zalvo generate` wrote
and runs `zalvo lvs` on the copy. A Metal2 bridge, drawn in the top cell, from the read bitline
(RBL) to the VSS line of one bitcell (its placement nearest the origin), in the lowest band where
no other Metal2 lies between the two: that column's RBL is shorted to VSS, and LVS must report a
mismatch.
"""
import klayout.db as db

from zalvo.tech import load_technology

CELL = "zalvo_bitcell8t"


def plant(ly: db.Layout, top: db.Cell) -> str:
    tech = load_technology()
    cell = ly.cell(CELL)
    m2 = ly.find_layer(*tech.layer("Metal2"))
    x = {s.text.string: s.text.x for s in cell.shapes(ly.find_layer(*tech.layer("Metal2.text"))).each()
         if s.is_text()}
    lines = [s.bbox() for s in cell.shapes(m2).each()]
    full = cell.bbox().height()
    rbl, vss = (next(b for b in lines if b.left <= x[n] <= b.right and b.height() == full)
                for n in ("RBL", "VSS"))
    left, right = sorted((rbl, vss), key=lambda b: b.left)
    width, space = (round(tech.rule(r) * 1000) for r in ("Mn_a", "Mn_b"))
    others = db.Region([b for b in lines if b not in (rbl, vss)]).sized(space)
    y = next((y for y in range(space, full - width - space, 5)
              if not others.interacting(db.Region(db.Box(left.right, y, right.left, y + width)))),
             None)
    if y is None:
        raise RuntimeError("no free Metal2 band between RBL and VSS in the bitcell")
    places = []
    it = top.begin_instances_rec()
    while not it.at_end():
        if it.inst_cell().cell_index() == cell.cell_index():
            places.append(it.trans() * it.inst_trans())
        it.next()
    t = min(places, key=lambda t: (t.disp.x, t.disp.y))
    top.shapes(m2).insert(db.Box(left.left, y, right.right, y + width).transformed(t))
    return f"Metal2 bridge from RBL to VSS at y = {y / 1000:.3f} um in the bitcell placed at {t}"
