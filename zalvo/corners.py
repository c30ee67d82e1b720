"""PVT corners. Process sections are read from the kit's cornerMOShv.lib, not typed in."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from itertools import product

from .kit import Kit, find_kit

SUPPLIES = (2.0, 3.3, 3.6)      # V, the unregulated rail: min, nominal, max
TEMPERATURES = (-40, 27, 125)   # C
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class UnknownCorner(ValueError):
    pass


@lru_cache(maxsize=None)
def kit_sections(kit: Kit | None = None) -> tuple[str, ...]:
    """Library section names in cornerMOShv.lib, e.g. ('mos_tt', 'mos_tt_mismatch', ...)."""
    kit = kit or find_kit()
    text = kit.mos_hv_corners.read_text()
    return tuple(re.findall(r"^\s*\.LIB\s+(\S+)", text, flags=re.I | re.M))


@dataclass(frozen=True)
class Corner:
    process: str   # tt ss ff sf fs
    vdd: float     # V
    temp: float    # C
    mismatch: bool = False

    @property
    def name(self) -> str:
        v = f"{self.vdd:.1f}" if round(self.vdd, 1) == self.vdd else f"{self.vdd:.3f}"
        return f"{self.process}_{v}V_{self.temp:g}C"

    @property
    def section(self) -> str:
        """Section of cornerMOShv.lib to load; checked against the kit."""
        sec = f"mos_{self.process}" + ("_mismatch" if self.mismatch else "")
        if sec not in kit_sections():
            raise UnknownCorner(f"section {sec} is not in the kit's cornerMOShv.lib "
                                f"(it has {', '.join(kit_sections())})")
        return sec

    def __str__(self) -> str:
        return f"{self.process.upper()} {self.vdd:.1f} V {self.temp:g} C"


def parse(name: str) -> Corner:
    """'ss_2.0V_125C' (or 'ss 2.0 125') -> Corner; raises UnknownCorner with the valid set."""
    m = re.fullmatch(r"\s*([a-z]{2})[_\s]+([0-9.]+)\s*V?[_\s]+(-?[0-9.]+)\s*C?\s*", name, re.I)
    if not m:
        raise UnknownCorner(f"corner {name!r}: expected PROCESS_VDDV_TEMPC, e.g. ss_2.0V_125C")
    proc, vdd, temp = m.group(1).lower(), float(m.group(2)), float(m.group(3))
    if proc not in PROCESSES:
        raise UnknownCorner(f"corner {name!r}: process {proc!r} not in {', '.join(PROCESSES)}")
    if not 1.0 <= vdd <= 3.6:
        raise UnknownCorner(f"corner {name!r}: supply {vdd} V outside 1.0-3.6 V")
    if not -40 <= temp <= 125:
        raise UnknownCorner(f"corner {name!r}: temperature {temp} C outside -40..125 C")
    return Corner(proc, vdd, temp)


TT = Corner("tt", 3.3, 27)
SLOW = Corner("ss", 2.0, 125)       # slowest: low rail, hot, slow devices
FAST_COLD = Corner("ff", 3.6, -40)  # strongest devices, highest rail
FAST_HOT = Corner("ff", 3.6, 125)   # leakage corner

# Corners every cell figure is measured at in CI (the minimum set).
CI_CORNERS = (TT, SLOW, FAST_COLD, FAST_HOT)


def grid() -> list[Corner]:
    """The full PVT grid: 5 processes x 3 supplies x 3 temperatures = 45 corners."""
    return [Corner(p, v, t) for p, v, t in product(PROCESSES, SUPPLIES, TEMPERATURES)]
