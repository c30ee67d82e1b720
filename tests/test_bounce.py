"""Supply-bounce hand analysis, checked on the worked example of
*Técnicas de reducción del ruido de conmutación en circuitos integrados CMOS* (González Jiménez, UPC), section 7.1 (dI/dt noise of output drivers)."""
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


def test_triangle_pulse_slope_is_current_squared_over_charge():
    c, v, i = 60e-15, 3.6, 1.33e-3
    t, didt = bounce.triangle(c, v, i)
    assert t == pytest.approx(2 * c * v / i)
    assert didt == pytest.approx(bounce.di_dt(c, v, t))
    # half the drive into the same load: a quarter of the slope (the stepped DOUT driver)
    assert bounce.triangle(c, v, i / 2)[1] == pytest.approx(didt / 4)


def test_on_chip_capacitance_from_the_ringing():
    c = bounce.c_from_ringing(1.55e9, 2e-9)
    assert c == pytest.approx(5.27e-12, rel=0.01)
    assert bounce.lc_period(2e-9, c) == pytest.approx(1 / 1.55e9)


def test_bank_cases_grow_with_bits_and_shrink_with_words():
    r16 = {k.name: k for k in bounce.bank_cases(16, 16)}
    r32 = {k.name: k for k in bounce.bank_cases(16, 32)}
    r64 = {k.name: k for k in bounce.bank_cases(64, 16)}
    for name in r16:
        assert r32[name].bounce == pytest.approx(2 * r16[name].bounce)
    assert r64["write, bitline restore"].bounce < r16["write, bitline restore"].bounce
    assert r64["read, DOUT fall, in phase"].bounce == pytest.approx(r16["read, DOUT fall, in phase"].bounce)
    # the stepped driver's first half: a quarter of the in-phase slope
    assert r16["read, DOUT fall, stepped"].bounce == pytest.approx(r16["read, DOUT fall, in phase"].bounce / 4)
