# Latch input pair pulled C_r1 up while clocked

The latch stayed in evaluation for the whole 250 us high half of lclk. Once it
had decided, no current flowed, so its tail rose to VDD and the 2/1 um input
pair sat strongly inverted with 0.7 to 1 V across the thin lv oxide. Gate
tunnelling into the C_r1 node (about 0.45 pF with S open) moved it by about
+90 mV while lclk was high and left +41 mV after lclk fell (compare 1 of the
core alone, E at vref + 10 mV). Compare 2 then saw V_F about 21 mV high, and
the near-field frames bench flagged a noise frame.

The latch now resets itself once cmp holds the decision. A precharged node
(pending) is discharged only when the SR latch agrees with the winning output,
and the tail switch and the reset devices are driven by clk AND pending
through a starved inverter, so the reset arrives 30 to 65 ns after cmp has
settled. The pair conducts for 0.1 to 0.2 us per compare, and the latch's
share of the C_r1 movement is below 0.05 mV at typical, slow_cold and fast_hot,
apart from the kickback of about 15 mV during the decision itself, which returns.

A static set-reset latch was tried first for the decision memory. In large
time steps the simulator set it without cause (both sides at once, or the
losing side), which gave wrong compare results in the beta and threshold
benches. Capacitance on its nodes hid this but stopped the NL buffer bench's
operating point from converging. The dynamic node has a single solution in
every step, and its 37 fF keeps it below 0.1 V for the rest of the phase.
