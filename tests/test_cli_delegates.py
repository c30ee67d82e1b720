"""The tools `zalvo` hands on (layout, drc, lvs, pex, glitch) get their options through the main
command line untouched, as a new user types them: first what each receives, then each run for
real with its options on the bitcell (layout, DRC of the one-cell tile, LVS, extraction: about
20 s on two cores)."""
import subprocess
import types

import pytest

from zalvo import cli

OPTIONS = ["--gds", "X.gds", "--top", "T", "--netlist", "X.cdl", "--run-dir", "R", "--flag"]


@pytest.mark.parametrize("name", sorted(cli.DELEGATES))
def test_every_delegate_receives_its_options_untouched(name, monkeypatch, tmp_path):
    got = {}

    def main(argv):
        got["argv"] = argv
        return 0

    monkeypatch.setattr("importlib.import_module", lambda mod: types.SimpleNamespace(main=main))
    monkeypatch.setenv("ZALVO_BUILD", "elsewhere")
    for argv in ([name] + OPTIONS, ["--build", str(tmp_path), name] + OPTIONS,
                 [f"--build={tmp_path}", name, "--help"]):
        got.clear()
        assert cli.main(argv) == 0
        assert got["argv"] == argv[argv.index(name) + 1:], argv
    import os
    assert os.environ["ZALVO_BUILD"] == str(tmp_path)        # the tool's build folder follows --build


def test_options_of_other_commands_are_still_checked(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["spec", "--gds", "X.gds"])
    assert e.value.code == 2 and "unrecognized arguments: --gds X.gds" in capsys.readouterr().err


@pytest.fixture(scope="module")
def cell_views(zalvo_cmd, tmp_path_factory):
    d = tmp_path_factory.mktemp("delegates")
    r = subprocess.run(zalvo_cmd + ["layout", "--out", str(d / "layout"), "--rows", "1", "--cols",
                                    "1", "--png", str(d / "cell.png")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return d


def test_layout_takes_its_options(cell_views):
    d = cell_views
    assert {p.name for p in (d / "layout").iterdir()} >= {"zalvo_bitcell8t.gds",
                                                          "zalvo_tile_1x1.gds", "zalvo_tile_1x1.cdl"}
    assert (d / "cell.png").stat().st_size > 0


@pytest.mark.sim
@pytest.mark.parametrize("tool", ["drc", "lvs"])
def test_drc_and_lvs_take_their_options(zalvo_cmd, cell_views, tool):
    d = cell_views
    top = "zalvo_tile_1x1" if tool == "drc" else "zalvo_bitcell8t"   # a lone cell lacks its ties
    cmd = zalvo_cmd + [tool, "--gds", str(d / "layout" / f"{top}.gds"), "--top", top,
                       "--run-dir", str(d / tool)]
    if tool == "lvs":
        cmd += ["--netlist", str(d / "layout" / f"{top}.cdl")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.rstrip().endswith(f"{tool.upper()} PASS"), r.stdout + r.stderr
    assert str(d / tool) in r.stdout                  # the run folder asked for, not the default


@pytest.mark.sim
def test_pex_takes_its_options(zalvo_cmd, cell_views):
    d = cell_views
    r = subprocess.run(zalvo_cmd + ["pex", "--gds", str(d / "layout" / "zalvo_bitcell8t.gds"),
                                    "--out", str(d / "pex"), "--no-r"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "0 resistors" in r.stdout and str(d / "pex") in r.stdout


def test_glitch_takes_its_options(zalvo_cmd, tmp_path):
    """A corner of no kit, named on the command line, reaches the glitch bench: its one-line
    error names it (and nothing runs)."""
    r = subprocess.run(zalvo_cmd + ["glitch", "--corners", "nokit_9.9V_0C", "--build",
                                    str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "nokit_9.9V_0C" in r.stderr, r.stderr
