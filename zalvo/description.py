"""The typed description of a Zalvo bank: one place for every size; every view reads it.

Construction validates: a size the kit cannot build or a count the decoder cannot serve raises
`DescriptionError` naming the field and the allowed range. Sizes are in um.
"""
from __future__ import annotations

from dataclasses import dataclass, field, fields, replace

from .tech import DeviceLimits, Technology, load_technology

WORDS_RANGE = (8, 64)   # the variant family: 8-64 words
# Reliability rule of the project (docs/limits.md): IHP rates Vgs = 3.3 V at 27 C for HV devices with
# L >= 0.6 um (n) / 0.5 um (p); every device is drawn at least that long so the 3.6 V rail argument holds.
RELIABILITY_MIN_L = {"n": 0.60, "p": 0.50}
BITS_RANGE = (8, 32)    # and 8-32 bits


class DescriptionError(ValueError):
    """A description field outside what the kit or the generator can build."""


@dataclass(frozen=True)
class Device:
    """One MOS device: kind 'n' (sg13_hv_nmos) or 'p' (sg13_hv_pmos), W and L in um."""
    kind: str
    w: float
    l: float
    ng: int = 1

    def limits(self, tech: Technology) -> DeviceLimits:
        return tech.nmos if self.kind == "n" else tech.pmos

    @property
    def model(self) -> str:
        return "sg13_hv_nmos" if self.kind == "n" else "sg13_hv_pmos"

    def check(self, name: str, tech: Technology) -> None:
        if self.kind not in ("n", "p"):
            raise DescriptionError(f"{name}.kind must be 'n' or 'p', got {self.kind!r}")
        lim = self.limits(tech)
        if not lim.min_w <= self.w <= lim.max_w:
            raise DescriptionError(
                f"{name}.w = {self.w} um is outside {lim.model} W range {lim.min_w}-{lim.max_w} um")
        if not lim.min_l <= self.l <= lim.max_l:
            raise DescriptionError(
                f"{name}.l = {self.l} um is outside {lim.model} L range {lim.min_l}-{lim.max_l} um")
        if self.l < RELIABILITY_MIN_L[self.kind]:
            raise DescriptionError(
                f"{name}.l = {self.l} um is below the reliability minimum "
                f"{RELIABILITY_MIN_L[self.kind]} um for {lim.model} (rated-Vgs rule, docs/limits.md)")
        if self.ng < 1:
            raise DescriptionError(f"{name}.ng = {self.ng} must be >= 1")
        for v, what in ((self.w, "w"), (self.l, "l")):
            if abs(v / tech.grid - round(v / tech.grid)) > 1e-6:
                raise DescriptionError(f"{name}.{what} = {v} um is off the {tech.grid} um grid")


def _check_devices(obj, prefix: str, tech: Technology) -> None:
    for f in fields(obj):
        v = getattr(obj, f.name)
        if isinstance(v, Device):
            v.check(f"{prefix}.{f.name}", tech)


@dataclass(frozen=True)
class Bitcell:
    """8T cell: cross-coupled pair (pu/pd), write access (wax) on WWL, read stack rbuf + rax on RWL.

    Sizes follow docs/limits.md: every device in a hold-leakage path has L >= 1 um (leakage row);
    the write access is wide and long (W/L 0.225) against a pull-up of W/L 0.3, so that a write
    passes with margin while an access shrunk to minimum width (W/L 0.075) cannot write at 2.0 V.
    """
    pu: Device = Device("p", 0.30, 1.00)    # pull-up
    pd: Device = Device("n", 0.30, 1.20)    # pull-down
    wax: Device = Device("n", 0.90, 4.00)   # write access, gate on WWL
    rbuf: Device = Device("n", 0.30, 0.60)  # read buffer, gate on QB
    rax: Device = Device("n", 0.30, 1.20)   # read access, gate on RWL
    name: str = "zalvo_bitcell8t"
    ports: tuple[str, ...] = ("WBL", "WBLB", "WWL", "RWL", "RBL", "VDD", "VSS")

    def validate(self, tech: Technology) -> None:
        _check_devices(self, "bitcell", tech)


@dataclass(frozen=True)
class Column:
    """Cells sharing one RBL and one WBL/WBLB pair, with the column's own periphery devices."""
    words: int = 16
    precharge: Device = Device("p", 1.0, 0.50)   # RBL precharge
    wbl_driver_n: Device = Device("n", 2.0, 0.60)
    wbl_driver_p: Device = Device("p", 4.0, 0.50)
    sense_time_ns: float = 5.0   # RWL rise to sense-latch close; the bank timing chain meets it
    # RBL capacitance per cell for schematic benches: the Magic extraction of the 4.89 x 6.00 um
    # cell gives 2.5 fF from RBL to all other nets (1.33 to VSS, 0.71 to WBLB)
    rbl_cap_per_cell_ff: float = 2.5

    def validate(self, tech: Technology) -> None:
        _check_devices(self, "column", tech)
        if self.sense_time_ns <= 0:
            raise DescriptionError(f"column.sense_time_ns = {self.sense_time_ns} must be > 0")


