# Silence over mismatch

In silence E is the zero-input level of every frame, and NL settles where
the error that the core adds to each frame is returned by the share. The
silence bench (`benches/silence.tcl`) holds E at 10 mV above vref on the core
alone, fed from a source behind 100 kOhm with the integrator output's 1 pF on
e, and runs whole 16 ms frames in the 32-cycle timing, with the phases
through kit buffers.

The first run (steady) has an INIT frame, a frame on array 1 at code 0.995
and a frame on array 2 at code 0.95, each with E equal to NL. The error of a
frame is NL(i) - beta NL(i-1) - (1 - beta) E(i), printed for each code
(nl_error_b1_uv, nl_error_b2_uv), and the worst of both is nl_error_uv. An
error that pushes NL up is returned by code 0.95 once NL sits error / 0.05
above E, and one that pushes it down by code 0.995 once NL sits error / 0.005
below E. The second run (equilibrium) starts NL at that offset (nl_offset_mv)
by INIT and runs two frames on the array that acts there, once for the codes
0.995 and 0.95 and once for 0.995 twice. false_flags counts the frames of
both runs that raise FLAG.

## Run

`make silence SILENCE_SAMPLES=40 JOBS=3` ran `silence` at slow_cold (ss,
1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives), on
nominal devices and over 40 mismatch samples at each corner (seeds 1 to 40),
on the extracted decision core of revision dc91397 (share path at nlhi, no
select dummies, reservoirs on the gate levels), with its phases cut from the
sequencer's table. No run was repeated.

| Corner | Devices | nl_error_b1_uv (0.995) | nl_error_b2_uv (0.95) | nl_offset_mv | Samples with false_flags = 0 |
|---|---|---|---|---|---|
| slow_cold | nominal | +62.7 | +383.5 | +12.55 | |
| slow_cold | 40 samples | -5.3 to +150.7 | +297.0 to +467.9 | +5.94 to +30.15 | 39 of 40 |
| fast_hot | nominal | +143.7 | +569.1 | +28.74 | |
| fast_hot | 40 samples | -767.4 to +793.7 | -339.1 to +1201.0 | -153.5 to +158.8 | 30 of 40 |

Both rows fail. nl_error (within 15 uV) fails on the nominal devices at both
corners and on every sample. false_flags_mismatch (0 frames in every sample)
fails in 1 of 40 samples at slow_cold (sample 36) and 10 of 40 at fast_hot
(samples 5, 9, 16, 21, 22, 26, 30, 35, 36 and 38).

At fast_hot 16 samples have a negative code-0.995 error. The ten that flag
are those at or below -71 uV; the six between -85 and -16 uV that do not are
samples 1, 7, 14, 17, 20 and 33 (sample 1 at -85 uV starts only 17 mV below E
and does not flag). This is the threshold of about -75 uV that the buffer
offset on the held path predicts (doc/failures/core-silence-mismatch.md). At
slow_cold the one sample that flags (36) has an error of -1.3 uV and so an
equilibrium start only 6.5 mV above E, against a compare-2 floor of 4.62 mV
at slow_cold on the nominal core.

Against the run of revision 021fbf1 (below), the code-0.995 error at
slow_cold moved down by about 40 uV and the code-0.95 error up by about
90 uV: each selected unit now adds about +35 uV, since the select dummies are
gone (doc/failures/layout-gate-rail-sag.md). The spread at fast_hot is the
same, because the buffer offset on the held path is untouched.

### Earlier runs

Revision 021fbf1 (extracted core before the share path was redrawn, share
path at nlon and ehi): code-0.995 error +13.7 to +199.7 uV at slow_cold and
-738.6 to +876.9 uV at fast_hot, 3 of 40 and 7 of 40 samples flagging.
Revision 2e58dc2 (20 samples a corner, schematic core with its wire-load
estimate): 1 of 20 slow_cold and 4 of 20 fast_hot samples flagging, with the
same sign pattern at fast_hot.

