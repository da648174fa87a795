# NL buffer loop bench without a settled operating point

nlbuf_ac reached its operating point only through ngspice's transient
fallback, and once the deck ran a start-up transient first, the operating
point that followed sat 0.9 V away from the start-up state: the buffer output
at 2 mV instead of 0.495 V. The cause was the twenty unit plates, each between
two open switches. Their DC level is set by leakage alone, and neither gmin
nor source stepping converged, even with node sets on every node.

The bench now holds the buffer in the phase that takes most of the frame, the
integration, with the units on e. The operating point converges by gmin
stepping. The deck still runs the start-up transient from 0 V (uic), and it
stops with an error when the operating point lies more than 1 mV from the end
of that transient. At typical the two agree within 0.5 uV.
