# PGA latches with its outputs at VDD

The operating point has a second solution: outputs at VDD, summing nodes pulled
up with them through the pseudo-resistors, the PMOS input pair cut off, the
fixed NMOS load pulling the first-stage outputs to ground and the second stage
off. ngspice found it after a small change of the load split, and a power-up
could reach it too.

A PMOS clamp from the tail to each first-stage output, gate at the 10 nA bias
diode, stays off in use (its Vsg is negative by 0.1 V or more) but takes the
tail current once the inputs rise near VDD, which lifts the first-stage outputs
and restarts the second stage. It must carry the whole tail with the tail
source still saturated: clamps of 4/2 um and 20/0.5 um were too weak once the
fixed load grew to 150 nA, and 40/0.5 um is used.
