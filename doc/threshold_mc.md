# Threshold over mismatch

The effective threshold is the ratio r_eff = NL(i) / E at which compare 2
starts to raise FLAG, with TH = 8 (code 0.5) and NL 300 mV above vref. The
threshold bench (`benches/threshold.tcl`) finds it by bisection on E on the
core alone, fed from a source behind 100 kOhm with the integrator output's
1 pF on e. Each trial is one compare cycle of a compressed frame: INIT of NL
to E = 300 mV above vref, integration reset, a ramp of E to the candidate,
the sampling edge, compare 1, the share of one unit of array 1 (code 0.995)
together with the C_r2 share, and compare 2 with the floor. All cycles of one
sample run in one ngspice session in pipe mode, which pauses after each
compare 2 and takes the next candidate by `alter`, so only the first cycle
starts from the operating point.

The search starts in a bracket of 0.56 to 0.64 V above vref, about three
sigma either side of the nominal flip at slow_cold, and halves it three
times. A flip beyond an end of that bracket moves the search to the outer
bracket of 0.45 to 0.80 V on that side, and a flip beyond the outer bracket
stops the bench with an error. While the final bracket still straddles an
edge of the band 0.4 to 0.6, it is halved again (at most four times), so
in_band does not depend on the resolution. r_eff is read at the middle of a
10 mV bracket of E, about 0.008 in r_eff. The step limit is 20 us, with
points on the clock phase from 0.25 to 32 us after the edge of compare 2 that
keep the step short while the latch regenerates. A session that stops with
'timestep too small' all the same is repeated with a step limit of 5 us,
then 1 us.

The sign-off row (`threshold_mc`, 40 samples in CI) needs only in_band, so
the `threshold` bench does not bisect there. It runs one compare cycle at
each edge of the band: FLAG must stay clear at E = NL / 0.6 and be set at
E = NL / 0.4, with NL that of the cycle itself. Each candidate solves
E = (NL - 0.005 E) / r from the newest cycle, because the share moves NL by
0.005 E. NL also creeps by up to 0.2 % from cycle to cycle at slow_cold, so a
cycle whose NL moved its edge past the candidate is repeated (at most five
times), and a candidate within 0.1 % of its edge, 0.0006 in r, counts as on
it. A flag set at the lower edge and clear at the upper one stops the bench
with an error. `make mc` sets `THRESHOLD_SEARCH=flip` and runs the bisection
above for r_eff, as does `threshold_full`.

| Run (slow_cold, `--samples 4`, one core) | Compare cycles a sample | User time |
|---|---|---|
| bisection, revision bf01dc8 | 3 to 7 | 301 s |
| band edges, revision 6015245 | 2 | 118 s |

## Run

`make mc JOBS=2` ran `threshold` at slow_cold (ss, 1.08 V, 0 C, wcs
passives) over 40 mismatch samples (seeds 1 to 40), on the schematic
netlists with the core's wire-load estimate, with `benches/threshold.tcl` as
of commit 8890e5d. The row `threshold_mc` is met: all 40 samples lie in band
(the row needs 38).

| Figure | 40 samples |
|---|---|
| r_eff | 0.482 to 0.528, mean 0.506, standard deviation 0.011 |
| E flip above vref | 575 to 625 mV |
| NL(i) above vref | 300.9 to 303.3 mV |
| Samples in band | 40 of 40 |
| Compare cycles a sample | 3 in 38 samples, 4 in 1, 5 in 1 |
| Sessions repeated at 5 us | 2 (samples 22 and 25) |

The two repeated sessions stopped on node e 0.1 us after the clock edge of
compare 2, before the first of the added points, and ran through at 5 us.

An earlier run of the same search without the points after compare 2
(commit 71e5f90) also put all 40 samples in band, with r_eff from 0.489 to
0.534 (mean 0.506, standard deviation 0.011), but five sessions had to be
repeated at 5 us. Between the two runs 14 of the 40 flips moved by one 10 mV
bracket, 6 up and 8 down, so the time steps after the clock edge move the
decision by a few millivolts of E (doc/failures/core-latch-floor-regime.md).

