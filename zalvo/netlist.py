"""SPICE text for devices and subcircuits, in the two forms the kit's tools want.

ngspice needs the kit's HV devices as subcircuit calls (`X` prefix); the kit's KLayout LVS wants
them as MOS devices (`M` prefix). Both forms come from the same Device description.
"""
from __future__ import annotations

from dataclasses import dataclass

from .description import Device

FORMS = ("ngspice", "lvs")


def _um(x: float) -> str:
    return f"{x:.4g}u"


def device(name: str, d: str, g: str, s: str, b: str, dev: Device, form: str, m: int = 1) -> str:
    if form not in FORMS:
        raise ValueError(f"netlist form {form!r} not in {FORMS}")
    prefix = "X" if form == "ngspice" else "M"
    return (f"{prefix}{name} {d} {g} {s} {b} {dev.model} w={_um(dev.w)} l={_um(dev.l)} "
            f"ng={dev.ng} m={m}")


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    lines: list[str]

    def text(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines,
                          f".ends {self.name}", ""])
