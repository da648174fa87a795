# Range switch moves as the PGA reset opens

In reset the sequencer holds far_q at 0, and it loads FAR on the rising edge
that starts the INIT frame, which is also the edge that ended the PGA reset.
After every reset in far-field the three switched half units of each side
therefore moved to their own input just as the summing nodes were released.
The inputs may sit 50 mV apart, and 3 x 1.25 pF x 50 mV is about 0.19 pC a
side, up to 150 mV differential at the output against an 80 mV full scale,
decaying over 1 to 2 ms inside the INIT frame. E(0), and with it NL(0),
starts high. No bench saw it, because every bench fed both inputs from one
dc source and the start-up benches keep RSTN low.

The INIT frame now resets the PGA in cycle 0 as a blanked frame does, so far_q
changes only while the reset switches are closed. Letting far_q follow FAR
during reset was not taken, because the reset test requires every output to
be known while the inputs are unknown. seq_bench checks that far_q never
changes while pga_rst is low, and the frames bench feeds its inputs 50 mV
apart.

The frames bench at typical, far-field, with the inputs 50 mV apart, on a
core with the hold split per array, read E0 = 20.05 mV and NL0 = 20.08 mV
with the old sequencer and E0 = 16.61 mV and NL0 = 16.64 mV with the INIT
reset, while E1 to E4 agreed within 10 uV between the two runs (13.73,
211.96, 212.93 and 15.16 mV). In that run the kit buffers switch the reset
and the range switches within a few nanoseconds of each other and the reset
switch takes most of the charge, so the error was 3.4 mV rather than tens of
millivolts, and the flags were right in both runs.
