# nlbuf_ac lost its operating point at fast_hot

The first nlbuf_ac fed NL and C_r1 through 1 GOhm. At fast_hot the leakage of
the devices on those nodes dropped 0.3 V across the feed, and the off T-switch
devices closed a slow positive path from the buffer output back to its input,
so loopgain.tcl saw a loop gain of -180 degrees at 0.1 Hz. The feeds are now
1 MOhm, which holds NL and C_r1 at their levels without touching the loop.
