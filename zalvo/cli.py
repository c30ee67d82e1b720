"""`zalvo` command line: one entry point for the generator, the benches and the checks."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .corners import CI_CORNERS, UnknownCorner, grid, parse
from .description import DescriptionError
from .kit import KitMissing
from .ngspice import SimulationError


def _corners(text: str):
    if text == "ci":
        return list(CI_CORNERS)
    if text == "grid":
        return grid()
    return [parse(t) for t in text.split(",")]


def cmd_spec(args) -> int:
    from . import results, spec
    statuses = spec.evaluate(spec.load_table(), results.load(args.build))
    print(spec.as_json(statuses) if args.json else spec.report(statuses))
    if args.require:
        bad = [s.row.id for s in statuses if s.row.id in args.require and not s.passed]
        return 1 if bad else 0
    return 0


def cmd_bench(args) -> int:
    from .benches import run_bitcell
    return run_bitcell.main(args)


def cmd_report(args) -> int:
    from . import report
    report.bitcell(args.build, Path(args.out))
    return 0


def cmd_devices(args) -> int:
    from .benches import devices
    print(devices.write(Path(args.out) / "devices.md", devices.measure()))
    return 0


def cmd_hand(args) -> int:
    from .hand import bounce
    print(bounce.summary())
    return 0


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="zalvo", description=__doc__)
    p.add_argument("--build", type=Path, default=None,
                   help="build folder (default ./build, or $ZALVO_BUILD)")
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("spec", help="hold the measured figures against the specification table")
    s.add_argument("--json", action="store_true", help="machine-readable output")
    s.add_argument("--require", nargs="*", metavar="ROW",
                   help="exit 1 unless these rows pass (for CI)")
    s.set_defaults(fn=cmd_spec)

    b = sub.add_parser("bench", help="run the bitcell characterization benches")
    b.add_argument("what", nargs="*", default=["all"],
                   help="snm wtrip read disturb leakage retention mc (default: all)")
    b.add_argument("--corners", default="ci",
                   help="ci (default), grid (45 PVT corners) or names like ss_2.0V_125C,tt_3.3V_27C")
    b.add_argument("--mc", type=int, default=40, help="Monte Carlo samples (default 40)")
    b.add_argument("--seed", type=int, default=1, help="Monte Carlo seed (default 1)")
    b.add_argument("--fault", choices=["write-access-min-width"], default=None,
                   help="characterize a planted-fault copy of the cell instead")
    b.set_defaults(fn=cmd_bench)

    r = sub.add_parser("report", help="write reports/bitcell.md and its plots from the results")
    r.add_argument("--out", default="reports", help="report folder (default reports/)")
    r.set_defaults(fn=cmd_report)

    d = sub.add_parser("devices", help="device currents and FO4 delay per corner (reports/devices.md)")
    d.add_argument("--out", default="reports", help="report folder (default reports/)")
    d.set_defaults(fn=cmd_devices)

    h = sub.add_parser("hand", help="print the supply-bounce hand analysis")
    h.set_defaults(fn=cmd_hand)
    return p


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return args.fn(args) or 0
    except (DescriptionError, UnknownCorner, KitMissing, SimulationError) as e:
        print(f"zalvo: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
