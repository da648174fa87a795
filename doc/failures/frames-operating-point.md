# Whole-circuit operating point fails

The frames bench with the supply at 1.2 V from the start failed in the
operating point: gmin and source stepping both failed and the transient
fallback ended in NaN on every node, although each block bench converged on
its own. The bench now ramps the supply from 0 V in 100 us with RSTN low, as
the start-up bench does, and the 4.5 ms of reset before the INIT frame is the
power-up.

Even with the supply at 0 V, ngspice reached the operating point only through
its transient fallback, twice a run after failed gmin and source stepping,
about a minute in all. The frames and range_change decks now ramp every
source (reference, input common mode and code pins) with the supply and start
from 0 V with uic. uic with those sources already up stops at the first time
point. The start-up decks still take the fallback.
