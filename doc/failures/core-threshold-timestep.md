# One threshold sample stops at the share edge (open)

The threshold bench at slow_cold over 40 mismatch samples (make mc, core of
this revision) measured 39 samples, all in band: r_eff from 0.479 to 0.529,
mean 0.505, standard deviation 0.011. Sample 15 stopped in its second trial
with "timestep too small" on node e at the rising edge of the share (930 us),
at every step limit the bench tries (5, 1 and 0.5 us) and at 0.2 us by hand,
so the row counts it as not measured.

At that edge the C_r2 T-switches close while their middle nodes let go of e,
and the selected unit leaves e's level for NL. The kit buffer in the bench
drives all of them from one phase. Not fixed yet: the next step is to give
the middle-node holds of C_r2 and of the INIT path their own earlier phase,
or a slower edge, and to rerun the 40 samples.

In the `signoff run` of the merged revision it is sample 1 that stops, in its
fourth trial, again on node e at 930 us. In the bench e is a source behind
100 kOhm with only device capacitance on it, which the real integrator output
is not. A 1 pF capacitor from e to ground in the trial deck let sample 1
through with no retry (two-sample run at slow_cold, r_eff 0.504 and 0.510,
with five bisection steps instead of seven). That change is not in this
revision, because the 40 samples could not be rerun with it in time.
