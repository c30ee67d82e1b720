"""Supply-bounce hand analysis, checked on the reference document's worked example
(../shared/reference/INDEX.md: dI/dt noise of output drivers, worked example)."""
import pytest

from zalvo.hand import bounce


def test_worked_example():
    didt, one, sixteen = bounce.worked_example()
    assert didt == pytest.approx(40e6)          # 40 A/us
    assert one == pytest.approx(40e-3)          # 40 mV on 1 nH
    assert sixteen == pytest.approx(640e-3)     # 16 drivers in phase


def test_triangle_pulse_carries_the_charge():
    c, v, t = 50e-12, 5.0, 5e-9
    assert bounce.peak_current(c, v, t) * t / 2 == pytest.approx(c * v)


@pytest.mark.parametrize("groups,skew,expected", [
    (1, 0.0, 16),        # no stagger
    (4, 0.0, 16),        # groups without skew still switch together
    (4, 1e-9, 4),        # skew >= t/2: one group on each slope
    (4, 0.5e-9, 8),      # skew of t/4: two groups overlap
    (16, 10e-9, 1),
])
def test_stagger(groups, skew, expected):
    assert bounce.in_phase(16, groups, skew, 2e-9) == expected


def test_stagger_groups_must_divide():
    with pytest.raises(ValueError):
        bounce.in_phase(16, 3, 1e-9, 2e-9)


def test_case_scales_with_groups():
    base = dict(bits=16, c_bitline=100e-15, vdd=3.6, t_edge=1e-9, l_supply=2e-9)
    flat = bounce.BounceCase(**base)
    stag = bounce.BounceCase(**base, groups=4, skew=1e-9)
    assert stag.bounce == pytest.approx(flat.bounce / 4)
