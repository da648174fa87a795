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
on the extracted decision core of revision 021fbf1 (C_NL as ten plates), with
`benches/silence.tcl` of that revision. Slow_cold sample 36 stopped once with
'timestep too small' and was repeated by the bench with a shorter step limit.

| Corner | Devices | nl_error_b1_uv (0.995) | nl_error_b2_uv (0.95) | nl_offset_mv | Samples with false_flags = 0 |
|---|---|---|---|---|---|
| slow_cold | nominal | +105.7 | +295.8 | +21.13 | |
| slow_cold | 40 samples | +13.7 to +199.7 | +231.4 to +385.6 | +4.63 to +39.93 | 37 of 40 |
| fast_hot | nominal | +152.7 | +398.4 | +30.54 | |
| fast_hot | 40 samples | -738.6 to +876.9 | -625.1 to +1074.7 | -147.72 to +175.38 | 33 of 40 |

Both rows fail. nl_error (within 15 uV) fails on every sample and on the
nominal devices at both corners. false_flags_mismatch (0 frames in every
sample) fails in 3 of 40 samples at slow_cold and 7 of 40 at fast_hot.

At fast_hot the code-0.995 error changes sign with mismatch, as it did on the
schematic core. Every sample whose code-0.995 error is negative flags (samples
1, 6, 16, 26, 29, 30 and 36), and no sample with a positive error does. There
the equilibrium start lies 10 to 148 mV below E, and compare 2 raises FLAG in
the frames that start there. At slow_cold every sample pushes NL up, and the
three samples that flag (6, 29 and 36) are the three with the smallest
code-0.995 error (14 to 20 uV) and so the smallest equilibrium offset (4.6 to
5.0 mV). The floor of compare 2 is 4.27 mV at slow_cold on the nominal
extracted core (floor row), so about 5 mV of latch and buffer offset against
FLAG = 0 is enough to flag there. The causes are recorded in
doc/failures/core-silence-mismatch.md, and the buffer offset on the held path
is the likely common source of the error spread and the flags.

The run before this one (revision 2e58dc2, 20 samples a corner, schematic core
with its wire-load estimate) found 1 of 20 slow_cold and 4 of 20 fast_hot
samples flagging, with the same sign pattern at fast_hot.

## Cost

The run took 103 CPU-minutes (user time of `make silence`, 34.8 minutes on
three jobs with the machine shared) for 82 runs of the bench, 1.26
CPU-minutes a run. The 7 runs of `make test` cost about 8 CPU-minutes.

## Samples

