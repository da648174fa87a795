# Whole-circuit operating point fails

The frames bench with the supply at 1.2 V from the start failed in the
operating point: gmin and source stepping both failed and the transient
fallback ended in NaN on every node, although each block bench converged on
its own. The bench now ramps the supply from 0 V in 100 us with RSTN low, as
the start-up bench does, so the operating point is the trivial one at 0 V and
the 4.5 ms of reset before the INIT frame is the power-up.
