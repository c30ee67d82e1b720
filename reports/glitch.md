# WWL glitch: critical curves W(H) of the 8T cell

Written by `python -m zalvo.benches.glitch` (zalvo/benches/glitch.py); do not edit by hand.
Method: critical penetration curves W(H) of *Estudi de la influència de les interconnexions en el disseny microelectrònic* (Moll Echeto, UPC), chapter 8, section 8.1, with the cell as the memory element.
Runs: ci corners: `python -m zalvo.benches.glitch --corners ci`, 2026-12-18, commit 9eab678+changes

## Bench

- Schematic view of `zalvo_bitcell8t` (zalvo/description.py sizes), PSP models of the kit, corner sections of cornerMOShv.lib; ideal sources in the bench only.
- Pulse on WWL: trapezoid, rise = fall = 100 ps (0-100 %), W = width at half amplitude (flat top + 100 ps), W from 0.1 ns to 2000 ns; verdict = sign of Q - QB 30 ns after the pulse.
- Bitlines: `idle` = both at VDD (precharge level); `write` = the bitline on the side that helps the flip at 0 V, the other at VDD (what a neighbouring write leaves).
- Search: k-section of log W with 7 probes per bracket per round, stop at hi - lo <= max(5% of lo, 20 ps). `w_lo` = widest pulse seen not to flip, `w_hi` = narrowest seen to flip; tables give w_lo (conservative).
- Asymptote: WWL ramped 0 -> VDD in 10 us; the WWL level where Q - QB changes sign (a 100 us ramp moved it by 2 mV at TT 3.3 V 27 C).
- H points: asymptote + (-1, 0.3, 1, 3, 7, 15, 30, 50, 75, 100) % of (VDD - asymptote), plus 0.5 VDD; the point below the asymptote checks it with pulses up to W_max.

## CI corners: asymptotes and figures

| corner | asymptote q1/q0 write (V) | (%VDD) | idle bitlines | W at 0.5 VDD, worst (ns) | W at VDD, write q1 / q0 (ns) |
|---|---|---|---|---|---|
| tt_3.3V_27C | 2.052 / 2.052 | 62.2 / 62.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.29541 / 0.34485 |
| ss_2.0V_125C | 1.382 / 1.382 | 69.1 / 69.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.78135 / 0.93251 |
| ff_3.6V_-40C | 2.163 / 2.163 | 60.1 / 60.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.19843 / 0.22658 |
| ff_3.6V_125C | 2.169 / 2.169 | 60.2 / 60.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.33731 / 0.39376 |

Curves: `reports/glitch_wh.png`; all points: `reports/glitch_ci.csv` (columns w_lo_ns, w_hi_ns bracket the boundary; status no_flip = W_max did not flip).

### W(H) at the CI corners, write-condition bitlines (w_lo, ns)

| corner | condition | H (V): w_lo (ns) |
|---|---|---|
| tt_3.3V_27C | q1_write | 1.650: inf, 2.040: inf, 2.056: 8.6957, 2.065: 5.4663, 2.090: 3.2157, 2.139: 1.9341, 2.239: 1.2158, 2.426: 0.74756, 2.676: 0.51338, 2.988: 0.37673, 3.300: 0.29541 |
| tt_3.3V_27C | q0_write | 1.650: inf, 2.040: inf, 2.056: 10.378, 2.065: 6.5237, 2.090: 3.7539, 2.139: 2.2577, 2.239: 1.3882, 2.426: 0.87267, 2.676: 0.5993, 2.988: 0.43978, 3.300: 0.34485 |
| ss_2.0V_125C | q1_write | 1.000: inf, 1.376: inf, 1.384: 18.85, 1.389: 13.531, 1.401: 8.6957, 1.426: 5.4663, 1.475: 3.4362, 1.568: 2.1129, 1.691: 1.4193, 1.846: 1.0187, 2.000: 0.78135 |
| ss_2.0V_125C | q0_write | 1.000: inf, 1.376: inf, 1.384: 22.005, 1.389: 16.148, 1.401: 10.151, 1.426: 6.3811, 1.475: 4.0113, 1.568: 2.5216, 1.691: 1.6938, 1.846: 1.2158, 2.000: 0.93251 |
| ff_3.6V_-40C | q1_write | 1.800: inf, 2.148: inf, 2.167: 5.9717, 2.177: 3.5916, 2.206: 2.0667, 2.263: 1.243, 2.378: 0.76427, 2.594: 0.48044, 2.881: 0.32993, 3.241: 0.24753, 3.600: 0.19843 |
| ff_3.6V_-40C | q0_write | 1.800: inf, 2.148: inf, 2.167: 7.1269, 2.177: 4.1926, 2.206: 2.4125, 2.263: 1.451, 2.378: 0.87267, 2.594: 0.54858, 2.881: 0.38515, 3.241: 0.28263, 3.600: 0.22658 |
| ff_3.6V_125C | q1_write | 1.800: inf, 2.155: inf, 2.173: 10.151, 2.183: 6.5237, 2.212: 3.8378, 2.269: 2.3598, 2.384: 1.451, 2.598: 0.89218, 2.885: 0.61269, 3.242: 0.43978, 3.600: 0.33731 |
| ff_3.6V_125C | q0_write | 1.800: inf, 2.155: inf, 2.173: 11.85, 2.183: 7.6155, 2.212: 4.4801, 2.269: 2.7547, 2.384: 1.6568, 2.598: 1.0415, 2.885: 0.71523, 3.242: 0.50216, 3.600: 0.39376 |

## Hold-time answer: the largest WWL glitch the row drivers may leave on an unselected row

Over the four CI corners, both stored values and both bitline conditions:

- Any width is safe below the lowest asymptote: **60.1 % of VDD** (2.163 V at ff_3.6V_-40C, q0_write); in volts the lowest is **1.382 V** at ss_2.0V_125C (69.1 % of its VDD).
- Above it, the envelope of the shortest flipping width (w_lo, lowest over corners; log-W interpolated between measured H points):

| H / VDD | shortest width that may flip (ns) | corner, condition |
|---|---|---|
| 0.50 | none flips | - |
| 0.60 | none flips | - |
| 0.65 | 0.89833 | ff_3.6V_-40C, q1_write |
| 0.70 | 0.56317 | ff_3.6V_-40C, q1_write |
| 0.75 | 0.41819 | ff_3.6V_-40C, q1_write |
| 0.80 | 0.33055 | ff_3.6V_-40C, q1_write |
| 0.90 | 0.24767 | ff_3.6V_-40C, q1_write |
| 1.00 | 0.19843 | ff_3.6V_-40C, q1_write |

Envelope for the row drivers: a glitch on an unselected WWL is safe at any width while it stays below 60.1 % of VDD (and below 1.382 V in absolute terms). Above that the width budget is short: a glitch reaching VDD flips the worst cell from 0.19843 ns on (ff_3.6V_-40C), which is about two 100 ps edges, so no useful width can be granted above the asymptote. Requirement derived for the row drivers: unselected WWL below 50 % of VDD at any width (the wwl_glitch row), which keeps 10.1 % of VDD of margin to the lowest asymptote. Idle bitlines (both at VDD) did not flip at any corner run, neither on the DC ramp nor with pulses up to W_max at 0.5 VDD and VDD: the envelope is set by rows whose bitlines a neighbouring write has pulled to 0 V.

Run times (shared 8-core machine, other jobs running): ci corners 29 s with ZALVO_JOBS=4
