# NL runs above the reference chain in the frames bench (open)

frames_post prints nl_err_mv, the largest distance of NL(1) to NL(4) from the
reference chain started at the measured NL0 and fed with the measured E. The
row allows 0.5 mV at every corner far-field and at typical near-field.

The first cut read 2.14 mV at typical and 4.11 mV at slow_cold, from leakage
on the held NL node. With the reworked core every corner read about 4 mV, NL
falling about 60 uV/ms through every hold while the core's own benches saw it
rise about 5 uV/ms. Zero-volt probes in a 34 ms cut of the frames deck put
0.22 pA through the idle INIT link device, ngspice's gmin (1e-12 S) times the
0.217 V on NL. With gmin = 1e-15 the same cut gave +4.0 uV/ms, the link device
1.5 fA and the buffer gate 0.04 pA the other way, as in the core benches.

## Fix

The frames and range_change decks set gmin = 1e-15. Runs of `signoff sim
signoff/rolvad.toml frames` on the schematic netlists, NL in mV above VREF:

| Corner, range | Deck | NL0 | NL1 | NL2 | NL3 | NL4 | nl_err_mv |
|---|---|---|---|---|---|---|---|
| typ, far | default gmin (make test of rev 2464012) | | | | | | 4.04 |
| typ, far | operating point, trtol 1 | 15.87 | 16.02 | 17.08 | 18.15 | 18.25 | 0.784 |
| typ, far | uic, xtrtol 7 | 15.88 | 16.03 | 17.09 | 18.15 | 18.26 | 0.783 |
| typ, near | uic, xtrtol 7 | 15.53 | 15.68 | 16.74 | 17.80 | 17.89 | 0.784 |
| slow_cold, far | uic, xtrtol 7 | 20.49 | 20.51 | 21.89 | 23.28 | 23.26 | 0.532 |
| fast_hot, far | uic, trtol 1 (the decks now) | 13.99 | 14.24 | 15.18 | 16.12 | 16.32 | 1.101 |

Every run gives the flags 0, 1, 1, 0, with no flag or pattern error, and
p_uw 0.850 at typ far-field. The deck settings are those of "Whole-circuit
benches over their run time"; at typ the two settings agree within 20 uV.

## What remains

The error left is the core's own error of a frame, the figure that the
silence bench holds to 15 uV. Each frame's new error, taken as its distance
from the reference less beta times the distance it started with, in mV:

| Corner, range | Frame 1 (code 0.95) | Frame 2 (0.995) | Frame 3 (0.995) | Frame 4 (0.95) | silence, 0.95 / 0.995 |
|---|---|---|---|---|---|
| typ, far | +0.285 | +0.120 | +0.123 | +0.286 | +0.293 / +0.106 |
| typ, near | +0.285 | +0.120 | +0.121 | +0.287 | as above |
| slow_cold, far | +0.202 | +0.070 | +0.075 | +0.204 | +0.196 (worst code) |
| fast_hot, far | +0.371 | +0.199 | +0.200 | +0.375 | no nominal figure; +0.337 and +0.524 in two mismatch samples |

The frames and silence benches agree to about 10 uV a frame, although the
burst frames share 190 mV of E into NL and the silence bench none, so the
error does not depend on E - NL. It is the buffer input gate current and the
channel charge of the selected units' switches, ten units at code 0.95 and
one at 0.995 (see "NL error per frame"). Four frames at these errors add up
to 0.5 to 1.1 mV, so the rows stay open until the core meets its own
nl_error row; a core within 15 uV a frame would read about 0.05 mV here.

| Attempt | Change | nl_err_mv |
|---|---|---|
| 1 | gmin = 1e-15 in the deck | 4.04 to 0.784 (typ, far) |
| 2 | trtol 7 for the XSPICE devices and a start from 0 V | 0.783 (typ, far); every E and NL within 20 uV of attempt 1, so the step control leaves nothing |
| 3 | The decks at slow_cold, fast_hot and near-field | 0.532, 1.101 and 0.784; each frame's error matches the silence bench at that corner |
