"""A small ngspice runner: render a bench deck from a template, run it in batch, read its results.

Protocol between a deck and this runner: the deck's `.control` section prints one line per result,
`echo "@ NAME $&NAME"` (a scalar or a vector). A result that ngspice could not measure prints empty and
is an error here, never a silent zero. Fatal ngspice messages (timestep too small, aborted analyses,
errors) are errors too. Safe-operating-area warnings of the PSP models (`.param SWSOA=1`) are counted
per device and limit and returned with the results; the deck's log keeps only their summary.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .corners import Corner
from .kit import KIT_NAME, Kit, KitMissing, find_kit

TEMPLATES = Path(__file__).parent / "benches" / "templates"
BUILD = Path(os.environ.get("ZALVO_BUILD", "build"))

_FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|^\s*error\b|"
                    r"no such vector|could not find|unknown subckt|unknown model type)", re.I)
# A failed .meas or an echo of it is not fatal by itself: the expected-results check decides.
_MEAS = re.compile(r"^\s*error:\s*(measure\b|&\S+: no such variable)", re.I)
_SOA = re.compile(r"OSDI\(debug\) (\S+): PSP103VA: (\w+)=(\S+) has exceeded (\w+)=([\d.]+)")


# The OSDI models evaluate in OpenMP threads, one per run (the .spiceinit); an OpenMP thread that
# waits sleeps instead of spinning (spinning threads of decks side by side once starved the working
# ones: a 40-sample SNM deck took 75 s on two loaded cores instead of 4 s). PDK names the kit.
_ENV = {**os.environ, "OMP_WAIT_POLICY": "PASSIVE", "PDK": KIT_NAME}
# running ngspice processes, so an interrupted run can stop them instead of waiting for them
_LIVE: set = set()
_LOCK = threading.Lock()
_STOPPING = threading.Event()


class SimulationError(RuntimeError):
    """ngspice failed, did not converge, or did not produce a measurement."""


@dataclass
class Deck:
    name: str                  # unique; the deck runs in BUILD/sim/<name>/
    text: str
    expect: tuple[str, ...]    # results that must be present
    timeout: float = 1800.0


@dataclass
class Result:
    name: str
    values: dict[str, object]            # scalar -> float, vector -> list[float]
    # SOA warnings by kind, e.g. {"Vgs>3": 120}: how many model evaluations exceeded the limit.
    # The models check at every Newton iteration, so values seen are not settled node voltages;
    # the count says that (and how often) a limit was crossed, not by how much.
    soa: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0
    workdir: Path | None = None

    def __getitem__(self, key: str):
        return self.values[key]


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, trim_blocks=True,
                          lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, corner: Corner | None = None, kit: Kit | None = None, **ctx) -> str:
    """Render benches/templates/<template>; `models`, `corner` and `section` are always defined."""
    kit = kit or find_kit()
    section = corner.section if corner else None
    return _env.get_template(template).render(
        models=str(kit.ngspice_models), corner=corner, section=section, **ctx)


def spiceinit(kit: Kit) -> str:
    """The project's .spiceinit: absolute osdi paths (no kit variable can misroute them), the kit
    named, and one thread per run: runs share the cores side by side, and a figure must not move
    with the thread count (the OpenMP split of the model evaluations changes the solver's path)."""
    lines = ["* written by zalvo: PSP103 and companions for the SG13G2 models",
             f"setcs PDK = {kit.name}",
             "set num_threads=1"]
    lines += [f"osdi '{p}'" for p in kit.osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath {kit.ngspice_models} )")
    return "\n".join(lines) + "\n"


def _ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise KitMissing("ngspice is not on PATH")
    return exe


def _parse_value(text: str):
    try:
        nums = [float(x) for x in text.split()]
    except ValueError:      # ngspice echoed an error in place of the value: not measured
        return None
    if not nums:
        return None
    return nums[0] if len(nums) == 1 else nums


def run(deck: Deck, build: Path | None = None, kit: Kit | None = None) -> Result:
    kit = kit or find_kit()
    work = (build or BUILD) / "sim" / deck.name
    shutil.rmtree(work, ignore_errors=True)      # fresh: nothing of an earlier run is read
    work.mkdir(parents=True)
    (work / ".spiceinit").write_text(spiceinit(kit))
    (work / "deck.cir").write_text(deck.text)
    t0 = time.monotonic()
    with _LOCK:
        if _STOPPING.is_set():
            raise SimulationError(f"{deck.name}: not started, the run is stopping")
        proc = subprocess.Popen([_ngspice(), "-b", "deck.cir"], cwd=work, text=True, env=_ENV,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        _LIVE.add(proc)
    # a guard, not a limit: the deck's own step counts end a run; a run still going after
    # `timeout` s is killed and fails
    timer = threading.Timer(deck.timeout, proc.kill)
    timer.start()
    values: dict[str, object] = {}
    soa: Counter = Counter()
    fatal: list[str] = []
    with open(work / "deck.log", "w") as log:
        for line in proc.stdout:
            m = _SOA.match(line)
            if m:
                soa[f"{m.group(2)}>{m.group(5)}"] += 1
                continue
            log.write(line)
            if line.startswith("@ "):
                parts = line[2:].split(None, 1)
                values[parts[0]] = _parse_value(parts[1] if len(parts) > 1 else "")
            elif _FATAL.search(line) and not _MEAS.search(line):
                fatal.append(line.strip())
        for k, n in sorted(soa.items()):
            log.write(f"SOA summary: {k} exceeded in {n} model evaluations\n")
    rc = proc.wait()
    timed_out = not timer.is_alive()
    timer.cancel()
    with _LOCK:
        _LIVE.discard(proc)
    if timed_out:
        raise SimulationError(f"{deck.name}: ngspice ran over its {deck.timeout:.0f} s guard "
                              f"({work})")
    where = f"(deck and log in {work})"
    if fatal:
        raise SimulationError(f"{deck.name}: ngspice reported: {fatal[0]} {where}")
    missing = [k for k in deck.expect if values.get(k) is None]
    if missing:
        raise SimulationError(f"{deck.name}: no measurement for {', '.join(missing)} "
                              f"(exit {rc}) {where}")
    return Result(deck.name, values, dict(soa), time.monotonic() - t0, work)


def jobs() -> int:
    env = os.environ.get("ZALVO_JOBS")
    return max(1, int(env)) if env else max(1, os.cpu_count() or 1)


def run_many(decks: list[Deck], build: Path | None = None, progress: bool = True) -> list[Result]:
    """Run independent decks in parallel across the cores; results in the order of `decks`."""
    kit = find_kit()
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ValueError("deck names must be unique")
    out: dict[str, Result] = {}
    _STOPPING.clear()    # a batch after a stopped one (its pool has drained) runs again
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = {pool.submit(run, d, build, kit): d for d in decks}
        try:
            for i, fut in enumerate(as_completed(futs), 1):
                res = fut.result()
                out[res.name] = res
                if progress:
                    print(f"  [{i}/{len(decks)}] {res.name} ({res.seconds:.1f} s)",
                          file=sys.stderr, flush=True)
        except BaseException:
            stop_all()     # else the pool would wait for every running ngspice to finish
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    return [out[n] for n in names]


def stop_all() -> None:
    """Kill the running ngspice processes and start no new one (Ctrl-C, SIGTERM, a failed deck)."""
    with _LOCK:
        _STOPPING.set()
        for proc in list(_LIVE):
            proc.kill()
