"""Technology: SG13G2 rule values, GDS layers and device limits, read from the kit.

Rule values come from the kit's `sg13g2_tech_mod.json` (the same numbers the kit's PCells use),
layers from its `sg13g2.lyp`. Nothing here is typed in by hand except the model's validity range,
which the kit states only in the model file header (W 0.30-10 um for both HV devices).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from functools import lru_cache

from .kit import Kit, KitMissing, find_kit


def _um(text: str) -> float:
    """'0.45u' -> 0.45 (um)."""
    return float(text.rstrip("u"))


@dataclass(frozen=True)
class DeviceLimits:
    model: str
    min_w: float  # um
    max_w: float
    min_l: float
    max_l: float


@dataclass(frozen=True)
class Technology:
    rules: dict[str, float]          # rule name (kit spelling, e.g. "Gat_a3") -> um
    layers: dict[str, tuple[int, int]]  # "Activ.drawing" -> (1, 0)
    nmos: DeviceLimits
    pmos: DeviceLimits
    grid: float = field(default=0.005)

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KeyError(f"rule {name!r} is not in the kit's rule table") from None

    def layer(self, name: str) -> tuple[int, int]:
        """GDS (layer, datatype); `name` is 'Activ' (drawing) or 'Metal1.text'."""
        key = name if "." in name else name + ".drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KeyError(f"layer {key!r} is not in the kit's layer table") from None

    def snap(self, x: float) -> float:
        """Round up to the manufacturing grid."""
        n = -(-round(x / self.grid, 6) // 1)
        return round(n * self.grid, 4)


def _read_layers(kit: Kit) -> dict[str, tuple[int, int]]:
    text = kit.lyp.read_text()
    out: dict[str, tuple[int, int]] = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        lay, dt = src.split("/")
        out[name.strip()] = (int(lay), int(dt))
    return out


@lru_cache(maxsize=None)
def load_technology(kit: Kit | None = None) -> Technology:
    kit = kit or find_kit()
    data = json.loads(kit.tech_json.read_text())
    rules = {k: float(v) for k, v in data["drc_rules"].items() if isinstance(v, (int, float))}
    p = data["pcells"]
    try:
        nmos = DeviceLimits(p["nmosHV_model"], _um(p["nmosHV_minW"]), _um(p["nmosHV_maxW"]),
                            _um(p["nmosHV_minL"]), _um(p["nmosHV_maxL"]))
        pmos = DeviceLimits(p["pmosHV_model"], _um(p["pmosHV_minW"]), _um(p["pmosHV_maxW"]),
                            _um(p["pmosHV_minL"]), _um(p["pmosHV_maxL"]))
    except KeyError as e:
        raise KitMissing(f"{kit.tech_json} lacks the HV device entry {e}") from None
    return Technology(rules=rules, layers=_read_layers(kit), nmos=nmos, pmos=pmos,
                      grid=rules.get("grid", 0.005))
