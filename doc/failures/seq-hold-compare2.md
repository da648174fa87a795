# Floating common nodes land on nlh during compare 2

The first sequencer had one hold signal for both arrays. It opened at the
falling edge of cycle 29 and closed again at the rising edge of cycle 31, the
edge that also started compare 2. Both common nodes floated through the
share, the unselected one for no purpose, and when hold closed their charge
reached nlh while the latch was deciding on it.

The hold is now split: hold1 and hold2 tie array 1's and array 2's common
node to nlh. In a normal frame the unselected array stays held the whole
frame, and only the selected array's hold opens at the falling edge of cycle
29 and closes at the rising edge of cycle 31. Compare 2 moved to the low half
of cycle 31: lclk rises at the falling edge of cycle 31 and falls at the
rising edge of the next cycle 0, where FLAG is taken. flen is high from the
rising edge of cycle 31 to the rising edge of the next cycle 0, so the floor
has settled before lclk rises and is never on during compare 1. In INIT and
blanked frames both holds stay closed, and in reset both are open.

seq_bench checks every output against the frame table in each half cycle,
including both holds, and checks that no switch of the core moves while lclk
is high. The frames bench reads FLAG after the new capture edge; at typical,
far-field, on a core whose hold is split, it gave the intended flags 0, 1, 1, 0
and no error against the reference.

At fast_hot, far-field, the frames bench with this timing flags the noise
frames 1 and 4 (2 errors against the reference), where the first cut flagged
frame 1 only. FLAG is 1 with r E = 1.5 mV against NL + 10 mV = 19 mV, so the
latch sees V_F far above its share value. C_r1 is known to rise by itself at
fast_hot, and it now waits 250 us longer for compare 2 (from the falling edge
of cycle 28 to the falling edge of cycle 31), so the hold of C_r1 in the
core has to cover 1.5 ms. That run did not save C_r1.