## Cost

The run took 45.1 CPU-minutes (user time of `make mc`, 22.6 minutes on two
jobs, with the machine shared), 68 s a sample on average; a sample alone
takes about 50 s, which puts the 40 samples at about 35 CPU-minutes on an
idle machine. The earlier bench ran one transient a trial from the operating
point, about 20 s each, and seven bisection steps on the outer bracket, which
cost about 120 CPU-minutes in the last `make test` (3 minutes a sample). The
first run of the compare-cycle search took 46.5 CPU-minutes.

## Samples

| Sample | E flip above vref (mV) | NL(i) above vref (mV) | r_eff | In band | Compare cycles |
|---|---|---|---|---|---|
| 1 | 615 | 301.37 | 0.4900 | pass | 3 |
| 2 | 595 | 301.50 | 0.5067 | pass | 3 |
| 3 | 585 | 301.09 | 0.5147 | pass | 3 |
| 4 | 585 | 301.69 | 0.5157 | pass | 3 |
| 5 | 585 | 300.93 | 0.5144 | pass | 3 |
| 6 | 605 | 301.51 | 0.4984 | pass | 3 |
| 7 | 585 | 302.29 | 0.5167 | pass | 3 |
| 8 | 605 | 301.49 | 0.4983 | pass | 3 |
| 9 | 585 | 301.77 | 0.5158 | pass | 3 |
| 10 | 585 | 300.93 | 0.5144 | pass | 3 |
| 11 | 605 | 301.59 | 0.4985 | pass | 3 |
| 12 | 585 | 301.60 | 0.5156 | pass | 3 |
| 13 | 605 | 301.43 | 0.4982 | pass | 3 |
| 14 | 605 | 301.70 | 0.4987 | pass | 3 |
| 15 | 605 | 301.44 | 0.4982 | pass | 3 |
| 16 | 595 | 301.44 | 0.5066 | pass | 3 |
| 17 | 575 | 301.18 | 0.5238 | pass | 3 |
| 18 | 595 | 301.59 | 0.5069 | pass | 3 |
| 19 | 625 | 301.05 | 0.4817 | pass | 3 |
| 20 | 605 | 301.60 | 0.4985 | pass | 3 |
| 21 | 605 | 301.42 | 0.4982 | pass | 3 |
| 22 | 595 | 301.51 | 0.5067 | pass | 4 (second session at 5 us) |
| 23 | 595 | 301.39 | 0.5065 | pass | 3 |
| 24 | 575 | 303.29 | 0.5275 | pass | 3 |
| 25 | 615 | 301.86 | 0.4908 | pass | 5 (second session at 5 us) |
| 26 | 585 | 301.37 | 0.5152 | pass | 3 |
| 27 | 585 | 301.39 | 0.5152 | pass | 3 |
| 28 | 615 | 301.21 | 0.4898 | pass | 3 |
| 29 | 595 | 301.58 | 0.5069 | pass | 3 |
| 30 | 595 | 301.65 | 0.5070 | pass | 3 |
| 31 | 595 | 301.64 | 0.5070 | pass | 3 |
| 32 | 585 | 302.08 | 0.5164 | pass | 3 |
| 33 | 615 | 303.14 | 0.4929 | pass | 3 |
| 34 | 575 | 301.52 | 0.5244 | pass | 3 |
| 35 | 595 | 301.48 | 0.5067 | pass | 3 |
| 36 | 605 | 301.38 | 0.4981 | pass | 3 |
| 37 | 595 | 301.57 | 0.5068 | pass | 3 |
| 38 | 575 | 301.26 | 0.5239 | pass | 3 |
| 39 | 595 | 301.47 | 0.5067 | pass | 3 |
| 40 | 615 | 302.77 | 0.4923 | pass | 3 |
