"""Supply bounce (dI/dt noise) by hand, for the supply-bounce bench and the stagger choice.

Model, as in the first reference document (../shared/reference/INDEX.md, "dI/dt noise of output
drivers ... worked example"): a driver moves charge C*V in a transition time t with an isosceles
triangular current pulse, so the peak current is 2CV/t, reached in t/2, and the peak slope is
dI/dt = 4CV/t^2. On a supply inductance L that slope is a bounce of L*dI/dt. N drivers switching
in phase add linearly; drivers split into G groups whose enables are skewed by at least t
do not overlap, so only N/G of them add.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


def peak_current(c: float, v: float, t: float) -> float:
    """Peak of the triangular current pulse (A) moving charge c*v in time t."""
    return 2.0 * c * v / t


def di_dt(c: float, v: float, t: float) -> float:
    """Peak dI/dt (A/s) of one driver."""
    return 4.0 * c * v / t ** 2


def bounce(l: float, c: float, v: float, t: float, n: int = 1) -> float:
    """Bounce (V) on inductance l when n identical drivers switch in phase."""
    return n * l * di_dt(c, v, t)


def in_phase(n: int, groups: int, skew: float, t: float) -> int:
    """How many of n drivers, in `groups` groups skewed by `skew`, have overlapping current slopes.

    The rising slope of a pulse lasts t/2; groups whose start times differ by at least t/2 do not
    add on the same slope. With a smaller skew, ceil(t/2 / skew) neighbouring groups overlap.
    """
    if groups < 1 or n % groups:
        raise ValueError(f"{n} drivers cannot be split into {groups} equal groups")
    per = n // groups
    if groups == 1 or skew <= 0:
        return n
    overlap = min(groups, max(1, math.ceil((t / 2) / skew)))
    return per * overlap


@dataclass(frozen=True)
class BounceCase:
    """One write of a bank: `bits` write drivers each swinging one bitline of capacitance c."""
    bits: int
    c_bitline: float     # F
    vdd: float           # V
    t_edge: float        # s, bitline transition time
    l_supply: float      # H, supply/ground inductance in the current loop
    groups: int = 1
    skew: float = 0.0    # s between group enables

    @property
    def drivers_in_phase(self) -> int:
        return in_phase(self.bits, self.groups, self.skew, self.t_edge)

    @property
    def bounce(self) -> float:
        return bounce(self.l_supply, self.c_bitline, self.vdd, self.t_edge, self.drivers_in_phase)


def worked_example() -> tuple[float, float, float]:
    """The reference's numbers: 5 V on 50 pF in 5 ns, 1 nH; one driver and 16 in phase."""
    d = di_dt(50e-12, 5.0, 5e-9)
    return d, bounce(1e-9, 50e-12, 5.0, 5e-9), bounce(1e-9, 50e-12, 5.0, 5e-9, n=16)


# Inputs of the bank estimate (docs/limits.md section 8): write bitline per cell from the Magic
# extraction of our cell (2.3 fF wiring on WBLB, the worse side) plus the access drain junction
# (0.31 um^2 x 0.86 fF/um^2 + 2.5 um x 0.025 fF/um = 0.32 fF); the package inductance per supply
# pin of the reference's package model (INDEX.md: "package model (2.3 nH, 300 fF per pin)").
C_WBL_PER_CELL = 2.6e-15
L_PACKAGE = 2.3e-9
EDGES = (0.1e-9, 0.5e-9, 1.0e-9)


def bank_table(words: int = 16, bits: int = 16, vdd: float = 3.6, groups: int = 4) -> list[dict]:
    rows = []
    for t in EDGES:
        base = dict(bits=bits, c_bitline=words * C_WBL_PER_CELL, vdd=vdd, t_edge=t,
                    l_supply=L_PACKAGE)
        flat, stag = BounceCase(**base), BounceCase(**base, groups=groups, skew=t / 2)
        rows.append(dict(edge_ns=t * 1e9, didt_a_per_us=di_dt(base["c_bitline"], vdd, t) / 1e6,
                         in_phase_mv=flat.bounce * 1e3, staggered_mv=stag.bounce * 1e3,
                         in_phase_pct=100 * flat.bounce / vdd))
    return rows


def summary(words: int = 16, bits: int = 16) -> str:
    d, one, sixteen = worked_example()
    lines = [f"worked example: dI/dt = {d / 1e6:.0f} A/us, bounce {one * 1e3:.0f} mV on 1 nH, "
             f"{sixteen * 1e3:.0f} mV for 16 drivers in phase",
             f"bank {words}x{bits} write at 3.6 V, C_WBL = {words * C_WBL_PER_CELL * 1e15:.0f} fF, "
             f"L = {L_PACKAGE * 1e9:.1f} nH, 4 groups skewed by half an edge:",
             "  edge (ns)  dI/dt per driver (A/us)  all in phase (mV, %VDD)  staggered (mV)"]
    for r in bank_table(words, bits):
        lines.append(f"  {r['edge_ns']:9.1f}  {r['didt_a_per_us']:23.2f}  "
                     f"{r['in_phase_mv']:10.0f} ({r['in_phase_pct']:4.1f} %)  {r['staggered_mv']:14.0f}")
    return "\n".join(lines)
