"""Where the IHP SG13G2 kit lies, and the files of it that Zalvo reads.

The kit lies in `$PDK_ROOT/ihp-sg13g2`. `PDK` names the kit the project runs on: the Makefile and CI
set it to ihp-sg13g2, and any other value that reaches the lookup is refused (a shell preset to
another kit must not run these benches half on it). Nothing of the kit is copied into the project:
every path below points into the kit.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitMissing(RuntimeError):
    """The kit, or a file Zalvo needs from it, is not where it should be."""


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT/ihp-sg13g2

    name = KIT_NAME

    @property
    def ngspice_models(self) -> Path:
        return self.root / "libs.tech/ngspice/models"

    @property
    def osdi(self) -> list[Path]:
        d = self.root / "libs.tech/ngspice/osdi"
        return [d / f for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]

    @property
    def mos_hv_corners(self) -> Path:
        return self.ngspice_models / "cornerMOShv.lib"

    @property
    def tech_json(self) -> Path:
        return self.root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

    @property
    def lyp(self) -> Path:
        return self.root / "libs.tech/klayout/tech/sg13g2.lyp"

    @property
    def run_drc(self) -> Path:
        return self.root / "libs.tech/klayout/tech/drc/run_drc.py"

    @property
    def run_lvs(self) -> Path:
        return self.root / "libs.tech/klayout/tech/lvs/run_lvs.py"

    @property
    def magic_rc(self) -> Path:
        return self.root / "libs.tech/magic/ihp-sg13g2.magicrc"

    @property
    def magic_tech(self) -> Path:
        return self.root / "libs.tech/magic/ihp-sg13g2.tech"

    def require(self, *paths: Path) -> None:
        missing = [str(p) for p in paths if not p.exists()]
        if missing:
            raise KitMissing(
                f"IHP SG13G2 kit incomplete under {self.root}: missing " + ", ".join(missing)
                + ". Set PDK_ROOT to the folder that holds ihp-sg13g2/."
            )


def find_kit(pdk_root: str | None = None) -> Kit:
    """The kit under `pdk_root` (or $PDK_ROOT); raises KitMissing if absent, if PDK_ROOT is not
    set, or if PDK names another kit."""
    pdk = os.environ.get("PDK")
    if pdk is not None and pdk != KIT_NAME:
        raise KitMissing(f"PDK={pdk}: zalvo runs on {KIT_NAME} only; set PDK={KIT_NAME}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing(f"PDK_ROOT is not set: set it to the folder that holds {KIT_NAME}/")
    return _kit(root)


@lru_cache(maxsize=None)
def _kit(root: str) -> Kit:
    kit = Kit(Path(root) / KIT_NAME)
    if not kit.root.is_dir():
        raise KitMissing(
            f"IHP SG13G2 kit not found: {kit.root} does not exist. "
            "Set PDK_ROOT to the folder that holds ihp-sg13g2/."
        )
    kit.require(kit.mos_hv_corners, kit.tech_json, kit.lyp, *kit.osdi)
    return kit
