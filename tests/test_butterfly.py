"""SNM arithmetic on curves whose answer is known by hand."""
import numpy as np
import pytest

from zalvo.benches.butterfly import bistable, hold_snm, lobes


def ideal(vdd, vm, n=2001):
    x = np.linspace(0, vdd, n)
    return x, np.where(x < vm, vdd, 0.0)


def test_ideal_symmetric_inverters():
    # Step inverters switching at VDD/2: each lobe holds a square of side VDD/2.
    x, a = ideal(2.0, 1.0)
    assert hold_snm(x, a, a) == pytest.approx(1.0, abs=0.01)


def test_skewed_trip_point_limits_one_lobe():
    # Both inverters switch at 0.3 VDD: each lobe is a 0.3 x 0.7 VDD rectangle, so the largest
    # square in either has side 0.3 VDD.
    x, a = ideal(1.0, 0.3)
    lo, hi = sorted(lobes(x, a, a))
    assert lo == pytest.approx(0.3, abs=0.01)
    assert hold_snm(x, a, a) == pytest.approx(0.3, abs=0.01)


def test_monostable_has_no_margin():
    # Gain below one: the curves cross once.
    x = np.linspace(0, 0.1, 201)
    a = 0.1 - 0.3 * x
    assert not bistable(x, a, a)
    assert hold_snm(x, a, a) == 0.0


def test_linear_high_gain_inverters():
    # Piecewise-linear inverters of gain -4 around VDD/2: the transition region eats into the
    # square, so the margin is positive and below the ideal VDD/2.
    vdd = 1.0
    x = np.linspace(0, vdd, 4001)
    a = np.clip(vdd / 2 - 4 * (x - vdd / 2), 0, vdd)
    snm = hold_snm(x, a, a)
    assert 0.2 < snm < 0.5
