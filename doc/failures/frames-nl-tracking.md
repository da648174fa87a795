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
signoff/rolvad.toml frames`, far-field unless marked, on the schematic
netlists (NL and its error in mV above VREF):

| Corner | NL0 | NL1 | NL2 | NL3 | NL4 | NL4 - reference | nl_err_mv |
|---|---|---|---|---|---|---|---|
| typ, default gmin (rev 2464012) | | | | | | | 4.04 |
| typ | 15.88 | 16.03 | 17.09 | 18.15 | 18.26 | +0.78 | 0.783 |
| slow_cold | 20.49 | 20.51 | 21.89 | 23.28 | 23.26 | +0.53 | 0.532 |

Flags and pattern are right at every corner run (0 errors).

## What remains

The error left is the core's own error of a frame, the figure that the
silence bench holds to 15 uV. Taking each frame's new error as its distance
from the reference less beta times the distance it started with:

| Corner | Frame 1 (code 0.95) | Frame 2 (0.995) | Frame 3 (0.995) | Frame 4 (0.95) | silence at 0.95 / 0.995 |
|---|---|---|---|---|---|
| typ | +0.284 | +0.120 | +0.123 | +0.286 mV | +0.293 / +0.106 mV |
| slow_cold | +0.202 | +0.070 | +0.075 | +0.204 mV | +0.196 mV (worst code) |

The frames bench and the silence bench agree to about 10 uV a frame, although
the burst frames share 190 mV of E into NL where the silence bench shares
none, so the error does not depend on E - NL. It is the buffer input gate
current and the channel charge of the ten selected units' switches (about
20 uV each, see "NL error per frame"). Four frames at these errors add up to
0.5 to 0.8 mV, so the rows stay open until the core meets its own nl_error row
(a core at 15 uV a frame would read about 0.05 mV here).

| Attempt | Change | nl_err_mv (typ, far-field) |
|---|---|---|
| 1 | gmin = 1e-15 in the deck | 4.04 to 0.784 |
| 2 | trtol 7 for the XSPICE devices and a start from 0 V instead of the fallback operating point | 0.783; every E and NL within 20 uV of attempt 1 |
| 3 | The same decks at slow_cold | 0.532; each frame's error again matches the silence bench |