| Sample | Corner | nl_error_b1_uv | nl_error_b2_uv | nl_offset_mv | false_flags | false_flags row |
|---|---|---|---|---|---|---|
| 1 | slow_cold | +73.6 | +281.5 | +14.72 | 0 | pass |
| 2 | slow_cold | +123.7 | +310.8 | +24.73 | 0 | pass |
| 3 | slow_cold | +85.7 | +272.1 | +17.14 | 0 | pass |
| 4 | slow_cold | +98.6 | +301.4 | +19.73 | 0 | pass |
| 5 | slow_cold | +195.7 | +378.8 | +39.14 | 0 | pass |
| 6 | slow_cold | +19.7 | +247.4 | +4.95 | 4 | fail |
| 7 | slow_cold | +91.7 | +289.3 | +18.33 | 0 | pass |
| 8 | slow_cold | +120.6 | +301.9 | +24.12 | 0 | pass |
| 9 | slow_cold | +99.7 | +284.6 | +19.93 | 0 | pass |
| 10 | slow_cold | +97.7 | +288.5 | +19.53 | 0 | pass |
| 11 | slow_cold | +77.7 | +276.4 | +15.53 | 0 | pass |
| 12 | slow_cold | +125.7 | +305.4 | +25.14 | 0 | pass |
| 13 | slow_cold | +153.7 | +324.2 | +30.73 | 0 | pass |
| 14 | slow_cold | +109.6 | +300.2 | +21.91 | 0 | pass |
| 15 | slow_cold | +131.7 | +331.2 | +26.33 | 0 | pass |
| 16 | slow_cold | +51.6 | +260.6 | +10.32 | 0 | pass |
| 17 | slow_cold | +116.7 | +306.4 | +23.33 | 0 | pass |
| 18 | slow_cold | +185.6 | +349.4 | +37.12 | 0 | pass |
| 19 | slow_cold | +167.5 | +334.7 | +33.51 | 0 | pass |
| 20 | slow_cold | +199.7 | +385.6 | +39.93 | 0 | pass |
| 21 | slow_cold | +141.7 | +326.2 | +28.34 | 0 | pass |
| 22 | slow_cold | +176.6 | +339.4 | +35.31 | 0 | pass |
| 23 | slow_cold | +113.6 | +297.5 | +22.72 | 0 | pass |
| 24 | slow_cold | +157.7 | +339.7 | +31.54 | 0 | pass |
| 25 | slow_cold | +111.6 | +293.7 | +22.32 | 0 | pass |
| 26 | slow_cold | +71.6 | +279.7 | +14.32 | 0 | pass |
| 27 | slow_cold | +104.7 | +298.9 | +20.93 | 0 | pass |
| 28 | slow_cold | +88.6 | +283.9 | +17.73 | 0 | pass |
| 29 | slow_cold | +13.7 | +231.4 | +4.63 | 6 | fail |
| 30 | slow_cold | +62.6 | +256.1 | +12.52 | 0 | pass |
| 31 | slow_cold | +100.6 | +288.1 | +20.12 | 0 | pass |
| 32 | slow_cold | +109.7 | +296.5 | +21.94 | 0 | pass |
| 33 | slow_cold | +136.6 | +324.1 | +27.33 | 0 | pass |
| 34 | slow_cold | +99.6 | +293.4 | +19.93 | 0 | pass |
| 35 | slow_cold | +83.6 | +307.6 | +16.73 | 0 | pass |
| 36 | slow_cold | +16.7 | +240.6 | +4.81 | 4 | fail (retried with a shorter step) |
| 37 | slow_cold | +84.7 | +276.9 | +16.93 | 0 | pass |
| 38 | slow_cold | +173.5 | +341.9 | +34.70 | 0 | pass |
| 39 | slow_cold | +78.7 | +271.9 | +15.74 | 0 | pass |
| 40 | slow_cold | +189.6 | +374.3 | +37.92 | 0 | pass |
| 1 | fast_hot | -232.5 | +44.3 | -46.50 | 2 | fail |
| 2 | fast_hot | +262.7 | +518.2 | +52.54 | 0 | pass |
| 3 | fast_hot | +35.7 | +284.4 | +7.13 | 0 | pass |
| 4 | fast_hot | +86.6 | +365.8 | +17.33 | 0 | pass |
| 5 | fast_hot | +617.8 | +789.4 | +123.57 | 0 | pass |
| 6 | fast_hot | -246.4 | -75.2 | -49.28 | 4 | fail |
| 7 | fast_hot | +29.6 | +206.9 | +5.93 | 0 | pass |
| 8 | fast_hot | +372.7 | +618.8 | +74.54 | 0 | pass |
| 9 | fast_hot | +51.7 | +189.2 | +10.33 | 0 | pass |
| 10 | fast_hot | +117.7 | +362.6 | +23.53 | 0 | pass |
| 11 | fast_hot | +58.7 | +314.6 | +11.73 | 0 | pass |
| 12 | fast_hot | +263.7 | +525.6 | +52.75 | 0 | pass |
| 13 | fast_hot | +456.8 | +664.6 | +91.36 | 0 | pass |
| 14 | fast_hot | +175.6 | +414.2 | +35.13 | 0 | pass |
| 15 | fast_hot | +308.7 | +527.7 | +61.74 | 0 | pass |
| 16 | fast_hot | -428.6 | -223.9 | -85.71 | 4 | fail |
| 17 | fast_hot | +217.7 | +482.9 | +43.54 | 0 | pass |
| 18 | fast_hot | +608.8 | +863.5 | +121.76 | 0 | pass |
| 19 | fast_hot | +668.8 | +912.3 | +133.76 | 0 | pass |
| 20 | fast_hot | +449.8 | +696.2 | +89.95 | 0 | pass |
| 21 | fast_hot | +332.8 | +565.3 | +66.55 | 0 | pass |
| 22 | fast_hot | +876.9 | +1074.7 | +175.38 | 0 | pass |
| 23 | fast_hot | +126.6 | +350.6 | +25.32 | 0 | pass |
| 24 | fast_hot | +617.9 | +824.4 | +123.57 | 0 | pass |
| 25 | fast_hot | +264.7 | +511.2 | +52.94 | 0 | pass |
| 26 | fast_hot | -52.4 | +218.2 | -10.48 | 2 | fail |
| 27 | fast_hot | +147.7 | +373.2 | +29.54 | 0 | pass |
| 28 | fast_hot | +31.6 | +251.1 | +6.33 | 0 | pass |
| 29 | fast_hot | -738.6 | -625.1 | -147.72 | 5 | fail |
| 30 | fast_hot | -250.5 | -84.3 | -50.10 | 4 | fail |
| 31 | fast_hot | +116.6 | +357.2 | +23.33 | 0 | pass |
| 32 | fast_hot | +183.7 | +436.3 | +36.74 | 0 | pass |
| 33 | fast_hot | +359.7 | +622.4 | +71.95 | 0 | pass |
| 34 | fast_hot | +57.6 | +279.3 | +11.53 | 0 | pass |
| 35 | fast_hot | +55.6 | +311.2 | +11.13 | 0 | pass |
| 36 | fast_hot | -258.4 | -36.2 | -51.69 | 4 | fail |
| 37 | fast_hot | +43.6 | +270.6 | +8.73 | 0 | pass |
| 38 | fast_hot | +758.8 | +932.2 | +151.76 | 0 | pass |
| 39 | fast_hot | +16.7 | +280.4 | +5.61 | 0 | pass |
| 40 | fast_hot | +574.8 | +847.4 | +114.95 | 0 | pass |
