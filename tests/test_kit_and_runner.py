"""Kit discovery, corners and the ngspice runner: loud failures, never a silent zero."""
import pytest

from zalvo import corners, ngspice
from zalvo.kit import KitMissing, find_kit
from zalvo.tech import load_technology


def test_missing_kit_is_named(tmp_path):
    with pytest.raises(KitMissing, match="PDK_ROOT"):
        find_kit(str(tmp_path))


def test_unset_kit_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitMissing, match="^PDK_ROOT is not set"):
        find_kit()


@pytest.mark.parametrize("name", ["nokit", "IHP-SG13G2", ""])
def test_another_kit_name_is_refused(monkeypatch, name):
    """PDK names the kit; any other value than ihp-sg13g2 stops the lookup with one line."""
    monkeypatch.setenv("PDK", name)
    with pytest.raises(KitMissing, match=f"^PDK={name}: zalvo runs on ihp-sg13g2 only") as e:
        find_kit()
    assert "\n" not in str(e.value)


def test_kit_name_or_no_name_is_accepted(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    assert find_kit().root.name == "ihp-sg13g2"
    monkeypatch.delenv("PDK")
    assert find_kit().root.name == "ihp-sg13g2"


def test_spiceinit_runs_one_thread_on_the_kit():
    text = ngspice.spiceinit(find_kit())
    assert "set num_threads=1" in text.splitlines()
    assert "setcs PDK = ihp-sg13g2" in text.splitlines()
    assert ngspice._ENV["PDK"] == "ihp-sg13g2"


def test_no_deck_template_sets_its_own_thread_count():
    for f in ngspice.TEMPLATES.glob("*.j2"):
        assert "num_threads" not in f.read_text(), f.name


def test_technology_from_kit():
    t = load_technology()
    assert t.nmos.model == "sg13_hv_nmos" and t.nmos.min_l == 0.45
    assert t.pmos.min_l == 0.40 and t.nmos.min_w == 0.30
    assert t.rule("TGO_a") == 0.27 and t.rule("NW_c1") == 0.62
    assert t.layer("Activ") == (1, 0) and t.layer("Metal1.text") == (8, 25)
    with pytest.raises(KeyError):
        t.rule("no_such_rule")


def test_corner_sections_come_from_the_kit():
    secs = corners.kit_sections()
    for p in corners.PROCESSES:
        assert f"mos_{p}" in secs and f"mos_{p}_mismatch" in secs
    assert len(corners.grid()) == 45
    assert corners.Corner("ss", 2.0, 125, mismatch=True).section == "mos_ss_mismatch"


@pytest.mark.parametrize("bad", ["xx_3.3V_27C", "tt_5.0V_27C", "tt_3.3V_200C", "fast"])
def test_unknown_corner(bad):
    with pytest.raises(corners.UnknownCorner):
        corners.parse(bad)


def test_parse_roundtrip():
    for c in corners.grid():
        assert corners.parse(c.name) == c


DECK = """* runner test
.lib "{models}/cornerMOShv.lib" mos_tt
V1 a 0 1.0
R1 a b 1k
R2 b 0 1k
.control
op
{body}
.endc
.end
"""


def _deck(name, body, expect):
    models = find_kit().ngspice_models
    return ngspice.Deck(name, DECK.format(models=models, body=body), expect)


@pytest.mark.sim
def test_runner_reads_results(build_root):
    r = ngspice.run(_deck("runner_ok", "let vb = v(b)\necho @ vb $&vb", ("vb",)), build_root)
    assert r["vb"] == pytest.approx(0.5)


@pytest.mark.sim
def test_runner_missing_measurement_is_an_error(build_root):
    with pytest.raises(ngspice.SimulationError, match="vc"):
        ngspice.run(_deck("runner_missing", "echo @ vc $&vc", ("vc",)), build_root)


@pytest.mark.sim
def test_runner_non_convergence_is_an_error(build_root):
    body = "tran 1p 1n\n"
    text = f"""* does not converge: a loop of ideal voltage sources
V1 a 0 1
V2 a 0 2
.control
{body}.endc
.end
"""
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ngspice.Deck("runner_bad", text, ("x",)), build_root)


@pytest.mark.sim
def test_run_many_in_parallel(build_root):
    decks = [_deck(f"runner_par{i}", "let vb = v(b)\necho @ vb $&vb", ("vb",)) for i in range(4)]
    res = ngspice.run_many(decks, build_root, progress=False)
    assert [r.name for r in res] == [d.name for d in decks]


@pytest.mark.sim
def test_runner_guard_stops_a_deck_that_runs_on(build_root):
    """The time-out is a guard that fails: a deck that would run for minutes is killed."""
    slow = "tran 1p 10u\nlet vb = v(b)\necho @ vb $&vb"
    d = _deck("runner_slow", slow, ("vb",))
    d.timeout = 2
    with pytest.raises(ngspice.SimulationError, match="guard"):
        ngspice.run(d, build_root)


@pytest.mark.sim
def test_runner_folder_is_fresh_for_each_run(build_root):
    d = _deck("runner_fresh", "let vb = v(b)\necho @ vb $&vb", ("vb",))
    first = ngspice.run(d, build_root)
    (first.workdir / "left_over.txt").write_text("from an earlier run")
    assert not (ngspice.run(d, build_root).workdir / "left_over.txt").exists()
