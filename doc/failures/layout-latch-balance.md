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
shares one lane of a shielded block, one net on each side of the axis, and
outp and outm, which span both halves, take neighbouring lanes with the stubs
of outp run on to outm's lane. The extracted loads are now 7.71 fF on p and
q, 3.82 fF on pa and qa, and 22.50 fF on outp and outm.

| Layout | Floor at NL 20 / 300 mV, typ | slow_cold |
|---|---|---|
| schematic with wire-load estimate | 10.5 / 7.8 mV | 8.7 / 6.6 mV |
| halves mirrored, outm 1.9 fF heavier than outp | 5.26 and 7.56 mV | 6.53 / 2.11 mV |
| outp's stubs run on to outm's lane | 9.06 / 5.36 mV | 6.54 / 3.58 mV |

The floor at NL 300 mV above vref still misses at slow_cold (limit 5 to
15 mV), and at fast_hot the floor bench finds no flip within its frames at
NL 20 mV, as on the schematic (15.35 mV there). The run of the second row at
typ printed only the range of its two figures.
