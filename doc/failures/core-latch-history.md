# A compare 1 before compare 2 moved one floor decision at fast_hot

The floor bench used to clock the latch at compare 2 only, because it sets
the array itself. Once its phases came from the sequencer, every cut frame
also carried compare 1 in the high half of cycle 29. At fast_hot, on the
schematic core with NL 20 mV above vref, the second frame then flagged with
V_F - NL = 3.7 mV, while the floor of that run lay between 14.6 and 16.4 mV and
frames 2 to 7 (5.6 to 14.6 mV) stayed clear, so the bench found three steps
instead of one and gave no figure. Hand runs of the same deck to the third
frame gave the following decisions of that frame:

| Latch clocks in the cut frames | Compare 2 of frame 1 |
|---|---|
| compare 1 and compare 2 in the high half of cycle 31 | 1 |
| compare 1 and compare 2 in the low half of cycle 31 | 1 |
| compare 2 only, high half of cycle 31 | 0 |

The compare-2 timing is therefore not the cause. The SR stage held the 1 of
compare 1, and compare 2 did not overwrite it once. The cause inside the latch
was not found.

floor and hold leave compare 1 out again (`phases::drop_pulse` in
`benches/phases.tcl`), as the hand-written phases did. The product clocks
compare 1 in every normal frame, so the floor row does not cover a decision
that follows a compare 1 of the other sense. The model's core run, which
clocks both compares in its frames at TH = 0, and the frames bench do.
