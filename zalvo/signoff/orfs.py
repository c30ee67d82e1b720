"""`make orfs-example`: the macro as a hard macro in an OpenROAD-flow-scripts design on ihp-sg13g2
(examples/orfs: every macro input and output registered in a small core), run through synthesis,
floor plan, placement, CTS, routing and finish, then checked: the macro placed with its pins on
the track grid (no MPL-0002), no detailed-route violation, the macro's supplies reached by the
power grid (no PSM error), and the kit's KLayout DRC of the final GDS (density included: an
unfilled tile may fail only the density rules).

    python -m zalvo.signoff.orfs [--macro 16x16|64x32] [--views DIR] [--work DIR]

The macro's views (LEF, Liberty per corner) come from --views (default macros/zalvo_sram_<size>,
the views `zalvo generate` wrote: 16x16 committed, 64x32 by `make macro-64x32`); its GDS is written here from the
description, and the LEF is checked to be the one that GDS gives.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..description import Bank, Periphery
from ..kit import KitMissing, find_kit
from ..tracks import flow_home
from ..views import lef, liberty
from .drc import read_counts
from .tools import BUILD, ToolMissing, fresh_dir, kit_python, need, run

ROOT = Path(__file__).resolve().parents[2]
EXAMPLE = ROOT / "examples" / "orfs"
LIB_CORNERS = {"TYP": "tt_3.3V_27C", "SLOW": "ss_2.0V_125C", "FAST": "ff_3.6V_-40C"}
HALO_UM = 10          # examples/orfs/config.mk MACRO_PLACE_HALO
MARGIN_UM = 20        # core edge to die edge: room for the platform's power ring
ROOM_UM = 30          # core beyond the macro's halo on each side: the registers and buffers


@dataclass
class Outcome:
    seconds: float
    checks: dict[str, bool] = field(default_factory=dict)
    figures: dict[str, object] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return all(self.checks.values())

    def table(self) -> str:
        lines = [f"ORFS example: {self.seconds / 60:.1f} min"]
        lines += [f"  {k:<44} {v}" for k, v in self.figures.items()]
        lines += [f"  {'PASS' if v else 'FAIL'}  {k}" for k, v in self.checks.items()]
        return "\n".join(lines)


def bank_of(macro: str) -> Bank:
    m = re.fullmatch(r"(\d+)x(\d+)", macro)
    if not m:
        raise ValueError(f"--macro wants WORDSxBITS, e.g. 16x16, not {macro!r}")
    w, b = int(m.group(1)), int(m.group(2))
    return Bank(words=w, bits=b, periphery=Periphery(write_groups=min(Periphery().write_groups, b)))


def floorplan(width_um: float, height_um: float) -> tuple[str, str]:
    """DIE_AREA and CORE_AREA around a macro of this size."""
    cw = max(100.0, width_um + 2 * (HALO_UM + ROOM_UM))
    ch = max(100.0, height_um + 2 * (HALO_UM + ROOM_UM))
    m = MARGIN_UM
    return (f"0 0 {cw + 2 * m:.2f} {ch + 2 * m:.2f}", f"{m} {m} {cw + m:.2f} {ch + m:.2f}")


def _log(work: Path, pattern: str) -> str:
    return "\n".join(p.read_text(errors="replace") for p in sorted(work.glob(f"logs/**/{pattern}")))


def check_flow(work: Path, bank: Bank) -> tuple[dict, dict]:
    checks, figs = {}, {}
    fp, route, fin = _log(work, "2_*.log"), _log(work, "5_*.log"), _log(work, "6_*.log")
    everything = _log(work, "*.log")
    aligned = re.findall(r"MPL-0002.*", everything)
    checks["macro pins on the track grid (no MPL-0002)"] = bool(fp) and not aligned
    off = re.findall(r"No routing tracks pass through the center of Term.*", everything)
    checks["every macro pin reached on a track (no DRT 'no routing tracks')"] = not off
    viol = [int(v) for v in re.findall(r"Number of violations = (\d+)", route)]
    figs["detailed route violations (last iteration)"] = viol[-1] if viol else None
    checks["routed with 0 violations"] = bool(viol) and viol[-1] == 0
    psm = re.findall(r"\[(?:ERROR|WARNING) PSM-\d+\].*", everything)
    figs["power-grid messages"] = psm[:4]
    ok = all(f"All shapes on net {n} are connected" in everything for n in ("VDD", "VSS"))
    checks["supplies connected, macro included (PSM-0040 on VDD and VSS, no PSM error)"] = \
        ok and not psm
    gds = next(iter(sorted(work.glob("results/**/6_final.gds"))), None)
    checks["final GDS written"] = gds is not None
    figs["final GDS"] = str(gds)
    return checks, figs


def density_rules() -> re.Pattern:
    """The rule names of the kit's density deck (its `# Rule X:` headers; `Mn` stands for every
    Metal1..Metal5 rule of that name) and its boundary markers."""
    deck = find_kit().root / "libs.tech/klayout/tech/drc/rule_decks/density.drc"
    names = re.findall(r"^# Rule ([^:\s]+):", deck.read_text(), re.M)
    if not names:
        raise RuntimeError(f"no rules found in {deck}")
    pats = [re.escape(n).replace("Mn", r"M\d") for n in names] + [r"DEN\..*", r"Slt\.i_.*"]
    return re.compile("|".join(f"(?:{p})" for p in pats))


def drc_final(gds: Path, top: str, run_dir: Path) -> tuple[dict, dict]:
    """The kit's deck with density on: the only violations allowed are density rules."""
    deck = find_kit().run_drc
    need("klayout", "the kit's DRC runner calls the klayout binary")
    run_dir = fresh_dir(run_dir)
    r = run([kit_python(), str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
             "--mp=1", "--density_thr=1"], run_dir / "drc.log", timeout=3600)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"DRC produced no report (exit {r.returncode}); see {r.log}")
    dens = density_rules()
    found = {k: v for k, v in read_counts(reports).items() if v}
    density = {k: v for k, v in found.items() if dens.fullmatch(k)}
    other = {k: v for k, v in found.items() if k not in density}
    return ({"KLayout DRC: only density rules fail": not other},
            {"DRC density violations": density, "DRC other violations": other,
             "DRC seconds": round(r.seconds)})


