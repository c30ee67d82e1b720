"""CI report: the 16x16 and 64x32 specification tables from the figures the tests measured, the
list of what is not met or not built, the list of planted faults with their verdicts, and the
table of time per stage (and per test module, from pytest's junit record).

    python .ci/report.py build/ci            # spec tables and the unmet list: exit 1 if not made
    python .ci/report.py build/ci --held     # the rows CI holds (.ci/held.toml): exit 1 if one is
                                             # missed, not measured here, or listed wrong
    python .ci/report.py build/ci --faults   # planted faults: exit 1 unless every one was caught
    python .ci/report.py build/ci --stages   # time table
    python .ci/report.py build/ci --count    # the closing line: "ci: N passed, M failed"
"""
import json
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

from zalvo.unmet import MISS_RECORD, PARTS     # the list's parts, and the test run's record

VARIANTS = ("16x16", "64x32")
# build folders of repeatability runs and of tests that make up figures to check the tables: their
# figures are not the design's (planted faults run outside ci/pytest altogether: .ci/run)
NOT_DESIGN = ("mc_seed", "synthetic")
FAULT_LIST = Path(__file__).resolve().parents[1] / "tests" / "faults" / "faults.toml"
HELD = Path(__file__).with_name("held.toml")
HELD_VARIANT = "16x16"


def merge(ci: Path) -> Path:
    """The figures of every test's build folder in one build folder (ci/spec). Two tests may
    save under one bench name (e.g. two corners of one bench): every figure of both is kept, the
    table takes the worst. ValueError when a results file does not parse."""
    merged = ci / "spec"
    shutil.rmtree(merged, ignore_errors=True)
    (merged / "results").mkdir(parents=True)
    figures = defaultdict(list)
    for res in sorted((ci / "pytest").rglob("results")) if (ci / "pytest").is_dir() else []:
        rel = str(res.relative_to(ci / "pytest"))
        if res.is_dir() and not any(k in rel for k in NOT_DESIGN):
            for f in res.glob("*.json"):
                figures[f.name] += [x for x in json.loads(f.read_text())
                                    if x not in figures[f.name]]
    for name, figs in figures.items():
        (merged / "results" / name).write_text(json.dumps(figs, indent=1))
    if (ci / MISS_RECORD).exists():
        shutil.copy(ci / MISS_RECORD, merged / MISS_RECORD)
    return merged


def spec_tables(ci: Path) -> int:
    """The 16x16 and 64x32 tables, then the list of what is not met or not built. Exit status 1
    when either cannot be made (a crash, a results file that does not parse, a part missing)."""
    try:
        merged = merge(ci)
    except ValueError as e:
        print(f"ci: the list of unmet figures cannot be made: a results file does not parse: {e}")
        return 1
    zalvo = [str(Path(sys.executable).with_name("zalvo")), "--build", str(merged), "spec"]
    for v in VARIANTS:
        print(f"\n== zalvo spec --variant {v} (figures measured by this CI run and committed "
              f"ones made on today's cell and netlist, marked committed) ==", flush=True)
        if subprocess.run(zalvo + ["--variant", v]).returncode:
            print(f"ci: zalvo spec --variant {v} failed")
            return 1
    print("\n== not met or not built: zalvo spec --unmet ==", flush=True)
    text = subprocess.run(zalvo + ["--unmet"], capture_output=True, text=True)
    js = subprocess.run(zalvo + ["--unmet", "--json"], capture_output=True, text=True)
    try:
        parts = json.loads(js.stdout) if js.returncode == 0 else None
    except ValueError:
        parts = None
    if text.returncode or parts is None or set(parts) != set(PARTS):
        err = (text.stderr or js.stderr).strip().splitlines()
        print(f"ci: the list of unmet figures cannot be made: "
              f"{err[-1] if err else 'its output lacks a part of ' + ', '.join(PARTS)}")
        return 1
    print(text.stdout, end="")
    return 0


