# WWL glitch: critical curves W(H) of the 8T cell

Written by `python -m zalvo.benches.glitch` (zalvo/benches/glitch.py); do not edit by hand.
Method: critical penetration curves, second reference document (`/work/shared/reference/INDEX.md`, row "glitch amplitude H and width W ...": 001_9bc34646959193c8.txt, chapter 8, section 8.1), with the cell as the memory element.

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

## Full PVT grid (45 corners, `make glitch`)

| corner | asymptote q1/q0 write (V) | (%VDD) | idle bitlines | W at 0.5 VDD, worst (ns) | W at VDD, write q1 / q0 (ns) |
|---|---|---|---|---|---|
| tt_2.0V_-40C | 1.447 / 1.447 | 72.3 / 72.3 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.45966 / 0.53659 |
| tt_2.0V_27C | 1.410 / 1.410 | 70.5 / 70.5 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.56084 / 0.6547 |
| tt_2.0V_125C | 1.367 / 1.369 | 68.4 / 68.4 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.73122 / 0.87267 |
| tt_3.3V_-40C | 2.057 / 2.060 | 62.3 / 62.4 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.23164 / 0.27041 |
| tt_3.3V_27C | 2.052 / 2.052 | 62.2 / 62.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.29541 / 0.34485 |
| tt_3.3V_125C | 2.045 / 2.045 | 62.0 / 62.0 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.40256 / 0.45966 |
| tt_3.6V_-40C | 2.187 / 2.188 | 60.8 / 60.8 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.21204 / 0.24211 |
| tt_3.6V_27C | 2.190 / 2.192 | 60.8 / 60.9 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.27041 / 0.31566 |
| tt_3.6V_125C | 2.194 / 2.194 | 60.9 / 60.9 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.36849 / 0.42076 |
| ss_2.0V_-40C | 1.462 / 1.462 | 73.1 / 73.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.50216 / 0.58619 |
| ss_2.0V_27C | 1.424 / 1.424 | 71.2 / 71.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.61269 / 0.71523 |
| ss_2.0V_125C | 1.382 / 1.382 | 69.1 / 69.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.78135 / 0.93251 |
| ss_3.3V_-40C | 2.067 / 2.067 | 62.6 / 62.6 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.25306 / 0.28895 |
| ss_3.3V_27C | 2.062 / 2.062 | 62.5 / 62.5 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.32272 / 0.36849 |
| ss_3.3V_125C | 2.054 / 2.054 | 62.2 / 62.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.43016 / 0.49118 |
| ss_3.6V_-40C | 2.192 / 2.190 | 60.9 / 60.8 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.23164 / 0.2645 |
| ss_3.6V_27C | 2.197 / 2.197 | 61.0 / 61.0 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.29541 / 0.33731 |
| ss_3.6V_125C | 2.202 / 2.202 | 61.2 / 61.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.39376 / 0.44961 |
| ff_2.0V_-40C | 1.427 / 1.427 | 71.4 / 71.4 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.41156 / 0.48044 |
| ff_2.0V_27C | 1.389 / 1.391 | 69.5 / 69.5 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.51338 / 0.5993 |
| ff_2.0V_125C | 1.347 / 1.347 | 67.3 / 67.3 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.66934 / 0.79882 |
| ff_3.3V_-40C | 2.034 / 2.034 | 61.6 / 61.6 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.21678 / 0.24753 |
| ff_3.3V_27C | 2.029 / 2.029 | 61.5 / 61.5 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.27645 / 0.31566 |
| ff_3.3V_125C | 2.018 / 2.020 | 61.1 / 61.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.36849 / 0.43016 |
| ff_3.6V_-40C | 2.163 / 2.163 | 60.1 / 60.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.19843 / 0.22658 |
| ff_3.6V_27C | 2.168 / 2.169 | 60.2 / 60.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.24753 / 0.28895 |
| ff_3.6V_125C | 2.169 / 2.169 | 60.2 / 60.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.33731 / 0.39376 |
| sf_2.0V_-40C | 1.499 / 1.499 | 74.9 / 74.9 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.48044 / 0.57338 |
| sf_2.0V_27C | 1.459 / 1.461 | 72.9 / 73.0 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.5993 / 0.69959 |
| sf_2.0V_125C | 1.419 / 1.419 | 70.9 / 70.9 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.78135 / 0.91212 |
| sf_3.3V_-40C | 2.134 / 2.134 | 64.7 / 64.7 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.24753 / 0.28263 |
| sf_3.3V_27C | 2.126 / 2.126 | 64.4 / 64.4 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.30876 / 0.36044 |
| sf_3.3V_125C | 2.118 / 2.119 | 64.2 / 64.2 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.42076 / 0.48044 |
| sf_3.6V_-40C | 2.268 / 2.268 | 63.0 / 63.0 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.22162 / 0.25871 |
| sf_3.6V_27C | 2.272 / 2.272 | 63.1 / 63.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.28263 / 0.32993 |
| sf_3.6V_125C | 2.273 / 2.273 | 63.1 / 63.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.38515 / 0.44961 |
| fs_2.0V_-40C | 1.394 / 1.394 | 69.7 / 69.7 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.43016 / 0.50216 |
| fs_2.0V_27C | 1.356 / 1.356 | 67.8 / 67.8 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.52485 / 0.61269 |
| fs_2.0V_125C | 1.315 / 1.315 | 65.7 / 65.7 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.6843 / 0.81668 |
| fs_3.3V_-40C | 1.982 / 1.983 | 60.1 / 60.1 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.22162 / 0.25306 |
| fs_3.3V_27C | 1.977 / 1.978 | 59.9 / 59.9 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.28263 / 0.32272 |
| fs_3.3V_125C | 1.970 / 1.970 | 59.7 / 59.7 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.38515 / 0.43978 |
| fs_3.6V_-40C | 2.102 / 2.104 | 58.4 / 58.4 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.20287 / 0.23164 |
| fs_3.6V_27C | 2.107 / 2.107 | 58.5 / 58.5 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.25871 / 0.29541 |
| fs_3.6V_125C | 2.113 / 2.113 | 58.7 / 58.7 | no flip at DC VDD | inf (no flip up to 2000 ns) | 0.35256 / 0.40256 |

