"""`zalvo` command line: one entry point for the generator, the benches and the checks."""
from __future__ import annotations

import argparse
import signal
import sys
from pathlib import Path

from .corners import CI_CORNERS, UnknownCorner, grid, parse
from .description import DescriptionError
from .kit import KitMissing
from .ngspice import SimulationError
from .output import OutputError
from .results import ResultsError
from .unmet import ListError


def _corners(text: str):
    if text == "ci":
        return list(CI_CORNERS)
    if text == "grid":
        return grid()
    return [parse(t) for t in text.split(",")]


def cmd_spec(args) -> int:
    from . import spec, variant
    if args.unmet:
        from . import unmet
        items = unmet.build_list(args.build)
        print(unmet.as_json(items) if args.json else unmet.as_text(items))
        return 0
    figs = variant.load(args.build, args.variant)
    if args.variant:        # and the committed figures made on today's cell and netlist
        from . import unmet
        figs += unmet.committed_cell() + unmet.committed(variant.parse(args.variant))
    statuses = spec.evaluate(spec.load_table(), figs)
    if args.json:
        print(spec.as_json(statuses))
    else:
        if args.variant:
            print(f"specification of variant {variant.tag(variant.parse(args.variant))}: cell "
                  f"rows from the cell benches, {', '.join(variant.SIZE_ROWS)} from this variant; "
                  f"the build folder's figures and the committed ones made on today's cell and "
                  f"netlist (marked committed)")
        print(spec.report(statuses))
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


def cmd_generate(args) -> int:
    from . import generate
    return generate.main(args)


def cmd_bank(args) -> int:
    from .benches import run_bank
    return run_bank.main(args)


def cmd_variants(args) -> int:
    from . import generate
    from . import variant as v
    if args.report_only:
        from . import variants_report
        print(variants_report.write(Path(args.report or "reports/variants.md"),
                                    args.build or generate.BUILD))
        return 0
    if not args.out:
        raise v.DescriptionError("zalvo variants needs --out DIR (or --report-only)")
    every = [v.tag(b) for b in generate.family()]
    char = False if args.char is None else (args.char or True)   # the option alone: all
    sign = [] if args.signoff is None else (args.signoff or every)
    fig, = generate.variants(Path(args.out), args.build, measured=char,
                             layout=not args.no_layout, signoff=sign,
                             report=Path(args.report) if args.report else None)
    print(f"largest file: {fig.detail['largest']} {fig.value:.1f} KB "
          f"({fig.detail['files']} files, {fig.detail['variants']} variants)")
    return 0


def cmd_devices(args) -> int:
    from .benches import devices
    print(devices.write(Path(args.out) / "devices.md", devices.measure()))
    return 0


def cmd_bounce(args) -> int:
    from .benches import bounce
    return bounce.run_cli(args)


def cmd_hand(args) -> int:
    from .hand import bounce
    print(bounce.summary())
    return 0


# Tools with their own argument parsers: `zalvo drc --help` shows theirs. Everything after the
# tool's name is handed to it untouched (see main).
DELEGATES = {
    "layout": ("zalvo.layout.__main__", "write the cell and tile GDS (and the cell picture)"),
    "drc": ("zalvo.signoff.drc", "the kit's full KLayout DRC deck, per-rule counts"),
    "lvs": ("zalvo.signoff.lvs", "the kit's KLayout LVS, deep mode, verdict from the lvsdb"),
    "pex": ("zalvo.signoff.pex", "Magic parasitic extraction into an ngspice netlist"),
    "glitch": ("zalvo.benches.glitch", "critical WWL glitch curves W(H)"),
}


def cmd_delegate(args) -> int:
    import importlib
    import os
    if args.build:
        # the tools read their build folder from the environment when first imported
        os.environ["ZALVO_BUILD"] = str(args.build)
        from . import ngspice
        ngspice.BUILD = Path(args.build)
    return importlib.import_module(DELEGATES[args.cmd][0]).main(args.rest) or 0


