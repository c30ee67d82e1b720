"""Measured figures: what benches write and `zalvo spec` reads (build/results/*.json)."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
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


def run_stamp() -> dict:
    """What names a run in a report: the command (build folder and absolute paths left out, no
    machine path lands in a committed report), the UTC date, and the commit of the project it ran
    from ("+changes" when its zalvo/ differed from that commit)."""
    root = Path(__file__).resolve().parents[1]
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, timeout=30)
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", "zalvo"],
                               capture_output=True, text=True, timeout=30)
        commit = head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "") \
            if head.returncode == 0 else "no commit"
    except (OSError, subprocess.TimeoutExpired):
        commit = "no commit"
    return dict(command=_command(sys.argv), date=time.strftime("%Y-%m-%d", time.gmtime()),
                commit=commit)


def _command(argv: list[str]) -> str:
    prog = Path(argv[0]).name if argv else "?"
    if prog.endswith(".py") and "zalvo" in Path(argv[0]).parts:
        parts = Path(argv[0]).with_suffix("").parts
        prog = "python -m " + ".".join(parts[parts.index("zalvo"):])
    out, skip = [prog], False
    for a in argv[1:]:
        if skip:
            skip = False
        elif a == "--build":
            skip = True
        elif not a.startswith("--build="):
            out.append(Path(a).name if a.startswith("/") else a)
    return " ".join(out)


def stamp_text(r: dict | None) -> str:
    """A run (run_stamp()) in a report's words."""
    if not r:
        return "run not recorded (made before runs were named)"
    return f"`{r['command']}`, {r['date']}, commit {r['commit']}"


def run_text(f: Figure) -> str:
    """The run that made a figure."""
    return stamp_text(f.detail.get("run"))


def results_dir(build: Path | None = None) -> Path:
    return (build or BUILD) / "results"


def save(bench: str, figures: list[Figure], build: Path | None = None) -> Path:
    """Write one bench's figures atomically (a crashed run leaves no half-written file), each
    named by the run that made it (detail["run"]: command, date, commit) unless it already is."""
    stamp = run_stamp()
    for f in figures:
        f.detail.setdefault("run", stamp)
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


class ResultsError(ValueError):
    """A results file that cannot be read as figures (one line: the file, the figure, why)."""


def figures_from(records, where: str) -> list[Figure]:
    """Figures from the parsed records of a results file `where`, each checked: the fields of a
    Figure and a value that is a number. NaN passes here (a float, and what a bench writes when
    its measurement did not decide); `zalvo spec` fails the row it stands in."""
    if not isinstance(records, list):
        raise ResultsError(f"{where}: not a list of figures")
    out = []
    for r in records:
        try:
            f = Figure(**r)
        except TypeError as e:
            raise ResultsError(f"{where}: a record that is not a figure ({e}): {r!r:.120}") from None
        if isinstance(f.value, bool) or not isinstance(f.value, (int, float)):
            raise ResultsError(f"{where}: figure {f.row} at {f.corner}: value {f.value!r:.60} "
                               f"is not a number")
        out.append(f)
    return out


def read(path: Path) -> list[Figure]:
    """One results file's figures; ResultsError when it does not parse."""
    try:
        records = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise ResultsError(f"{path.name}: {e}") from None
    return figures_from(records, path.name)


def load(build: Path | None = None, benches: str = "*") -> list[Figure]:
    """Every saved figure, or those of the benches whose names match the glob `benches`."""
    d = results_dir(build)
    out: list[Figure] = []
    for p in sorted(d.glob(f"{benches}.json")) if d.is_dir() else []:
        out += read(p)
    return out
