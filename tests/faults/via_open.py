"""DELIBERATE TEST BUG, planted fault 6 (via-open); never applied to the product.
tests/test_signoff_faults.py applies it to a copy of the 16x16 GDS that `zalvo generate` wrote
and runs `zalvo lvs` on the copy. The top cell's Via3 that joins the write-enable line of group 0
(the Metal3 line labelled WEN0) to the first column's write-enable wire is removed: that column's
write drivers lose their enable, and LVS must report a mismatch.
"""
import klayout.db as db

from zalvo.tech import load_technology

LINE = "WEN0"


def plant(ly: db.Layout, top: db.Cell) -> str:
    tech = load_technology()
    text = ly.find_layer(*tech.layer("Metal3.text"))
    y = next(s.text.y for s in top.shapes(text).each() if s.is_text() and s.text.string == LINE)
    via = ly.find_layer(*tech.layer("Via3"))
    on_line = [i for i in top.each_inst()
               if not i.is_regular_array() and not i.cell.shapes(via).is_empty()
               and i.cell.bbox().transformed(i.trans).center().y == y]
    if not on_line:
        raise RuntimeError(f"no Via3 instance on the {LINE} line in {top.name}")
    first = min(on_line, key=lambda i: i.trans.disp.x)
    where = first.trans.disp
    top.erase(first)
    return f"Via3 at ({where.x / 1000:.3f}, {where.y / 1000:.3f}) um on {LINE} removed"
