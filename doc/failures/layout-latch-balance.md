# Latch decided 1 in every frame after extraction (floor open at NL 300 mV)

The first extracted core gave no floor: in the floor bench the latch decided
1 in all thirteen frames, with V_F only 1 mV above NL in the first. Its nodes
were routed like any other net, on tracks shared in the channel, and picked
up 40 to 50 fF each with unequal couplings (pa 27 fF to reset against 3 fF
for qa, 23 fF between p and q, 4.6 fF from q to lclk). The two halves of a
StrongARM must see equal loads, so this imbalance outweighed the 10 mV floor
that the flen path sets.

The latch now sits where row B is empty, so no stub of row B runs half a
micron from its nodes. Its two halves are mirrored about m1, with drain and
source exchanged and the body tap on the outer side in the right half, and
the SR stage and the agreement devices are mirrored too. Each pair of nodes
shares one lane of a shielded block, one net on each side of the axis. The
extracted loads are now 7.67 and 7.71 fF on p and q, 3.82 fF on pa and qa,
and 20.3 and 22.2 fF on outp and outm. The floor bench at typ reads 5.26 mV
at NL 20 mV and 7.56 mV at NL 300 mV above vref (10.5 and 7.8 mV on the
schematic).

The floor at NL 300 mV above vref is still low on the extracted core: 2.11 mV
at slow_cold (6.53 mV at NL 20 mV; schematic 8.7 and 6.6 mV), and 3.14 mV at
typ when the bench's kit buffers are extracted too (`signoff/core.toml`). At
fast_hot the bench finds no flip within its frames at NL 20 mV, as on the
schematic (15.35 mV there). outp and outm still differ by 1.9 fF, since outm's
lane lies above outp's and its stubs cross it.
