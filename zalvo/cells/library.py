"""The periphery's gate library for one bank description: names and subcircuits in one place."""
from __future__ import annotations

from ..description import Bank
from ..netlist import Subckt
from . import logic

INV = "zalvo_inv"
INV2 = "zalvo_inv2"          # double-strength inverter: local buffers
LINE = "zalvo_line"          # line driver of the long control nets
NAND2 = "zalvo_nand2"
NAND3 = "zalvo_nand3"
NOR2 = "zalvo_nor2"
LATCH = "zalvo_latch"
WL_DRIVER = "zalvo_wldrv"
OUT_DRIVER = "zalvo_outdrv"
OUT_STEP = "zalvo_outstep"   # the DOUT driver's second half with stagger on: separate gates
WRITE_NAND = "zalvo_wdrv"    # write driver: NAND2 sized to drive a bitline
DELAY = "zalvo_dly"          # one delay-line inverter


def gates(bank: Bank, form: str) -> list[Subckt]:
    per, col = bank.periphery, bank.column
    n, p = per.logic_n, per.logic_p
    return [
        logic.inv(INV, n, p, form),
        logic.inv(INV2, logic._scaled(n, 2), logic._scaled(p, 2), form),
        logic.nand(NAND2, 2, n, p, form),
        logic.nand(NAND3, 3, n, p, form),
        logic.latch(LATCH, n, p, form),
        logic.inv(LINE, per.line_n, per.line_p, form),
        logic.inv(WL_DRIVER, per.wl_driver_n, per.wl_driver_p, form),
        logic.inv(OUT_DRIVER, per.out_n, per.out_p, form),
        logic.nand(WRITE_NAND, 2, col.wbl_driver_n, col.wbl_driver_p, form),
        logic.inv(DELAY, per.delay_n, per.delay_p, form),
    ] + ([logic.nor(NOR2, 2, n, p, form),      # the stepped DOUT half's gates
          logic.tristate(OUT_STEP, per.out_n, per.out_p, form)] if bank.stagger else [])


def x(inst: str, cell: str, *nets: str) -> str:
    """A subcircuit instance line."""
    return f"X{inst} {' '.join(nets)} {cell}"


def delay_line(prefix: str, a: str, y: str, stages: int, cell: str = DELAY) -> list[str]:
    """`stages` delay inverters (`cell`) from a to y."""
    nodes = [a] + [f"{prefix}_{i}" for i in range(1, stages)] + [y]
    return [x(f"{prefix}{i}", cell, nodes[i], nodes[i + 1], "VDD", "VSS") for i in range(stages)]