def _delegate_at(argv: list[str]) -> int | None:
    """Index of the command word when it names a delegated tool, else None. Only `--build`
    (with its value) may stand before the command."""
    k = 0
    while k < len(argv):
        if argv[k] == "--build":
            k += 2
        elif argv[k].startswith("--build="):
            k += 1
        elif argv[k].startswith("-"):
            return None
        else:
            return k if argv[k] in DELEGATES else None
    return None


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="zalvo", description=__doc__)
    p.add_argument("--build", type=Path, default=None,
                   help="build folder (default ./build, or $ZALVO_BUILD)")
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("spec", help="hold the measured figures against the specification table")
    s.add_argument("--json", action="store_true", help="machine-readable output")
    s.add_argument("--require", nargs="*", metavar="ROW",
                   help="exit 1 unless these rows pass (for CI)")
    s.add_argument("--variant", metavar="WxB", default=None,
                   help="one variant's table, e.g. 64x32 or 64x32-nostagger, from the build "
                        "folder and the committed figures made on today's cell and netlist "
                        "(default: every variant measured in the build folder, worst figure "
                        "per row)")
    s.add_argument("--unmet", action="store_true",
                   help="the list of what is not met or not built: failing or unmeasured rows of "
                        "every variant, cells, blocks and views not built, listed test misses")
    s.set_defaults(fn=cmd_spec)

    b = sub.add_parser("bench", help="run the bitcell characterization benches")
    b.add_argument("what", nargs="*", default=["all"],
                   help="snm wtrip read disturb leakage retention mc (default: all)")
    b.add_argument("--corners", default="ci",
                   help="ci (default), grid (45 PVT corners) or names like ss_2.0V_125C,tt_3.3V_27C")
    b.add_argument("--mc", type=int, default=40, help="Monte Carlo samples (default 40)")
    b.add_argument("--seed", type=int, default=1, help="Monte Carlo seed (default 1)")
    b.add_argument("--view", choices=["schematic", "extracted"], default="schematic",
                   help="extracted: Magic extraction of the cell layout (snm wtrip read leakage)")
    b.set_defaults(fn=cmd_bench)

    r = sub.add_parser("report", help="write reports/bitcell.md and its plots from the results")
    r.add_argument("--out", default="reports", help="report folder (default reports/)")
    r.set_defaults(fn=cmd_report)

    g = sub.add_parser("generate", help="write every view of one bank into a folder")
    g.add_argument("--words", type=int, default=16, help="8-64, a power of two (default 16)")
    g.add_argument("--bits", type=int, default=16, help="8-32 (default 16)")
    g.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True,
                   help="skew the write-driver groups (default on)")
    g.add_argument("--out", required=True, help="destination folder (replaced as a whole)")
    g.add_argument("--no-char", action="store_true",
                   help="skip the views that need characterization (Liberty, Verilog, datasheet)")
    g.add_argument("--no-layout", action="store_true", help="skip GDS and LEF")
    g.set_defaults(fn=cmd_generate)

    k = sub.add_parser("bank", help="transistor-level march and access time, or idle leakage")
    k.add_argument("what", choices=["march", "leakage", "sense"],
                   help="march: access time; leakage: idle current; sense: SAE against the "
                        "sense of a read 0 on the read path (corners, --mc mismatch)")
    k.add_argument("--mc", type=int, default=0,
                   help="sense: mismatch Monte Carlo samples (fixed seeds; default 0: nominal)")
    k.add_argument("--words", type=int, default=16)
    k.add_argument("--bits", type=int, default=16)
    k.add_argument("--stagger", action=argparse.BooleanOptionalAction, default=True)
    k.add_argument("--view", choices=["schematic", "extracted"], default="schematic")
    k.add_argument("--corners", default=None,
                   help="names, comma separated (default: ss_2.0V_125C,ff_3.6V_-40C for the "
                        "march, FF 3.6 V 125 C for leakage, SS/SF/FS at 2.0 V, 125 and -40 C "
                        "for sense; SS 2.0 V 125 C with --mc)")
    k.add_argument("--netlist", metavar="FILE", default=None,
                   help="march: simulate this netlist of the bank as it is (its top subcircuit "
                        "named and ported as the generated one; no extraction, no trim)")
    k.add_argument("--by-gate", metavar="DIR", default=None,
                   help="leakage: write DIR/bank_leakage_<bank>.md, the idle current per gate")
    k.add_argument("--rc", action="store_true",
                   help="extracted: with wire resistance (Magic extresist) above the bitcell")
    k.add_argument("--short", action="store_true",
                   help="march: two words written and read back (every bit timed both ways)")
    k.add_argument("--no-trim", action="store_true",
                   help="extracted: simulate every cell (default: unaccessed words trimmed)")
    k.set_defaults(fn=cmd_bank)

    v = sub.add_parser("variants", help="generate the variant family, record the largest file")
    v.add_argument("--out", default=None, help="destination folder")
    v.add_argument("--char", nargs="*", metavar="WxB", default=None,
                   help="characterize these variants too (e.g. 8x8 64x32; no name: all, hours); "
                        "default: views without timing")
    v.add_argument("--signoff", nargs="*", metavar="WxB", default=None,
                   help="DRC and LVS of these variants (e.g. 8x8 64x32-nostagger; no name: all)")
    v.add_argument("--report", default=None,
                   help="rewrite this report from every variant recorded (reports/variants.md)")
    v.add_argument("--report-only", action="store_true",
                   help="only rewrite the report from the runs recorded in the build folder")
    v.add_argument("--no-layout", action="store_true", help="skip GDS and LEF")
    v.set_defaults(fn=cmd_variants)

    d = sub.add_parser("devices", help="device currents and FO4 delay per corner (reports/devices.md)")
    d.add_argument("--out", default="reports", help="report folder (default reports/)")
    d.set_defaults(fn=cmd_devices)

    for name, (_, text) in DELEGATES.items():
        t = sub.add_parser(name, help=f"{text} (its options: zalvo {name} --help)",
                           add_help=False)
        t.set_defaults(fn=cmd_delegate, rest=[])

    u = sub.add_parser("bounce", help="supply bounce of full-word writes and reads, 1 nH pins")
    from .benches.bounce import add_arguments
    add_arguments(u)
    u.set_defaults(fn=cmd_bounce)

    h = sub.add_parser("hand", help="print the supply-bounce hand analysis")
    h.set_defaults(fn=cmd_hand)
    return p


class Terminated(KeyboardInterrupt):
    """SIGTERM, turned into the same unwinding as Ctrl-C: scratch folders are removed on the way."""


def _on_sigterm(signum, frame):
    signal.signal(signal.SIGTERM, signal.SIG_IGN)   # one unwinding, even if signalled again
    raise Terminated()


def main(argv: list[str] | None = None) -> int:
    signal.signal(signal.SIGTERM, _on_sigterm)
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = build_parser()
    k = _delegate_at(argv)
    if k is None:
        args = parser.parse_args(argv)
    else:
        # argparse would take the tool's options for its own (and lose their values)
        args = parser.parse_args(argv[:k + 1])
        args.rest = argv[k + 1:]
    try:
        return args.fn(args) or 0
    except (DescriptionError, UnknownCorner, KitMissing, SimulationError, OutputError,
            ListError, ResultsError) as e:
        print(f"zalvo: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as e:
        what = "terminated" if isinstance(e, Terminated) else "interrupted"
        print(f"zalvo: {what}; nothing half-written was left behind", file=sys.stderr)
        return 143 if isinstance(e, Terminated) else 130


if __name__ == "__main__":
    sys.exit(main())