@dataclass(frozen=True)
class Periphery:
    """Input latches, control and timing, row decoder and drivers, write drivers, output stage."""
    logic_n: Device = Device("n", 0.60, 0.60)   # unit gate devices (decoder, control, latches)
    logic_p: Device = Device("p", 1.20, 0.50)
    wl_driver_n: Device = Device("n", 2.0, 0.60)
    wl_driver_p: Device = Device("p", 4.0, 0.50)
    # line drivers of the long control nets (clocks, enables, predecode, SAE, PREB, WEN): the
    # extracted 16x16 bank puts 60-110 fF of wire on each (signoff/pex_bank.py)
    line_n: Device = Device("n", 2.4, 0.60)
    line_p: Device = Device("p", 4.8, 0.50)
    # Single-ended RBL sense inverter, skewed high (strong p, long n): it trips at 0.55-0.70 VDD
    # over the corners instead of 0.40-0.47, so a read 0 needs a third less bitline swing
    # (docs/limits.md section 14). A read 1 leaves RBL at VDD, so the high trip costs no margin.
    sense_n: Device = Device("n", 0.30, 2.00)
    sense_p: Device = Device("p", 2.00, 0.50)
    # DOUT driver: two halves of this size in parallel, the second stepped when stagger is on
    # (docs/bounce.md: a full word of 32 in-phase drivers of 2.0/4.0 um bounced VSS by 5.5 %)
    out_n: Device = Device("n", 1.0, 0.60)
    out_p: Device = Device("p", 2.0, 0.50)
    delay_n: Device = Device("n", 0.30, 2.00)   # delay-line inverters: long L, slow on purpose
    delay_p: Device = Device("p", 0.90, 2.00)
    pulse_stages: int = 15      # inverters setting the internal access pulse (odd: inverting)
    write_groups: int = 4       # write drivers are enabled in this many groups
    stagger_stages: int = 2     # inverters between consecutive groups when stagger is on (even)
    out_step_stages: int = 2    # delay inverters before the DOUT driver's second half (even)

    def validate(self, tech: Technology, bits: int, stagger: bool) -> None:
        _check_devices(self, "periphery", tech)
        if not 1 <= self.write_groups <= bits or bits % self.write_groups:
            raise DescriptionError(
                f"periphery.write_groups = {self.write_groups} must divide bits = {bits} (1..{bits})")
        if self.pulse_stages < 3 or self.pulse_stages % 2 == 0:
            raise DescriptionError(f"periphery.pulse_stages = {self.pulse_stages} must be odd, >= 3")
        if stagger and (self.out_step_stages < 2 or self.out_step_stages % 2):
            raise DescriptionError(
                f"periphery.out_step_stages = {self.out_step_stages} must be even, >= 2, with stagger on")
        if stagger and (self.stagger_stages < 2 or self.stagger_stages % 2):
            raise DescriptionError(
                f"periphery.stagger_stages = {self.stagger_stages} must be even, >= 2, with stagger on")


@dataclass(frozen=True)
class Bank:
    words: int = 16
    bits: int = 16
    stagger: bool = True
    cell: Bitcell = field(default_factory=Bitcell)
    column: Column | None = None
    periphery: Periphery = field(default_factory=Periphery)

    def __post_init__(self):
        if self.column is None:
            object.__setattr__(self, "column", Column(words=self.words))
        self.validate()

    @property
    def name(self) -> str:
        return f"zalvo_sram_{self.words}x{self.bits}"

    @property
    def addr_bits(self) -> int:
        return self.words.bit_length() - 1

    def validate(self, tech: Technology | None = None) -> None:
        lo, hi = WORDS_RANGE
        if not isinstance(self.words, int) or not lo <= self.words <= hi:
            raise DescriptionError(f"bank.words = {self.words} is outside {lo}-{hi}")
        if self.words & (self.words - 1):
            raise DescriptionError(
                f"bank.words = {self.words}: the binary row decoder serves powers of two only "
                f"({', '.join(str(2**k) for k in range(3, 7))})")
        lo, hi = BITS_RANGE
        if not isinstance(self.bits, int) or not lo <= self.bits <= hi:
            raise DescriptionError(f"bank.bits = {self.bits} is outside {lo}-{hi}")
        if self.column.words != self.words:
            raise DescriptionError(
                f"column.words = {self.column.words} differs from bank.words = {self.words}")
        tech = tech or load_technology()
        self.cell.validate(tech)
        self.column.validate(tech)
        self.periphery.validate(tech, self.bits, self.stagger)

