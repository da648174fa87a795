# Whole-circuit benches over their run time (open)

frames (84.8 ms) took 990 to 1415 s a corner and range_change (148.8 ms)
about 1530 s a run in CI, against a budget of 8 minutes a corner for frames.
A 24 ms cut of the frames deck (typ, far-field, gmin = 1e-15) run alone with
ngspice's statistics showed where the time goes:

| Part | Figure |
|---|---|
| Operating point | 52 s: ngspice solves two, each through failed gmin stepping, failed source stepping and the transient fallback |
| Transient | 10780 accepted and 1192 rejected points, 3.6 Newton iterations a point |
| Device evaluation | 90 % of the transient, about 7 ms an iteration for 656 PSP transistors |
| Median step | 2 us; the 10 us maximum step never binds |
| Sequencer edges | about 15 points per clock edge, 6 % of the points |

The step is set by the truncation error, which ngspice tightens by cutting
trtol to 1 whenever XSPICE devices are present, and by the stimulus. Each
corner of the PWL noise, one every 20 us, is a breakpoint after which ngspice
restarts at first order with a 2 us step.

## Trials

A 10 ms cut of the same deck (power-up and the first 5.5 ms of the INIT
frame), on a shared machine, against the old settings:

| Settings | Accepted points | Iterations | Run | E at 10 ms |
|---|---|---|---|---|
| old: operating point, trtol 1 | 4111 | 15011 | 139 s | reference |
| xtrtol = 7 | 3245 | 10456 | 108 s | +0.4 uV |
| stimulus as a B-source pwl, so no breakpoints | 2993 | 12835 | 122 s | -3.2 uV |
| both | 1799 | 6445 | 88 s | -61 uV |
| both, maximum step 5 us | 2597 | 8127 | 97 s | -27 uV |
| xtrtol = 7, start from 0 V (uic) | 3251 | 10195 | 75 s | +0.9 uV |
| as above, abstol = 1e-13 | 3255 | 8334 | 58 s | -11.5 uV |

Each run but the last two includes the 58 s operating point. Without
breakpoints the steps cross the stimulus corners and E falls by 0.5 to 1 %,
and a looser abstol moves E too (the default of 1e-12 stops slow_cold after
the ramp), so neither is used.

## Fix

Both decks now start from 0 V with uic. Every source ramps from 0 V with the
supply, because uic with the reference and the pins already up stops at the
first time point. This removes the operating point, about a minute a run.

xtrtol = 7 was in the decks for one revision and cut the run by 20 to 25 %
with E and NL within 20 uV, but the fast_hot frames run then stopped with
"timestep too small" at 83.0 ms, the compare-1 edge of frame 4, with gmin at
1e-15 and at 1e-12 alike. With trtol left at 1 the same deck runs through, so
the decks keep it:

| Bench, corner | Settings | Run | Result |
|---|---|---|---|
| frames, typ, far | operating point, trtol 1 | 1024 s | nl_err_mv 0.7837 |
| frames, typ, far | uic, xtrtol 7 | 835 s | nl_err_mv 0.7831, E within 20 uV |
| frames, slow_cold, far | uic, xtrtol 7 | 850 s | ran through |
| frames, fast_hot, far | uic, xtrtol 7 | 834 s to the stop | timestep too small at 83.0 ms |
| frames, fast_hot, far | uic, xtrtol 7, gmin 1e-12 | 829 s to the stop | the same stop |
| frames, fast_hot, far | uic, trtol 1 (the decks now) | 1181 s | ran through |
| range_change, typ, incm = 0 | operating point, trtol 1 | 1514 s | 0 errors |
| range_change, typ, incm = 0 | uic, xtrtol 7 | 1180 s | 0 errors, E within 20 uV |
| range_change, slow_cold, both levels | uic, trtol 1 (make range-corners) | 1862 and 1871 s | 0 errors |
| range_change, fast_hot, both levels | uic, trtol 1 (make range-corners) | 1418 and 1159 s | 0 errors |

Every run had gmin = 1e-15 unless marked and ran two at a time on a shared
machine. The budget of 8 minutes a corner is not met: a frames run still
takes about 16 to 20 minutes and a range_change run 19 to 31. What is left is
device evaluation and the step that the stimulus breakpoints and trtol 1 set.
The next step is to find what stops the compare edge at trtol 7 (the sampled
node e at the compare and share edges also stops the threshold bench, see
"One threshold sample stops at the share edge"), so that trtol 7 can return.

## Breakpoint-free noise

The noise and bursts of both decks are now a B source: the same 120 tones of
the same seeds as a sum of sines in time, and the bursts with their
raised-cosine edges as an expression. A B source sets no breakpoints, and
its smooth waveform leaves the step to the truncation error of the circuit.
Its level is 3.22 mV rms against 3.17 mV for the pwl, which lost some of the
upper tones to linear interpolation at 20 us. Runs with `/usr/bin/time` of
`signoff sim` at typ, one at a time beside one other job:

| Bench | Before (revision bf01dc8) | After | Rows |
|---|---|---|---|
| frames, typ, far | 585 s user | 527 s user | as before; nl_track 0.657 mV (0.669), power 0.854 uW (0.850) |
| range_change, typ, incm = 0 | 1179 s user | 677 s user | 0 frames to recover, 0 flag errors |

The after runs carry the summing-node fix of the energy path as well, about
40 more devices. frames gains less than range_change because its clock
pulse, sequencer edges and trtol 1 still set most of its steps.