## Hold-time answer: the largest WWL glitch the row drivers may leave on an unselected row

Over all 45 PVT corners, both stored values and both bitline conditions:

- Any width is safe below the lowest asymptote: **58.4 % of VDD** (2.102 V at fs_3.6V_-40C, q1_write); in volts the lowest is **1.315 V** at fs_2.0V_125C (65.7 % of its VDD).
- Above it, the envelope of the shortest flipping width (w_lo, lowest over corners; log-W interpolated between measured H points):

| H / VDD | shortest width that may flip (ns) | corner, condition |
|---|---|---|
| 0.50 | none flips | - |
| 0.60 | 1.9359 | fs_3.6V_-40C, q1_write |
| 0.65 | 0.77771 | fs_3.6V_-40C, q1_write |
| 0.70 | 0.53613 | fs_3.6V_-40C, q1_write |
| 0.75 | 0.41689 | fs_3.6V_-40C, q1_write |
| 0.80 | 0.33055 | ff_3.6V_-40C, q1_write |
| 0.90 | 0.24767 | ff_3.6V_-40C, q1_write |
| 1.00 | 0.19843 | ff_3.6V_-40C, q1_write |

Envelope for the row drivers: a glitch on an unselected WWL is safe at any width while it stays below 58.4 % of VDD (and below 1.315 V in absolute terms). Above that the width budget is short: a glitch reaching VDD flips the worst cell from 0.19843 ns on (ff_3.6V_-40C), which is about two 100 ps edges, so no useful width can be granted above the asymptote. Requirement derived for the row drivers: unselected WWL below 50 % of VDD at any width (the wwl_glitch row), which keeps 8.4 % of VDD of margin to the lowest asymptote. Idle bitlines (both at VDD) did not flip at any corner run, neither on the DC ramp nor with pulses up to W_max at 0.5 VDD and VDD: the envelope is set by rows whose bitlines a neighbouring write has pulled to 0 V.

Run times (shared 8-core machine, other jobs running): ci corners 80 s with ZALVO_JOBS=8, grid corners 1661 s with ZALVO_JOBS=4
