# E kept integrating after it was sampled

The integrator was reset in cycle 0 only, so after S opened at the falling
edge of cycle 28 the squarer kept raising e. S, the C_r2 t-switch middles and
the INIT middle all wait at e beside C_r1, and compare 2 came 1.5 ms after the
sampling edge. In the frames bench at fast_hot, far-field, e rose from 362.4 mV
at the sampling edge of burst frame 2 to 375.7 mV at compare 2. The floor and
hold benches drive e from a source and could not show it.

The sequencer now drives freeze from the sampling edge to the rising edge that
starts the next frame. In the integrator two minimum NMOS steer the squarer
current into vref during freeze and into the summing node otherwise, so the
squarer's output stays at vref and neither switch carries a voltage. Compare 2
moved from the low to the high half of cycle 31, 1.25 ms after the sampling
edge and 500 us after the share begins. The selected common node floats
through compare 2 and its hold closes as lclk falls, so its charge reaches nlh
only after the decision.

The frames bench prints the C_r1 hold of each normal frame: the drift of C_r1
from the sampling edge to the share plus its drift from the share to compare 2
referred to E by the ratio. The share's own step is left out. The figures
below come from `signoff sim signoff/rolvad.toml frames --corner fast_hot` on
the extracted core, before (revision bf01dc8, with the same measures added)
and after the change (revision 801527c).

| Frame (far-field) | E | C_r1 hold before | C_r1 hold after |
|---|---|---|---|
| 1, noise | 11.5 mV | -1.13 mV | -1.42 mV |
| 2, burst | 162 mV | -4.78 mV | -4.63 mV |
| 3, burst | 163 mV | -4.51 mV | -4.22 mV |
| 4, noise | 12.7 mV | -1.23 mV | -1.51 mV |

Near-field at fast_hot gave -0.89, -3.21, -3.19 and -0.95 mV (revision
44ce2fb, whose pass switch still closed at VDD). In burst frame 2, e at
compare 2 now lies 0.9 mV above its value at the sampling edge, against
13.3 mV before. C_r1 still falls about 4.5 mV in the
750 us from the sampling edge to the share of a burst frame, and less than
0.2 mV from the share to compare 2. That drift grows with E on C_r1 itself
(the latch input's gate current and the pedestal of S are the likely causes,
as in `core-cr1-hold.md` with NL 300 mV above vref), so the C_r1 hold is
within 2 mV in the noise frames only. The flags and the NL chain were right in
both runs (nl_err_mv 0.20 before and 0.19 after, far-field).
