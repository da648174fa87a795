# Latch floor moved with the input level

The first floor was a small PMOS beside the inp-side input device, switched in
by flen, with the tail switched straight to VDD. The pair then ran in strong
inversion at low inputs and in weak inversion near 1 V, so the same width ratio
gave a floor of 25 mV at 0.2 V and 1.5 mV at 0.8 V (typical), and 2.5 mV at
slow_cold. The switched-off floor device also loaded p alone, a systematic
offset of -6.5 mV.

The tail is now a 100 nA source mirrored from the buffer's bias diode behind
the clock switch, so the pair stays in weak inversion at every input level and
the floor is a width ratio times n UT. The floor device has the pair's length
and its body on the tail, and a matched dummy that is never switched on sits
on q. The floor reads 9 to 20 mV over 0.2 to 0.8 V and the three corners, and
the offset with flen low is below 1 mV.

## Floor against the 5 to 15 mV row (open)

The latch compares C_r1 with the buffer output, so the floor that compare 2
applies to NL is the latch floor plus the buffer offset, which moves with NL.
The floor bench reads it at NL 20 mV and 300 mV above vref in 2 mV steps of
E. Three attempts are recorded, each on the schematic:

| Attempt | Change | fast_hot (20 / 300 mV) | slow_cold (20 / 300 mV) |
|---|---|---|---|
| 1 | first cut, 2/1 um pair, floor device 0.45/1 um, tail parked at vss | 9 to 20 mV over levels and corners | |
| 2 | 1.4/1.4 um pair with switched cascodes, tail at vref, floor device 0.22/1.4 um (ratio 0.16) | 13.7 / 8.7 mV | 8.7 / 2.8 mV |
| 3 | buffer mirror 0.5/16 um instead of 0.5/8 um | 15.4 / 10.6 mV | 8.7 / 4.8 mV |

The latch part alone runs from about 8 mV at slow_cold to 17 mV at fast_hot,
twice what n UT gives, and the buffer offset takes another 4 mV off between
the two levels. No width ratio fits both ends into 10 mV: fast_hot at 20 mV
needs a floor 3 % smaller and slow_cold at 300 mV one 3 % larger. What is left
is a buffer whose offset does not move with NL (a cascoded or Vds-matched
mirror) and a floor that tracks n UT more closely than the StrongARM does.

## Decisions near the floor at fast_hot

The threshold bench runs several compare cycles in one transient, and at
fast_hot (short frame, nominal devices, NL 301.5 mV above vref) the same
candidate E decided both ways. At E = 0.62 V above vref compare 2 gave 0
after a cycle at 0.60 V and 1 after a cycle at 0.64 V, although every node
of the core, the latch included, lay within 3 uV of the other run 10 us
before compare 2. In a longer sequence 0.615 and 0.625 V decided 0 and 0.63 V
decided 1, and a transient of its own at 0.62 V decided 0. So within about
2.5 mV of its balance at the latch input (5 mV of E) the latch at fast_hot
does not decide by its input but by its own regeneration from nearly equal
states, which the time steps after the clock edge set. The floor bench
steps E in 2 mV, so its fast_hot figure (15.35 mV against 15) lies inside
that band. At slow_cold the cycles agree with single transients to within the
bench's 10 mV bracket of E, but two 40-sample runs of threshold_mc that
differ only in extra time points after the clock edge of compare 2 put 14 of
the 40 flips one bracket apart, in both directions, with the same mean. At
slow_cold the time steps therefore move the decision by a few millivolts of E
as well. Not fixed: the latch is not changed here.
