"""Measured figures: what benches write and `zalvo spec` reads (build/results/*.json)."""
from __future__ import annotations

import json
import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .ngspice import BUILD


@dataclass
class Figure:
    row: str                 # spec row id
    corner: str              # e.g. ss_2.0V_125C, or layout / variants / a ptgrid name
    value: float
    view: str = "schematic"  # schematic | extracted | layout
    kind: str = "nominal"    # nominal | mc (value = mean - 3 sigma, or mean + 3 sigma for le-rows)
    detail: dict = field(default_factory=dict)


def results_dir(build: Path | None = None) -> Path:
    return (build or BUILD) / "results"


def save(bench: str, figures: list[Figure], build: Path | None = None) -> Path:
    """Write one bench's figures atomically (a crashed run leaves no half-written file)."""
    d = results_dir(build)
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{bench}.json"
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps([asdict(f) for f in figures], indent=1, default=float))
    os.replace(tmp, path)
    return path


def update(bench: str, figures: list[Figure], build: Path | None = None) -> Path:
    """Save a run at some corners: its figures replace those corners' and keep the others
    measured before under the same bench name."""
    done = {f.corner for f in figures}
    kept = [f for f in load(build, bench) if f.corner not in done]
    return save(bench, kept + figures, build)


def load(build: Path | None = None, benches: str = "*") -> list[Figure]:
    """Every saved figure, or those of the benches whose names match the glob `benches`."""
    d = results_dir(build)
    out: list[Figure] = []
    for p in sorted(d.glob(f"{benches}.json")) if d.is_dir() else []:
        out += [Figure(**f) for f in json.loads(p.read_text())]
    return out