def held(ci: Path, table: Path = HELD, committed: list | None = None) -> int:
    """The rows CI holds on the 16x16 (.ci/held.toml), on this run's own figures, or for an entry
    with `source = "committed"` on the committed figures made on today's netlist (`committed`:
    those figures, by default unmet.committed() of the 16x16): exit status 1 when one cannot be
    judged (the table or a results file does not parse, a figure is missing or not a number), a
    met row misses its limit, or a row listed as not met passes."""
    from zalvo import spec, unmet, variant
    print(f"\n== rows held by this CI run on the {HELD_VARIANT} ({table.name}: its own figures, "
          f"or committed ones on today's netlist where marked; the corners and view of each) ==")
    try:
        rows = {r.id: r for r in spec.load_table()}
        entries = tomllib.loads(table.read_text())["held"]
        want = [(e, replace(rows[e["row"]], corners=tuple(e["corners"]),
                            mc_corners=tuple(e.get("mc_corners", ())), view=e["view"]))
                for e in entries]
        figs = variant.load(merge(ci), HELD_VARIANT)
        if any(e.get("source") == "committed" for e in entries) and committed is None:
            committed = unmet.committed(variant.parse(HELD_VARIANT))
    except (OSError, ValueError, KeyError, TypeError, unmet.ListError) as e:
        print(f"ci: the held rows cannot be judged: {type(e).__name__}: {e}")
        return 1
    bad = 0
    for e, row in want:
        mine = e.get("source") == "committed"
        st, = spec.evaluate([row], committed if mine else figs)
        met = e.get("met", True)
        if st.missing or st.undecided:
            verdict = (("NO COMMITTED FIGURE on today's netlist at " if mine else
                        "NOT MEASURED here at ") + ", ".join(st.missing + st.undecided))
        elif st.passed != met:
            verdict = ("FAILS (a met row missed)" if met else
                       "PASSES: listed as not met, held.toml is wrong")
        else:
            verdict = "held" + ("" if met else f" (not met, as listed: {e.get('why', '')})")
        bad += not verdict.startswith("held")
        where = f"{st.corner} ({st.view}{', committed' if mine else ''})" if st.corner else "-"
        print(f"{row.id:18} {e['view']:10} {spec.fmt(st.value):>11} {row.unit:6} {where:40} "
              f"{spec.SYM[row.check]} {row.limit:g}  {verdict}")
    print(f"held rows: {len(want) - bad} of {len(want)} as listed")
    return 1 if bad else 0


def faults(ci: Path) -> int:
    """The fixed list of planted faults (tests/faults/faults.toml) with the verdict each test
    recorded in ci/faults/records/: a fault without a record did not run, which fails as a miss."""
    listed = tomllib.loads(FAULT_LIST.read_text())
    print("\n== planted faults: each must fail its check; the design passes the same check ==")
    bad = 0
    for name, f in sorted(listed.items(), key=lambda kv: kv[1]["n"]):
        rec = ci / "faults" / "records" / f"{name}.json"
        r = json.loads(rec.read_text()) if rec.exists() else {}
        verdict = r.get("verdict", "NOT RUN")
        bad += verdict != "caught"
        print(f"{f['n']:2d}. {name} -> {f['check']}: {verdict}")
        if r:
            print(f"      fault: {r['figure']}\n      design: {r['clean']}")
    print(f"planted faults: {len(listed) - bad} of {len(listed)} caught")
    return 1 if bad else 0


def stages(ci: Path) -> None:
    rows = [ln.split("\t") for ln in (ci / "stages.tsv").read_text().splitlines()]
    mods = defaultdict(float)
    junit = ci / "junit.xml"
    if junit.exists():
        for case in ET.parse(junit).getroot().iter("testcase"):
            mods[case.get("classname", "?").split(".")[-1]] += float(case.get("time", 0))
    print("\n== time per stage ==")
    print(f"{'stage':34} {'seconds':>8}  status")
    for name, sec, rc in rows:
        print(f"{name:34} {int(sec):8d}  {'ok' if rc == '0' else 'FAILED (' + rc + ')'}")
        if name == "test":
            for m, s in sorted(mods.items(), key=lambda kv: -kv[1]):
                print(f"  {m:32} {s:8.0f}")
    print(f"{'total':34} {sum(int(r[1]) for r in rows):8d}")


def count(ci: Path) -> None:
    """pytest's own verdict, repeated as the log's last line (the spec tables come after pytest's
    summary line)."""
    junit = ci / "junit.xml"
    cases = list(ET.parse(junit).getroot().iter("testcase")) if junit.exists() else []
    failed = sum(1 for c in cases if c.find("failure") is not None or c.find("error") is not None)
    print(f"ci: {len(cases) - failed} passed, {failed} failed")


if __name__ == "__main__":
    ci = Path(sys.argv[1])
    if "--faults" in sys.argv:
        sys.exit(faults(ci))
    if "--held" in sys.argv:
        sys.exit(held(ci))
    if "--stages" in sys.argv:
        stages(ci)
    elif "--count" in sys.argv:
        count(ci)
    else:
        sys.exit(spec_tables(ci))
