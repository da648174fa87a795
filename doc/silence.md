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

`make silence JOBS=2 SILENCE_SAMPLES=20` ran `silence` at slow_cold (ss,
1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives), on
nominal devices and over 20 mismatch samples at each corner (seeds 1 to 20),
on the schematic netlists with the core's wire-load estimate, with
`benches/silence.tcl` as of commit 2e58dc2. Forty samples at each corner
would have taken about 80 minutes on two jobs, so 20 were run. Slow_cold
sample 6 stopped with 'timestep too small' on e at compare 1 of its steady
run; the bench now repeats such a run with a shorter step limit (commit
da030e7), and sample 6 was run once more with it, alone, from the same
header (seed 6).

| Corner | Devices | nl_error_b1_uv (0.995) | nl_error_b2_uv (0.95) | nl_offset_mv | Samples with false_flags = 0 |
|---|---|---|---|---|---|
| slow_cold | nominal | +50.9 | +202.8 | +10.19 | |
| slow_cold | 20 samples | +34.9 to +61.9 | +191.4 to +214.3 | +6.99 to +12.38 | 19 of 20 |
| fast_hot | nominal | +196.0 | +526.4 | +39.19 | |
| fast_hot | 20 samples | -393.3 to +519.1 | -87.3 to +853.7 | -78.65 to +103.82 | 16 of 20 |

Both rows fail. nl_error (within 15 uV) fails on every sample and on the
nominal devices, and false_flags_mismatch (0 frames in every sample) fails at
both corners. At fast_hot the code-0.995 error changes sign with mismatch.
In samples 4, 8, 14 and 19 the frame pushes NL down, so the equilibrium start
lies 15 to 79 mV below E and below vref. NL keeps falling there (1.3 to
3.3 mV a frame in samples 4, 14 and 19, 68 uV in sample 8), and compare 2
raises FLAG in the frames that start there. Sample 4 also flags its steady
frame at code 0.995 with E equal to NL. At slow_cold every sample pushes NL
up, but sample 14 flags both frames of its steady run with E equal to NL,
where compare 2 weighs about -5 mV and the floor against the latch and
buffer offset. The causes are recorded in doc/failures/core-silence-mismatch.md.

## Cost

The run took 79.1 CPU-minutes (user time of `make silence`, 40.4 minutes on
two jobs with the machine shared) for 42 runs of the bench, 1.9 CPU-minutes a
run under that load and 1.4 to 1.6 minutes alone (93 s at slow_cold, 84 s at
fast_hot, nominal). The bench used to take about 5 minutes a run (35
CPU-minutes for the 7 runs of `make test`), most of it a step limit of 20 us
through the holds, and at fast_hot its nominal run stopped on e. The 7 runs
of `make test` now cost about 11 to 13 CPU-minutes.

## Samples

| Sample | Corner | nl_error_b1_uv | nl_error_b2_uv | nl_offset_mv | false_flags | false_flags row |
|---|---|---|---|---|---|---|
| 1 | slow_cold | +53.9 | +204.9 | +10.78 | 0 | pass |
| 2 | slow_cold | +46.9 | +204.6 | +9.38 | 0 | pass |
| 3 | slow_cold | +59.9 | +208.3 | +11.99 | 0 | pass |
| 4 | slow_cold | +43.9 | +195.3 | +8.78 | 0 | pass |
| 5 | slow_cold | +61.9 | +214.3 | +12.38 | 0 | pass |
| 6 | slow_cold | +59.9 | +208.2 | +11.98 | 0 | pass (run alone, 20 us step limit in steady) |
| 7 | slow_cold | +47.9 | +201.6 | +9.58 | 0 | pass |
| 8 | slow_cold | +39.9 | +193.2 | +7.99 | 0 | pass |
| 9 | slow_cold | +54.9 | +207.9 | +10.98 | 0 | pass |
| 10 | slow_cold | +51.9 | +206.7 | +10.38 | 0 | pass |
| 11 | slow_cold | +44.9 | +201.4 | +8.98 | 0 | pass |
| 12 | slow_cold | +53.9 | +208.9 | +10.79 | 0 | pass |
| 13 | slow_cold | +51.9 | +205.8 | +10.38 | 0 | pass |
| 14 | slow_cold | +40.9 | +191.3 | +8.19 | 2 | fail |
| 15 | slow_cold | +44.9 | +197.4 | +8.98 | 0 | pass |
| 16 | slow_cold | +55.9 | +207.9 | +11.18 | 0 | pass |
| 17 | slow_cold | +52.9 | +212.8 | +10.58 | 0 | pass |
| 18 | slow_cold | +52.9 | +201.8 | +10.58 | 0 | pass |
| 19 | slow_cold | +34.9 | +192.0 | +6.99 | 0 | pass |
| 20 | slow_cold | +45.9 | +198.6 | +9.19 | 0 | pass |
| 1 | fast_hot | +218.9 | +546.5 | +43.79 | 0 | pass |
| 2 | fast_hot | +29.9 | +357.4 | +7.15 | 0 | pass |
| 3 | fast_hot | +452.1 | +795.1 | +90.41 | 0 | pass |
| 4 | fast_hot | -306.2 | -3.6 | -61.25 | 5 | fail |
| 5 | fast_hot | +519.1 | +853.7 | +103.81 | 0 | pass |
| 6 | fast_hot | +450.0 | +763.0 | +90.01 | 0 | pass |
| 7 | fast_hot | +146.9 | +450.7 | +29.39 | 0 | pass |
| 8 | fast_hot | -74.1 | +207.1 | -14.82 | 2 | fail |
| 9 | fast_hot | +323.0 | +665.2 | +64.60 | 0 | pass |
| 10 | fast_hot | +292.0 | +623.5 | +58.40 | 0 | pass |
| 11 | fast_hot | -43.1 | +292.5 | -8.63 | 0 | pass |
| 12 | fast_hot | +267.0 | +608.2 | +53.40 | 0 | pass |
| 13 | fast_hot | +318.0 | +644.0 | +63.60 | 0 | pass |
| 14 | fast_hot | -393.3 | -87.3 | -78.65 | 4 | fail |
| 15 | fast_hot | +38.9 | +352.9 | +7.78 | 0 | pass |
| 16 | fast_hot | +340.0 | +683.0 | +68.00 | 0 | pass |
| 17 | fast_hot | +380.0 | +713.2 | +76.00 | 0 | pass |
| 18 | fast_hot | +234.0 | +563.4 | +46.79 | 0 | pass |
| 19 | fast_hot | -266.2 | +36.6 | -53.24 | 2 | fail |
| 20 | fast_hot | +59.9 | +365.1 | +11.98 | 0 | pass |
