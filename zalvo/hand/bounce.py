"""Supply bounce (dI/dt noise) by hand, for the supply-bounce bench and the stagger choice.

Model, as in *Técnicas de reducción del ruido de conmutación en circuitos integrados CMOS* (González Jiménez, UPC), section 7.1
(dI/dt noise of output drivers, the worked example): a driver moves charge C*V in a transition time t with an isosceles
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
    """The worked example's numbers (*Técnicas de reducción del ruido de conmutación*, section 7.1):
    5 V on 50 pF in 5 ns, 1 nH; one driver and 16 in phase."""
    d = di_dt(50e-12, 5.0, 5e-9)
    return d, bounce(1e-9, 50e-12, 5.0, 5e-9), bounce(1e-9, 50e-12, 5.0, 5e-9, n=16)


# ---- The bank (docs/bounce.md): loads from the Magic extraction of the bank (C only), device
# currents from reports/devices.md at FF 3.6 V -40 C (|Vgs| = |Vds| = 3.6 V, per um of width).
L_PIN = 1e-9            # per supply pin (docs/bounce.md)
VDD_FF = 3.6
I_N06 = 199e-6 / 0.3    # A/um, sg13_hv_nmos L = 0.6 um
I_P05 = 107e-6 / 0.3    # A/um, sg13_hv_pmos L = 0.5 um (between the 0.45 and 0.6 rows)
# write bitline, fF: wiring outside the cells (grows with the column: a + b * words), the
# extracted cell's own wiring on the line, the access device's drain junction
# (0.306 um^2 x 0.86 fF/um^2 + 2.48 um x 0.025 fF/um) and the driver's own drains (about 4 fF)
WBL_WIRE = {"WBL": (9.4, 0.81), "WBLB": (11.7, 0.76)}
WBL_CELL = {"WBL": 0.684, "WBLB": 1.287}
WBL_JUNCTION = 0.33
DRIVER_DRAINS = 4.0
DOUT_WIRE = 7.5         # fF, extracted, every size
DOUT_LOAD = 50.0        # fF, the Liberty's load (benches/bank.py LOAD_FF)


def c_bitline(words: int, side: str = "WBLB") -> float:
    """Write bitline capacitance (F) of a column of `words` cells (the heavier side by default)."""
    a, b = WBL_WIRE[side]
    return (a + words * (b + WBL_CELL[side] + WBL_JUNCTION) + DRIVER_DRAINS) * 1e-15


def triangle(c: float, v: float, i_peak: float) -> tuple[float, float]:
    """A driver of peak current i_peak moving c by v: the triangle's duration and its dI/dt.

    t = 2 C V / I and dI/dt = 4 C V / t^2 = I^2 / (C V): at a given current a smaller load means
    a shorter, steeper pulse."""
    return 2 * c * v / i_peak, i_peak ** 2 / (c * v)


def lc_period(l_loop: float, c_chip: float) -> float:
    """Ringing period of the on-chip capacitance between the rails with the two pins in series."""
    return 2 * math.pi * math.sqrt(l_loop * c_chip)


def c_from_ringing(f_ring: float, l_loop: float) -> float:
    """On-chip rail capacitance from a measured ringing frequency of VDD - VSS inside."""
    return 1.0 / ((2 * math.pi * f_ring) ** 2 * l_loop)


@dataclass(frozen=True)
class DriverCase:
    name: str
    c: float             # F per driver
    i_peak: float        # A per driver
    n: int               # drivers switching in phase
    v: float = VDD_FF
    l: float = L_PIN

    @property
    def t_edge(self) -> float:
        return triangle(self.c, self.v, self.i_peak)[0]

    @property
    def didt(self) -> float:
        return triangle(self.c, self.v, self.i_peak)[1]

    @property
    def bounce(self) -> float:
        return self.n * self.l * self.didt


def _drive(d) -> float:
    """Saturation current (A) of a description device at FF 3.6 V -40 C (lengths of the table)."""
    per_um = {("n", 0.6): I_N06, ("p", 0.5): I_P05}.get((d.kind, d.l))
    if per_um is None:
        raise ValueError(f"no hand current for {d.kind} L = {d.l} um (table: n 0.6, p 0.5)")
    return d.w * per_um


def bank_cases(words: int, bits: int) -> list[DriverCase]:
    """Hand cases at FF 3.6 V -40 C, every bit in phase, sizes from the description: the write
    drivers' pull-down (two devices of twice the width in series, as one) and restore of the
    heavier bitline; the DOUT driver into its load, both halves together (stagger off) and the
    first half alone (stagger on, the second half joins after the first pulse)."""
    from ..description import Column, Periphery
    col, per = Column(words=words), Periphery()
    c_bl = c_bitline(words)
    c_out = (DOUT_LOAD + DOUT_WIRE + DRIVER_DRAINS) * 1e-15
    i_n, i_p = _drive(col.wbl_driver_n), _drive(col.wbl_driver_p)
    o_n, o_p = _drive(per.out_n), _drive(per.out_p)
    return [DriverCase("write, bitline pull-down", c_bl, i_n, bits),
            DriverCase("write, bitline restore", c_bl, i_p, bits),
            DriverCase("read, DOUT fall, in phase", c_out, 2 * o_n, bits),
            DriverCase("read, DOUT rise, in phase", c_out, 2 * o_p, bits),
            DriverCase("read, DOUT fall, stepped", c_out, o_n, bits),
            DriverCase("read, DOUT rise, stepped", c_out, o_p, bits)]


def summary(sizes=((16, 16), (8, 32), (64, 32))) -> str:
    d, one, sixteen = worked_example()
    lines = [f"worked example: dI/dt = {d / 1e6:.0f} A/us, bounce {one * 1e3:.0f} mV on 1 nH, "
             f"{sixteen * 1e3:.0f} mV for 16 drivers in phase",
             f"bank at FF 3.6 V -40 C, {L_PIN * 1e9:.0f} nH per pin, every bit in phase "
             "(docs/bounce.md):",
             "  size   case                        C (fF)  I (mA)  t (ns)  dI/dt (A/us)  bounce (mV, %VDD)"]
    for w, b in sizes:
        for k in bank_cases(w, b):
            lines.append(f"  {w}x{b:<3d} {k.name:26s} {k.c * 1e15:7.1f} {k.i_peak * 1e3:7.2f} "
                         f"{k.t_edge * 1e9:7.2f} {k.didt / 1e6:13.1f}  {k.bounce * 1e3:6.0f} "
                         f"({100 * k.bounce / k.v:4.1f} %)")
    return "\n".join(lines)
