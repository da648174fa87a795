# Crossings of the ranges

The three corners of the sign-off put slow devices with the low supply and
the cold end, and fast devices with the high supply and the hot end. The
specification also allows the crossings between them, which `make crossings`
runs through `benches/crossings.toml` (the sign-off configuration with six
more corners). Each block's shortest bench is run once at each crossing, on
the schematic netlists. These runs are outside CI.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| slow_hot | ss | 1.08 V | 70 C | wcs |
| fast_hot_low | ff | 1.08 V | 70 C | bcs |
| fast_cold | ff | 1.32 V | 0 C | bcs |
| slow_bcs | ss | 1.08 V | 0 C | bcs |
| fast_wcs | ff | 1.32 V | 70 C | wcs |

## PGA and integrator

`pga_ac` and `int_ac`, both ranges. Every row holds at every crossing.

| Corner | pga pm near / far (deg) | cm pm near / far (deg) | f_hp near / far (Hz) | f_lp near / far (Hz) | int pm near / far (deg) |
|---|---|---|---|---|---|
| slow_cold_high | 106.5 / 106.8 | 95.5 / 96.5 | 147 / 145 | 6298 / 6282 | 91.4 / 88.4 |
| slow_hot | 93.2 / 93.3 | 87.9 / 88.8 | 154 / 151 | 5419 / 5408 | 91.6 / 88.5 |
| fast_hot_low | 83.1 / 83.2 | 79.6 / 80.7 | 268 / 270 | 7800 / 7769 | 91.5 / 87.7 |
| fast_cold | 94.2 / 94.4 | 86.7 / 88.3 | 204 / 209 | 8330 / 8310 | 91.2 / 87.3 |
| slow_bcs | 106.1 / 106.3 | 95.6 / 96.8 | 178 / 175 | 7189 / 7161 | 91.4 / 87.7 |
| fast_wcs | 81.8 / 81.9 | 79.6 / 80.6 | 224 / 226 | 7208 / 7171 | 91.5 / 88.4 |

The low-pass edge comes closest to its limit at fast_cold (8330 Hz against
8840 Hz), where the fast devices and the low capacitance of the bcs passives
add up.

## Energy path

`energy_steps`, both ranges. E in mV at full scale and with zero input.

| Corner | e_ratio near | e_ratio far | e_zero near / far (mV) | e_fs near / far (mV) |
|---|---|---|---|---|
| slow_cold_high | 3.80 to 4.35 | 3.92 to 4.22 | +0.56 / +0.24 | 516 / 498 |
| slow_hot | 4.01 to 4.26 | 3.94 to 4.16 | +0.00 / +0.13 | 320 / 322 |
| fast_hot_low | 4.28 to **8.31** | 3.33 to 4.06 | **-2.81** / +1.25 | 321 / 286 |
| fast_cold | 4.03 to 4.25 | 3.95 to 4.18 | -0.01 / +0.15 | 423 / 419 |
| slow_bcs | 3.85 to 4.34 | 3.96 to 4.22 | +0.54 / +0.20 | 638 / 617 |
| fast_wcs | **-19.0** to 5.27 | 3.76 to 4.11 | **-4.64** / +0.33 | 270 / 241 |

The near-field energy path fails at both fast and hot crossings, as it does at
fast_hot: about 3.5 pA reach the integrator's summing node against the
0.2 pA budget, which the near-field E scale cannot absorb. It is the open row
e_zero of `signoff/pending` (crossings_energy there); no new case is added as
a row, because fast_hot already fails for the same cause. Slow devices with
bcs passives give the largest E at full scale (638 mV, 0.84 V absolute),
inside the core's input range.

## Decision core and start-up

`nlbuf_ac` and `beta` at the six crossings.

| Corner | nlbuf pm (deg) | 1 - beta error at 0.95 (%) | at 0.995 (%) | NL droop over a hold (uV) |
|---|---|---|---|---|
| slow_cold_high | 84.9 | 3.7 | 5.7 | +29 |
| slow_hot | 85.2 | 1.9 | 5.0 | +25 |
| fast_hot_low | 83.6 | 2.2 | **34.8** | -266 |
| fast_cold | 83.4 | 3.1 | 17.9 | +182 |
| slow_bcs | 84.1 | 3.1 | 6.7 | +33 |
| fast_wcs | 84.5 | 3.6 | **27.2** | -206 |

Code 0.995 fails at both fast and hot crossings as it does at fast_hot, and
fast_cold comes within 2 % of its limit: with fast devices NL leaks a few
hundred microvolts over the hold (its sign follows temperature), against a
step of about 1.5 mV. This is the open row beta_0995 of `signoff/pending`.

`startup` (power-up from 0 V with RSTN low, inputs at 0 V) settles in 0.26 to
0.40 ms at every crossing (slowest 0.40 ms at slow_cold_high, the PGA common
mode), well within the 5 ms row.

All six benches were run once, on the revision that the README's figures come
from; `startup_high`, `floor`, `silence` and the whole-circuit benches were
not run at the crossings.