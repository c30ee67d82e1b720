"""Routing tracks and placement site of the digital flow that places the macro.

The macro's signal pins sit on the flow's tracks and its size on the flow's site grid; both are
read here from the flow's own files, never typed into the project. Two track sources are read:

- an OpenROAD-flow-scripts platform's `make_tracks.tcl` (default: the ihp-sg13g2 platform of the
  installed flow, `$ORFS_FLOW/platforms/ihp-sg13g2`, ORFS_FLOW default `$FLOW_HOME`);
- a LibreLane `tracks.info` (the kit's own: `libs.tech/librelane/sg13g2_stdcell/tracks.info`).

They disagree on ihp-sg13g2 (Metal4 vertical tracks: 0.42 um in the ORFS platform, 0.48 um in the
kit's LibreLane file and tech LEF), so the source is one choice: `ZALVO_TRACKS=<file>` selects
another. The site (CoreSite, width and row height) is read from the kit's standard-cell LEF.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kit import KitMissing, find_kit

PLATFORM = "ihp-sg13g2"
SITE = "CoreSite"


@dataclass(frozen=True)
class Tracks:
    """Track origins and pitches (nm) of one layer: `x` are the vertical tracks (at x positions),
    `y` the horizontal ones."""
    layer: str
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int

    def x_track(self, x: int) -> int:
        """The vertical track nearest to x."""
        return self.x_offset + round((x - self.x_offset) / self.x_pitch) * self.x_pitch

    def on_x(self, x: int) -> bool:
        return (x - self.x_offset) % self.x_pitch == 0


def _nm(v: str) -> int:
    return round(float(v) * 1000)


def default_source() -> Path:
    env = os.environ.get("ZALVO_TRACKS")
    if env:
        return Path(env)
    return flow_home() / "platforms" / PLATFORM / "make_tracks.tcl"


def flow_home() -> Path:
    """The installed OpenROAD-flow-scripts' flow folder: $ORFS_FLOW, else $FLOW_HOME."""
    flow = os.environ.get("ORFS_FLOW") or os.environ.get("FLOW_HOME")
    if not flow:
        raise KitMissing("OpenROAD-flow-scripts not found: set ORFS_FLOW or FLOW_HOME")
    return Path(flow)


def parse(text: str) -> dict[str, Tracks]:
    """Tracks from a make_tracks.tcl or a tracks.info text."""
    out: dict[str, Tracks] = {}
    if "make_tracks" in text:
        for m in re.finditer(r"^\s*make_tracks\s+(\S+)((?:\s+-\w+\s+\S+)+)", text, re.M):
            opt = dict(re.findall(r"-(\w+)\s+(\S+)", m.group(2)))
            out[m.group(1)] = Tracks(m.group(1), _nm(opt["x_offset"]), _nm(opt["x_pitch"]),
                                     _nm(opt["y_offset"]), _nm(opt["y_pitch"]))
        return out
    rows: dict[str, dict[str, tuple[int, int]]] = {}
    for ln in text.splitlines():
        t = ln.split()
        if len(t) == 4 and t[1] in ("X", "Y"):
            rows.setdefault(t[0], {})[t[1]] = (_nm(t[2]), _nm(t[3]))
    for layer, d in rows.items():
        out[layer] = Tracks(layer, *d["X"], *d["Y"])
    return out


@lru_cache(maxsize=None)
def load(source: str | None = None) -> dict[str, Tracks]:
    path = Path(source) if source else default_source()
    if not path.is_file():
        raise KitMissing(f"routing tracks not found: {path} does not exist. Install "
                         "OpenROAD-flow-scripts (ORFS_FLOW or FLOW_HOME) or set "
                         "ZALVO_TRACKS to a make_tracks.tcl or tracks.info file.")
    tracks = parse(path.read_text())
    if not tracks:
        raise KitMissing(f"no tracks in {path}")
    return tracks


def layer(name: str, source: str | None = None) -> Tracks:
    t = load(source)
    if name not in t:
        raise KitMissing(f"no {name} tracks in {source or default_source()}")
    return t[name]


def source_name(source: str | None = None) -> str:
    """The track file as the views name it (no machine-specific prefix)."""
    p = Path(source) if source else default_source()
    return "/".join(p.parts[-3:]) if "platforms" in p.parts else p.name


@lru_cache(maxsize=None)
def site() -> tuple[int, int]:
    """(width, height) in nm of the standard-cell site, from the kit's standard-cell LEF."""
    lef = find_kit().root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    if not lef.is_file():
        raise KitMissing(f"standard-cell LEF not found: {lef}")
    m = re.search(rf"SITE\s+{SITE}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise KitMissing(f"no SITE {SITE} in {lef}")
    return _nm(m.group(1)), _nm(m.group(2))
