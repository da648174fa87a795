# Latch input current on C_r1 between compares

With its tail, p and q reset to vss, the 2/1 um input device under C_r1 drew
1.6 pA at fast_hot (gate at E, channel and drain at 0 V), about 3.5 mV over
the 1.5 ms from the sampling edge to compare 2.

Parking the tail at inn (nlh) removed the channel field, but once E fell 300 mV
below NL the input device turned on and its current from nlh to vss pulled the
10 nA buffer 45 mV down, which moved every common node before the share.
Parking tail, p and q at vref left the cross-coupled PMOS conducting from vref
into the reset outputs, and compare 2 then decided at random between 1 and 9 mV
above NL (beta bench at typical, NL 300 mV above vref).

The tail now parks at vref, at or below both inputs, while p and q stay at vss.
A 2/0.13 um PMOS cascode between each input device and p or q is switched off
with the tail, so the input drains rest near vref instead of at 0 V. The input
pair is square (1.4/1.4 um, the same area for 2.2 mV sigma) to halve the drain
overlap. The latch alone draws 0.11 pA from inp at fast_hot with E at 0.22 V
and 1.2 pA at 0.5 V, against 1.6 and 3.7 pA before.
