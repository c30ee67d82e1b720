"""The specification table and its check."""
import json
import math
import subprocess

import pytest

from zalvo import spec
from zalvo.results import Figure

REQUESTED = {  # each row's figure as first requested (the specification's limits)
    "hold_snm": 15, "write_trip": 10, "read_swing": 100, "access_time": 20,
    "retention_voltage": 1.2, "leakage": 50, "cell_area": 30, "ground_bounce": 5,
    "wwl_glitch": 2, "rwl_disturb": 0, "file_size": 50,
    "bank_leakage": 50,   # the leakage per bit, for the whole bank of each variant
    "vdd_droop": 5,       # beside ground_bounce, the same 5 % on the VDD side
}


def test_table_has_every_requested_row_at_its_limit():
    rows = {r.id: r for r in spec.load_table()}
    assert set(rows) == set(REQUESTED)
    for rid, asked in REQUESTED.items():
        assert rows[rid].requested == asked and rows[rid].limit == asked, rid


ROW = '[[row]]\nid="x"\nfigure="x"\nunit="V"\ncheck="{check}"\nrequested={asked}\nlimit={limit}\n' \
      'reason="{reason}"\ncorners=["tt_3.3V_27C"]\n'


@pytest.mark.parametrize("check, asked, limit", [("ge", 1, 0.999), ("le", 20, 20.001),
                                                 ("gt", 2, 1.9), ("lt", 50, 51)])
def test_an_eased_limit_is_refused_even_with_a_reason(tmp_path, check, asked, limit):
    p = tmp_path / "t.toml"
    p.write_text(ROW.format(check=check, asked=asked, limit=limit, reason="any reason"))
    with pytest.raises(ValueError, match="never eased"):
        spec.load_table(p)


@pytest.mark.parametrize("check, asked, limit", [("ge", 1, 1.001), ("le", 20, 19.999)])
def test_a_stricter_limit_needs_a_reason(tmp_path, check, asked, limit):
    p = tmp_path / "t.toml"
    p.write_text(ROW.format(check=check, asked=asked, limit=limit, reason=""))
    with pytest.raises(ValueError, match="without a reason"):
        spec.load_table(p)
    p.write_text(ROW.format(check=check, asked=asked, limit=limit, reason="margin for ageing"))
    assert spec.load_table(p)[0].limit == limit


def _row(check="ge", corners=("a", "b"), mc=()):
    return spec.Row("r", "fig", "u", check, 10, 10, "", tuple(corners), tuple(mc))


def test_not_measured_counts_as_failing():
    st, = spec.evaluate([_row()], [])
    assert not st.measured and not st.passed


def test_partially_measured_counts_as_failing():
    st, = spec.evaluate([_row()], [Figure("r", "a", 20.0)])
    assert st.missing == ["b"] and not st.passed and st.verdict == "not measured"


def test_a_failing_corner_fails_the_row_even_when_others_are_missing():
    st, = spec.evaluate([_row()], [Figure("r", "a", 5.0)])
    assert st.verdict == "fail"


def test_worst_corner_decides():
    figs = [Figure("r", "a", 20.0), Figure("r", "b", 9.0)]
    st, = spec.evaluate([_row()], figs)
    assert st.value == 9.0 and st.corner == "b" and not st.passed
    st, = spec.evaluate([_row("le")], figs)
    assert st.value == 20.0 and not st.passed


def test_mc_bound_is_required_and_checked():
    row = _row(corners=("a",), mc=("a",))
    st, = spec.evaluate([row], [Figure("r", "a", 20.0)])
    assert not st.measured
    st, = spec.evaluate([row], [Figure("r", "a", 20.0), Figure("r", "a", 8.0, kind="mc")])
    assert st.measured and not st.passed and "MC" in st.corner


def test_unbounded_figure():
    st, = spec.evaluate([_row("gt", ("a",))], [Figure("r", "a", math.inf)])
    assert st.passed


def test_cli_prints_every_row_with_its_limit(zalvo_cmd, tmp_path):
    out = subprocess.run(zalvo_cmd + ["--build", str(tmp_path), "spec"], capture_output=True,
                         text=True, check=True).stdout
    for rid, asked in REQUESTED.items():
        line = next(l for l in out.splitlines() if l.startswith(rid))
        assert "not measured" in line and f"{asked:g}" in line
    js = json.loads(subprocess.run(zalvo_cmd + ["--build", str(tmp_path), "spec", "--json"],
                                   capture_output=True, text=True, check=True).stdout)
    assert {r["id"] for r in js} == set(REQUESTED) and not any(r["passed"] for r in js)
    assert all(r["limit"] == r["requested"] == REQUESTED[r["id"]] for r in js)


def test_datasheet_margins_in_percent_of_the_limit(tmp_path):
    from zalvo import results
    from zalvo.description import Bank
    from zalvo.views.datasheet import _margins, margin_pct
    assert margin_pct("le", 18.0, 20.0) == pytest.approx(10.0)
    assert margin_pct("ge", 30.0, 15.0) == pytest.approx(100.0)
    assert margin_pct("le", 222.0, 50.0) == pytest.approx(-344.0)
    assert margin_pct("gt", 5.0, 0.0) is None
    # the 16x16's own march, and another variant's figure that must not reach its datasheet
    # (made up: a folder named so, which CI's report of measured figures leaves out)
    build = tmp_path / "synthetic"
    results.save("zalvo_sram_16x16_march_extracted",
                 [Figure("access_time", "ss_2.0V_125C", 18.4, "extracted")], build)
    results.save("zalvo_sram_64x32_march_extracted",
                 [Figure("access_time", "ss_2.0V_125C", 27.7, "extracted")], build)
    table = "\n".join(_margins(build, Bank()))
    assert "| access_time | 18.4 ns | <= 20 ns | 8.0 % | ss_2.0V_125C 16x16 (extracted) | pass |" \
        in table
    # each figure names the run that made it (results.save stamps it: command, date, commit)
    line = next(ln for ln in table.splitlines() if ln.startswith("| access_time |"))
    stamp = results.run_stamp()
    assert line.endswith(f"{stamp['date']}, commit {stamp['commit']} |") and "| `" in line, line
    assert "| bank_leakage | not measured |" in table


def test_a_run_is_named_without_machine_paths():
    from zalvo import results
    argv = ["/x/y/.venv/bin/zalvo", "--build", "/x/b", "bounce", "--words=8", "--netlist",
            "/x/y/bank.sp", "--build=/x/c"]
    assert results._command(argv) == "zalvo bounce --words=8 --netlist bank.sp"
    assert results._command(["/x/y/zalvo/benches/glitch.py", "--corners", "ci"]) == \
        "python -m zalvo.benches.glitch --corners ci"
    stamp = results.run_stamp()
    assert set(stamp) == {"command", "date", "commit"} and stamp["commit"]
