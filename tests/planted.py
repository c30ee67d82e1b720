"""Planted faults (tests/faults/, listed in faults.toml): how a test applies one to a copy and
records its verdict.

A fault is a deliberate test bug: a patch of a copy of the product's source (zalvo/) or of a
generated netlist, or a KLayout script that edits a copy of a generated GDS. Every copy lives in
the fault's own folder under the session's fault root (conftest.py: fault_runs), apart from the
folders whose figures count as the design's; the product's ordinary commands run on the copy.
"""
from __future__ import annotations

import json
import os
import runpy
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).parent / "faults"
ROOT = Path(__file__).resolve().parents[1]
MARK = "DELIBERATE TEST BUG"


@dataclass(frozen=True)
class Fault:
    name: str
    n: int
    file: str
    on: str
    check: str
    test: str

    @property
    def path(self) -> Path:
        return HERE / self.file


def listed() -> dict[str, Fault]:
    data = tomllib.loads((HERE / "faults.toml").read_text())
    return {k: Fault(k, **v) for k, v in data.items()}


def fault(name: str) -> Fault:
    return listed()[name]


def folder(root: Path, f: Fault) -> Path:
    """The fault's own folder, empty."""
    d = root / f"{f.n:02d}_{f.name}"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def apply_patch(f: Fault, where: Path) -> None:
    """`patch -p1` in `where`, exact context (no fuzz): a patch that no longer fits is an error."""
    exe = shutil.which("patch")
    if not exe:
        raise RuntimeError("the `patch` program is not on PATH (apt-get install patch)")
    r = subprocess.run([exe, "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-d", str(where), "-i", str(f.path)], capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{f.file} does not apply in {where}: {r.stdout}{r.stderr}")


def source_copy(f: Fault, d: Path) -> list[str]:
    """A copy of zalvo/ in d/src with the fault's patch applied; returns the command that runs
    `zalvo` from the copy (checked to import the copy, not the installed product)."""
    src = d / "src"
    shutil.copytree(ROOT / "zalvo", src / "zalvo", ignore=shutil.ignore_patterns("__pycache__"))
    apply_patch(f, src)
    # -P: the working folder (the repository, under pytest) must not come first on the path.
    # zalvo is a namespace package: the copy must come first on its path, so that every module
    # is found there before the installed product's
    cmd = ["env", f"PYTHONPATH={src}", sys.executable, "-P"]
    where = subprocess.run(cmd + ["-c", "import zalvo.cli; print(zalvo.__path__[0]); "
                                  "print(zalvo.cli.__file__)"], check=True,
                           capture_output=True, text=True).stdout.split()
    if [Path(p).resolve() for p in where] != [(src / "zalvo").resolve(),
                                              (src / "zalvo" / "cli.py").resolve()]:
        raise RuntimeError(f"the patched copy is not the one imported: {where}")
    return cmd + ["-m", "zalvo.cli"]


def netlist_copy(f: Fault, netlist: Path, d: Path) -> Path:
    """A copy of a generated netlist in d, patched."""
    out = d / netlist.name
    shutil.copyfile(netlist, out)
    apply_patch(f, d)
    return out


def layout_copy(f: Fault, gds: Path, d: Path) -> tuple[Path, str]:
    """A copy of a generated GDS edited by the fault's script (its plant(layout, top) returns
    what it did); written as d/<top>.planted.gds with GDS library name DELIBERATE_TEST_BUG."""
    plant = runpy.run_path(str(f.path))["plant"]   # run from source: no bytecode in tests/faults/
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    what = plant(ly, top)
    out = d / f"{top.name}.planted.gds"
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = MARK.replace(" ", "_")
    ly.write(str(out), opt)
    return out, what


def row_figure(row: dict) -> str:
    """A row of `zalvo spec --json` in a few words: figure, corner, verdict."""
    v = ("unbounded" if row["unbounded"] else "no figure") if row["value"] is None \
        else f"{row['value']:.4g} {row['unit']}"
    return f"{row['id']} {v} at {row['corner'] or '-'} ({row['verdict']})"


def record(root: Path, f: Fault, caught: bool, figure: str, clean: str) -> None:
    """The verdict CI prints (.ci/report.py --faults): written before the test asserts it."""
    d = root / "records"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{f.name}.json").write_text(json.dumps(dict(
        n=f.n, name=f.name, check=f.check, verdict="caught" if caught else "MISSED",
        figure=figure, clean=clean), indent=1))


def default_root(tmp_path_factory) -> Path:
    """$ZALVO_FAULT_RUNS (CI: outside the folders whose results count as the design's), else a
    temporary folder of the session."""
    env = os.environ.get("ZALVO_FAULT_RUNS")
    if env:
        Path(env).mkdir(parents=True, exist_ok=True)
        return Path(env)
    return tmp_path_factory.mktemp("faults")
