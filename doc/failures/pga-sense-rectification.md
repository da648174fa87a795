# vcm_sense reads high at full scale

The output common mode was first averaged by two pseudo-resistors from vop and
von to vcm_sense. A weak-inversion pseudo-resistor conducts exponentially in
its terminal voltages, so the 40 mV swing of each output rectifies: the mean
current through both arms is zero only with vcm_sense about
UT ln I0(A/UT) = 13 mV above the true common mode. The squarer replica takes its
gate level from vcm_sense, so E would have lost about half its value, at every
signal level alike. The gate leakage of the squarer replica (about 40 pA)
through 125 MOhm also added 5 mV at rest.

vcm_sense is now set by two kit rhigh resistors of 8 MOhm. They load each
output with 8 MOhm to a differential ground, which costs about 3 % of
closed-loop gain, and vcm_sense follows the output common mode within 0.2 mV
at full scale.
