"""The variant family: all 24 generated with every file under the limit, 8x8 and 64x32 signed
off (the kit's DRC and deep LVS) with stagger on and off, and each variant's own spec table.

One `zalvo variants` run as a designer would make it (about 5 minutes on two cores).
"""
import json
import subprocess
from pathlib import Path

import pytest

from zalvo import spec, variant
from zalvo.description import DescriptionError
from zalvo.generate import family
from zalvo.results import Figure

SIGNED = ("8x8", "8x8-nostagger", "64x32", "64x32-nostagger")
VIEWS = (".sp", ".cdl", ".gds.gz", ".lef", "_layout.png")
LIMIT_KB = next(r.limit for r in spec.load_table() if r.id == "file_size")
ROOT = Path(__file__).resolve().parents[1]


def test_variant_names():
    tags = [variant.tag(b) for b in family()]
    assert len(tags) == len(set(tags)) == 24
    assert {"8x8", "64x32", "64x32-nostagger"} <= set(tags)
    for t in tags:
        assert variant.tag(variant.parse(t)) == t
    assert variant.prefix(variant.parse("64x32-nostagger")) == "zalvo_sram_64x32_nostagger"
    for bad in ("64", "64x32x", "9x8", "64x33"):
        with pytest.raises(DescriptionError):
            variant.parse(bad)


def test_size_rows_come_from_their_own_variant(tmp_path):
    """A 64x32 figure never enters the 16x16 table, and a cell bench's read swing (16 cells)
    never stands in for a variant's. (Made-up figures: their folder says so, and CI's report of
    the measured figures leaves it out.)"""
    build = tmp_path / "synthetic"
    res = build / "results"
    res.mkdir(parents=True)
    save = lambda name, figs: (res / f"{name}.json").write_text(json.dumps([f.__dict__ for f in figs]))
    save("bitcell_read", [Figure("read_swing", "ss_2.0V_125C", 900.0)])
    save("zalvo_sram_64x32_march_extracted",
         [Figure("access_time", "ss_2.0V_125C", 27.0, "extracted")])
    save("zalvo_sram_16x16_march_extracted",
         [Figure("access_time", "ss_2.0V_125C", 19.0, "extracted")])
    rows = spec.load_table()
    by = lambda v: {s.row.id: s for s in spec.evaluate(rows, variant.load(build, v))}
    assert by("16x16")["access_time"].value == 19.0 and by("16x16")["access_time"].passed
    assert by("64x32")["access_time"].verdict == "fail"
    assert by("64x32-nostagger")["access_time"].verdict == "not measured"
    assert by("64x32")["read_swing"].verdict == "not measured"
    every = by(None)        # no variant: the worst of all, naming the variant that sets it
    assert every["access_time"].value == 27.0 and "64x32" in every["access_time"].corner


def test_file_size_row_can_fail():
    row = next(r for r in spec.load_table() if r.id == "file_size")
    st, = spec.evaluate([row], [Figure("file_size", "variants", 50.2, "generated")])
    assert st.verdict == "fail"


@pytest.fixture(scope="module")
def family_run(zalvo_cmd, tmp_path_factory):
    root = tmp_path_factory.mktemp("variants")
    build, out = root / "build", root / "out"
    r = subprocess.run(zalvo_cmd + ["--build", str(build), "variants", "--out", str(out),
                                    "--signoff", *SIGNED, "--report", str(root / "variants.md")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr[-3000:]
    return build, out, root / "variants.md"


@pytest.mark.sim
def test_all_24_generated_under_the_file_limit(family_run):
    build, out, _ = family_run
    assert sorted(p.name for p in out.iterdir()) == sorted(variant.tag(b) for b in family())
    for bank in family():
        d = out / variant.tag(bank)
        names = sorted(p.name for p in d.iterdir())
        assert names == sorted(bank.name + v for v in VIEWS), names
        for p in d.iterdir():
            assert p.stat().st_size < LIMIT_KB * 1024, f"{p}: {p.stat().st_size / 1024:.1f} KB"
    assert not list(out.glob(".*")), "scratch folders left behind"


@pytest.mark.sim
def test_signed_off_variants_are_drc_and_lvs_clean(family_run):
    build, _, _ = family_run
    for tag in SIGNED:
        rec = json.loads((build / "variants" / f"{tag}.json").read_text())
        assert rec["drc_passed"] and rec["drc"] == "clean" and rec["drc_rules"] > 800, rec
        assert rec["lvs_passed"] and rec["lvs"] == "match", rec


@pytest.mark.sim
def test_each_variant_has_its_own_spec_table(family_run, zalvo_cmd):
    build, _, report = family_run
    for tag in ("16x16", "64x32"):
        rows = {r["id"]: r for r in json.loads(subprocess.run(
            zalvo_cmd + ["--build", str(build), "spec", "--variant", tag, "--json"],
            capture_output=True, text=True, check=True).stdout)}
        assert rows["file_size"]["passed"] and tag in rows["file_size"]["corner"]
        # no march was run here: the size rows come from the variant's own committed files
        # (marked so), never from another size's figure
        for rid in ("access_time", "read_swing", "bank_leakage"):
            assert rows[rid]["source"].startswith(f"macros/zalvo_sram_{tag}/"), rows[rid]
        assert rows["ground_bounce"]["source"].startswith("reports/bounce_figures.json"), \
            rows["ground_bounce"]
    r = subprocess.run(zalvo_cmd + ["--build", str(build), "spec", "--variant", "64x31"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1
    text = report.read_text()
    lines = [l for l in text.splitlines() if l.startswith("| ") and "x" in l.split("|")[1]
             and l.split("|")[1].strip()[0].isdigit()]
    assert len(lines) == 24
    # a variant with its own committed characterization shows its figures; every other one says
    # "not measured" for them, never "none"
    from zalvo import unmet
    characterized = 0
    for line in lines:
        c = [x.strip() for x in line.split("|")[1:-1]]
        access_ss, failing = c[7], c[13]
        if unmet.committed_characterization(variant.parse(c[0])):
            characterized += 1
            assert access_ss.replace(".", "").isdigit(), line
        else:
            assert access_ss == "not measured" and "not measured: " in failing, line
    assert characterized >= 3, "8x8, 16x16 and 64x32 have their committed characterization"
    assert sum("clean" in l and "match" in l for l in lines) == len(SIGNED)


@pytest.mark.sim
def test_the_file_sizes_of_the_docs_are_todays(family_run):
    """docs/limits.md section 11 regenerated: the largest file of the 24 variants (which, its
    size, its margin to the limit) and the 64x32's netlist and picture, to the 0.1 KB shown."""
    _, out, _ = family_run
    text = (ROOT / "docs" / "limits.md").read_text()
    sec = " ".join(text[text.index("## 11. "):text.index("## 12. ")].split())
    sizes = {p: p.stat().st_size / 1024 for p in out.glob("*/*")}
    big = max(sizes, key=sizes.get)
    ext = "".join(big.suffixes[-2:]) if big.name.endswith(".gz") else big.suffix
    said = (f"largest file {sizes[big]:.1f} KB, the {big.parent.name} `{ext}` "
            f"({100 * (1 - sizes[big] / LIMIT_KB):.1f} % margin)")
    assert said in sec, said
    sp = sizes[out / "64x32" / "zalvo_sram_64x32.sp"]
    png = sizes[out / "64x32" / "zalvo_sram_64x32_layout.png"]
    said = (f"the 64x32 `.sp` {sp:.1f} KB ({100 * (1 - sp / LIMIT_KB):.1f} % margin), its "
            f"picture {png:.1f} KB")
    assert said in sec, said