def recheck(macro: str = "16x16", work: Path | None = None) -> Outcome:
    """The checks again on a finished run (no flow run)."""
    work = (work or BUILD / "orfs" / macro).resolve()
    return _checked(Outcome(0.0), work, bank_of(macro))


def _checked(out: Outcome, work: Path, bank: Bank) -> Outcome:
    """The flow's logs checked, then the kit's DRC of the final GDS where there is one."""
    checks, figs = check_flow(work, bank)
    out.checks.update(checks)
    out.figures.update(figs)
    if checks["final GDS written"]:
        c, f = drc_final(Path(figs["final GDS"]), "zalvo_orfs_top", work / "drc")
        out.checks.update(c)
        out.figures.update(f)
    return out


def run_example(macro: str = "16x16", views: Path | None = None, work: Path | None = None,
                cores: int = 2) -> Outcome:
    bank = bank_of(macro)
    views = Path(views or ROOT / "macros" / bank.name).resolve()
    work = (work or BUILD / "orfs" / macro).resolve()
    flow = flow_home()
    if not (flow / "Makefile").is_file():
        raise ToolMissing(f"OpenROAD-flow-scripts not found at {flow} (set ORFS_FLOW or FLOW_HOME)")
    libs = {k: views / liberty.file_name(bank, c) for k, c in LIB_CORNERS.items()}
    lef_path = views / f"{bank.name}.lef"
    missing = [str(p) for p in (lef_path, *libs.values()) if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"macro views missing: {', '.join(missing)}; make them with "
                                f"`zalvo generate --words {bank.words} --bits {bank.bits} "
                                f"--out {views}`")
    fresh_dir(work)
    from ..layout import bank as bank_layout
    info = bank_layout.write_gds(bank, work / "macro" / f"{bank.name}.gds")
    fresh = lef.write(bank, work / "macro" / f"{bank.name}.lef", info)
    if fresh.read_text() != lef_path.read_text():
        raise RuntimeError(f"{lef_path} is not the LEF of today's layout: regenerate the views")
    die, core = floorplan(info["width_um"], info["height_um"])
    env = {**os.environ, "ZALVO_EXAMPLE": str(EXAMPLE), "ZALVO_MACRO": macro,
           "ZALVO_LEF": str(lef_path), "ZALVO_GDS": str(info["path"]),
           **{f"ZALVO_LIB_{k}": str(p) for k, p in libs.items()},
           "DIE_AREA": die, "CORE_AREA": core, "NUM_CORES": str(cores)}
    cmd = ["make", "-C", str(flow), f"DESIGN_CONFIG={EXAMPLE / 'config.mk'}", f"WORK_HOME={work}"]
    print(f"ORFS example {macro}: die {die}, core {core}; logs in {work}/logs", file=sys.stderr,
          flush=True)
    t0 = time.monotonic()
    import subprocess
    with open(work / "flow.log", "w") as log:
        rc = subprocess.run(cmd, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    out = Outcome(time.monotonic() - t0)
    out.figures["flow exit status"] = rc
    out.figures["flow minutes (synth..finish)"] = round(out.seconds / 60, 1)
    out.checks["flow finished (make exit 0)"] = rc == 0
    return _checked(out, work, bank)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zalvo.signoff.orfs", description=__doc__.split("\n")[0])
    ap.add_argument("--macro", default="16x16")
    ap.add_argument("--views", type=Path)
    ap.add_argument("--work", type=Path)
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--recheck", action="store_true", help="check a finished run again")
    a = ap.parse_args(argv)
    try:
        res = recheck(a.macro, a.work) if a.recheck else run_example(a.macro, a.views, a.work, a.cores)
    except (KitMissing, ToolMissing, FileNotFoundError, RuntimeError, ValueError) as e:
        print(f"orfs: {e}", file=sys.stderr)
        return 2
    print(res.table())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
