# One threshold sample stopped at the share edge

The threshold bench at slow_cold over 40 mismatch samples (make mc) measured
39 samples, all in band: r_eff from 0.479 to 0.529, mean 0.505, standard
deviation 0.011. One sample (sample 15 in the first run, sample 1 in the
`signoff run` of the merged core) stopped with "timestep too small" on node e
at the rising edge of the share, at every step limit the bench tried (5, 1
and 0.5 us) and at 0.2 us by hand, so the row counted it as not measured.

At that edge the C_r2 T-switches close while their middle nodes let go of e,
and the selected unit leaves e's level for NL. In the bench e was a source
behind 100 kOhm with only device capacitance on it, which the real integrator
output is not: its output stage and the plates of C_int load it.

## Fix

The trial deck now carries 1 pF from e to ground, the integrator output's own
capacitance. Sample 1 runs through with no retry, and its flip agrees with
single trials run apart: the search puts it between 0.600 and 0.610 V above
vref, and single transients flag at 0.605 V and not at 0.595 V. The silence
bench stopped on the same node at compare 1 at fast_hot and has the same load
now. The 40-sample run with the fix is recorded in doc/threshold_mc.md.
