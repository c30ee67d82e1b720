"""Static noise margin from butterfly curves (Seevinck's rotated-axes method)."""
from __future__ import annotations

import numpy as np


def lobes(vin, out_a, out_b, points: int = 2001) -> tuple[float, float]:
    """Side of the largest square in each lobe of the butterfly, in volts.

    Curve A is y = out_a(x); curve B is mirrored, x = out_b(y). In axes rotated by 45 degrees,
    u = (x - y)/sqrt2 and w = (x + y)/sqrt2, both curves are single-valued in u; the largest square
    in a lobe has its diagonal along w, so its side is the largest |w_A - w_B| over the lobe / sqrt2.
    A cell whose curves cross once (monostable) has no lobes: both sides are 0.
    """
    x = np.asarray(vin, float)
    a = np.asarray(out_a, float)
    b = np.asarray(out_b, float)
    if not bistable(x, a, b):
        return 0.0, 0.0
    s2 = np.sqrt(2.0)
    ua, wa = (x - a) / s2, (x + a) / s2      # points (x, a(x))
    ub, wb = (b - x) / s2, (b + x) / s2      # points (b(y), y)
    oa, ob = np.argsort(ua), np.argsort(ub)
    lo = max(ua.min(), ub.min())
    hi = min(ua.max(), ub.max())
    u = np.linspace(lo, hi, points)
    d = np.interp(u, ua[oa], wa[oa]) - np.interp(u, ub[ob], wb[ob])
    return max(d.max(), 0.0) / s2, max(-d.min(), 0.0) / s2


def smaller_lobe(sides: tuple[float, float]) -> float:
    """Hold SNM from the two lobes' squares: the smaller (the cell flips through its weaker
    lobe)."""
    return min(sides)


def hold_snm(vin, out_a, out_b) -> float:
    """Hold SNM: the smaller of the two lobes' squares (V)."""
    return smaller_lobe(lobes(vin, out_a, out_b))


def bistable(vin, out_a, out_b, points: int = 4001) -> bool:
    """Whether the loop of the two inverters has a metastable point, i.e. two stable states.

    Crossings of the curves solve g(x) = b(a(x)) - x = 0. With falling transfer curves b(a(x))
    rises; a stable state is a crossing where g falls through 0 (loop gain < 1) and the metastable
    point one where g rises through 0 (loop gain > 1). A rising crossing exists only if the cell is
    bistable; a monostable cell crosses once, falling.
    """
    x = np.asarray(vin, float)
    a = np.asarray(out_a, float)
    b = np.asarray(out_b, float)
    xs = np.linspace(x.min(), x.max(), points)
    g = np.interp(np.interp(xs, x, a), x, b) - xs
    s = np.sign(g[np.abs(g) > 1e-9 * max(x.max(), 1e-3)])
    return bool(np.any(np.diff(s) > 0))