## Cost

The run took 132 CPU-minutes (user time of `make silence`, 57 minutes on
three jobs, beside a run of `.ci/run`) for 82 runs of the bench, 1.61
CPU-minutes a run, against 1.26 before the share path was redrawn.

## Samples

| Sample | Corner | nl_error_b1_uv | nl_error_b2_uv | nl_offset_mv | false_flags | false_flags row |
|---|---|---|---|---|---|---|
| 1 | slow_cold | +9.7 | +338.6 | +6.77 | 0 | pass |
| 2 | slow_cold | +72.8 | +409.1 | +14.55 | 0 | pass |
| 3 | slow_cold | +39.7 | +363.4 | +7.95 | 0 | pass |
| 4 | slow_cold | +144.7 | +463.7 | +28.95 | 0 | pass |
| 5 | slow_cold | -5.3 | +297.0 | +5.94 | 0 | pass |
| 6 | slow_cold | +41.7 | +362.4 | +8.35 | 0 | pass |
| 7 | slow_cold | +26.7 | +345.6 | +6.91 | 0 | pass |
| 8 | slow_cold | +82.8 | +420.8 | +16.55 | 0 | pass |
| 9 | slow_cold | +44.7 | +359.4 | +8.94 | 0 | pass |
| 10 | slow_cold | +141.7 | +454.4 | +28.35 | 0 | pass |
| 11 | slow_cold | +73.7 | +394.0 | +14.75 | 0 | pass |
| 12 | slow_cold | +68.7 | +380.8 | +13.75 | 0 | pass |
| 13 | slow_cold | +54.7 | +372.9 | +10.94 | 0 | pass |
| 14 | slow_cold | +43.7 | +368.3 | +8.74 | 0 | pass |
| 15 | slow_cold | +80.7 | +411.2 | +16.14 | 0 | pass |
| 16 | slow_cold | +5.7 | +321.4 | +6.43 | 0 | pass |
| 17 | slow_cold | +40.8 | +348.5 | +8.15 | 0 | pass |
| 18 | slow_cold | +67.7 | +376.6 | +13.54 | 0 | pass |
| 19 | slow_cold | +37.8 | +375.4 | +7.55 | 0 | pass |
| 20 | slow_cold | +60.7 | +379.3 | +12.14 | 0 | pass |
| 21 | slow_cold | +21.7 | +345.1 | +6.90 | 0 | pass |
| 22 | slow_cold | +20.7 | +359.1 | +7.18 | 0 | pass |
| 23 | slow_cold | +127.7 | +442.8 | +25.55 | 0 | pass |
| 24 | slow_cold | +150.7 | +467.9 | +30.15 | 0 | pass |
| 25 | slow_cold | +55.7 | +369.0 | +11.14 | 0 | pass |
| 26 | slow_cold | +8.7 | +332.7 | +6.65 | 0 | pass |
| 27 | slow_cold | +133.7 | +441.1 | +26.75 | 0 | pass |
| 28 | slow_cold | +112.7 | +441.8 | +22.54 | 0 | pass |
| 29 | slow_cold | +49.7 | +374.9 | +9.95 | 0 | pass |
| 30 | slow_cold | +26.7 | +342.4 | +6.85 | 0 | pass |
| 31 | slow_cold | +31.7 | +365.9 | +7.32 | 0 | pass |
| 32 | slow_cold | +38.7 | +351.1 | +7.74 | 0 | pass |
| 33 | slow_cold | +23.7 | +337.4 | +6.75 | 0 | pass |
| 34 | slow_cold | +72.7 | +384.8 | +14.54 | 0 | pass |
| 35 | slow_cold | +19.7 | +342.4 | +6.85 | 0 | pass |
| 36 | slow_cold | -1.3 | +327.1 | +6.54 | 4 | fail |
| 37 | slow_cold | +80.7 | +402.4 | +16.15 | 0 | pass |
| 38 | slow_cold | +4.7 | +340.5 | +6.81 | 0 | pass |
| 39 | slow_cold | +98.8 | +411.4 | +19.75 | 0 | pass |
| 40 | slow_cold | +47.7 | +375.7 | +9.55 | 0 | pass |
| 1 | fast_hot | -85.3 | +307.4 | -17.07 | 0 | pass |
| 2 | fast_hot | +258.7 | +690.0 | +51.74 | 0 | pass |
| 3 | fast_hot | +89.7 | +501.6 | +17.94 | 0 | pass |
| 4 | fast_hot | +561.7 | +1030.3 | +112.34 | 0 | pass |
| 5 | fast_hot | -235.3 | +128.0 | -47.06 | 2 | fail |
| 6 | fast_hot | +4.7 | +430.0 | +8.60 | 0 | pass |
| 7 | fast_hot | -21.3 | +394.8 | +7.89 | 0 | pass |
| 8 | fast_hot | +269.7 | +712.6 | +53.94 | 0 | pass |
| 9 | fast_hot | -71.3 | +364.2 | -14.27 | 2 | fail |
| 10 | fast_hot | +758.7 | +1162.2 | +151.75 | 0 | pass |
| 11 | fast_hot | +363.7 | +796.2 | +72.74 | 0 | pass |
| 12 | fast_hot | +261.7 | +706.0 | +52.34 | 0 | pass |
| 13 | fast_hot | +143.7 | +547.1 | +28.74 | 0 | pass |
| 14 | fast_hot | -51.3 | +382.1 | -10.27 | 0 | pass |
| 15 | fast_hot | +197.7 | +624.8 | +39.54 | 0 | pass |
| 16 | fast_hot | -767.4 | -339.1 | -153.47 | 4 | fail |
| 17 | fast_hot | -16.3 | +399.1 | +7.98 | 0 | pass |
| 18 | fast_hot | +152.7 | +547.5 | +30.54 | 0 | pass |
| 19 | fast_hot | +87.7 | +517.2 | +17.54 | 0 | pass |
| 20 | fast_hot | -19.3 | +418.8 | +8.38 | 0 | pass |
| 21 | fast_hot | -147.3 | +277.2 | -29.47 | 2 | fail |
| 22 | fast_hot | -408.4 | +50.0 | -81.67 | 2 | fail |
| 23 | fast_hot | +383.7 | +850.3 | +76.74 | 0 | pass |
| 24 | fast_hot | +793.7 | +1201.0 | +158.75 | 0 | pass |
| 25 | fast_hot | +157.7 | +576.8 | +31.54 | 0 | pass |
| 26 | fast_hot | -196.3 | +219.8 | -39.27 | 2 | fail |
| 27 | fast_hot | +492.7 | +923.7 | +98.54 | 0 | pass |
| 28 | fast_hot | +467.7 | +911.4 | +93.54 | 0 | pass |
| 29 | fast_hot | +164.7 | +603.2 | +32.94 | 0 | pass |
| 30 | fast_hot | -454.4 | -4.3 | -90.87 | 4 | fail |
| 31 | fast_hot | +50.7 | +489.4 | +10.14 | 0 | pass |
| 32 | fast_hot | +87.7 | +513.3 | +17.54 | 0 | pass |
| 33 | fast_hot | -40.3 | +366.8 | -8.06 | 0 | pass |
| 34 | fast_hot | +116.7 | +551.5 | +23.33 | 0 | pass |
| 35 | fast_hot | -254.3 | +145.0 | -50.87 | 2 | fail |
| 36 | fast_hot | -414.3 | -23.1 | -82.87 | 4 | fail |
| 37 | fast_hot | +284.7 | +697.2 | +56.94 | 0 | pass |
| 38 | fast_hot | -393.4 | +53.9 | -78.67 | 2 | fail |
| 39 | fast_hot | +305.7 | +709.4 | +61.14 | 0 | pass |
| 40 | fast_hot | +123.7 | +550.0 | +24.74 | 0 | pass |
