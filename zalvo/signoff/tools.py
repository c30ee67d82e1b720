"""Where the sign-off tools lie, how they are run, where their output goes.

The kit's KLayout runners are Python scripts that call the `klayout` binary; they run under the
interpreter named by ZALVO_KIT_PYTHON, else $PYTHON_EXE, else the current one (each needs
`klayout.db`). Output goes under $ZALVO_BUILD (default build/), never into the source tree.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..kit import KitMissing

BUILD = Path(os.environ.get("ZALVO_BUILD", "build"))


class ToolMissing(RuntimeError):
    """A program the flow needs (klayout, magic, ngspice, a Python with klayout.db) is absent."""


def kit_python() -> str:
    for var in ("ZALVO_KIT_PYTHON", "PYTHON_EXE"):
        env = os.environ.get(var)
        if env:
            if not Path(env).exists():
                raise ToolMissing(f"{var}={env} does not exist")
            return env
    return sys.executable


def need(program: str, hint: str = "") -> str:
    exe = shutil.which(program)
    if not exe:
        raise ToolMissing(f"{program} is not on PATH" + (f" ({hint})" if hint else ""))
    return exe


def need_file(path: Path, what: str) -> Path:
    if not path.exists():
        raise KitMissing(f"{what} not found: {path}")
    return path


@dataclass
class Run:
    returncode: int
    seconds: float
    log: Path


def run(cmd: list[str], log: Path, cwd: Path | None = None, timeout: float = 1800) -> Run:
    """Run a tool with stdout+stderr into `log`; never raises on a non-zero exit (callers read the
    verdict from the tool's own result files, because some runners exit 0 on failure)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(log, "w") as f:
        f.write("# " + " ".join(cmd) + "\n")
        f.flush()
        # own process group: a timeout must also stop the klayout the runner started in a shell
        p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, start_new_session=True)
        try:
            p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise RuntimeError(f"{Path(cmd[1] if len(cmd) > 1 else cmd[0]).name} ran over "
                               f"{timeout:.0f} s (log {log})") from None
        except BaseException:      # Ctrl-C / SIGTERM: its own session would outlive us
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise
    return Run(p.returncode, time.monotonic() - t0, log)


def fresh_dir(path: Path) -> Path:
    """An empty run directory (old results must never be read as new ones)."""
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path
