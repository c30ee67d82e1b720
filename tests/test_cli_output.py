"""Bad input and interrupted runs of `zalvo generate`, tried as a new user would: a destination
naming a file is a one-line error; Ctrl-C and SIGTERM print one line and leave no scratch folder."""
import signal
import subprocess
import time

import pytest


def test_out_naming_a_file_is_a_one_line_error(zalvo_cmd, tmp_path):
    f = tmp_path / "taken"
    f.write_text("mine\n")
    for out in (f, f / "below"):
        r = subprocess.run(zalvo_cmd + ["--build", str(tmp_path / "b"), "generate", "--words", "8",
                                        "--bits", "8", "--no-char", "--out", str(out)],
                           capture_output=True, text=True)
        assert r.returncode == 2 and r.stdout == ""
        assert r.stderr.count("\n") == 1 and "is a file" in r.stderr, r.stderr
    assert f.read_text() == "mine\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["taken"]


@pytest.mark.parametrize("sig,rc", [(signal.SIGTERM, 143), (signal.SIGINT, 130)])
def test_interrupted_generate_leaves_nothing(zalvo_cmd, tmp_path, sig, rc):
    out = tmp_path / "macro"
    p = subprocess.Popen(zalvo_cmd + ["--build", str(tmp_path / "b"), "generate", "--words", "64",
                                      "--bits", "32", "--no-char", "--out", str(out)],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         # a run started in the background inherits SIGINT ignored: as from a terminal
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    t0 = time.monotonic()
    while not list(tmp_path.glob(".macro.*")):        # the scratch folder exists: views underway
        assert p.poll() is None and time.monotonic() - t0 < 60, "generate ended too early"
        time.sleep(0.05)
    p.send_signal(sig)
    stdout, stderr = p.communicate(timeout=60)
    assert p.returncode == rc, stderr
    assert stderr.count("\n") == 1 and "Traceback" not in stderr, stderr
    assert not list(tmp_path.glob(".macro.*")) and not out.exists()


@pytest.mark.parametrize("what", ["march", "leakage"])
def test_bank_netlist_option_errors_in_one_line(zalvo_cmd, tmp_path, what):
    """`--netlist` names a file to march as it is: a missing file, or the option given to the
    leakage bench (which writes its own netlist), is a one-line error before anything runs."""
    net = tmp_path / ("missing.spice" if what == "march" else "bank.spice")
    if what == "leakage":
        net.write_text("* a netlist\n")
    r = subprocess.run(zalvo_cmd + ["--build", str(tmp_path / "b"), "bank", what, "--netlist",
                                    str(net)], capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "--netlist" in r.stderr, r.stderr
    assert not (tmp_path / "b").exists()
