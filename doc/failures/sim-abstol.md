# Time step too small at slow_cold

At slow_cold the frames and startup benches stopped 1 ms after the supply ramp
with 'timestep too small' at node ibias, while the squarer was still starting
up, and 4 of 40 threshold samples stopped the same way at node e on a compare
edge. ngspice's default abstol of 1 pA is larger than the currents that set
these nodes (a 10 nA reference, a squarer I0 of 0.4 nA, budgets of 0.2 pA on
the summing node and 50 fA on NL), so the convergence test passed on steps
that the truncation test then refused. The frames and startup
benches now set abstol=1e-14. Set for every run, it moved the pga_ac operating
point at typical to a state with the outputs far from vcm, so it stays in those
two decks. The threshold trials limit the step to 5 us and repeat a trial that
still stops at a latch edge with 1 us, then 0.5 us.
