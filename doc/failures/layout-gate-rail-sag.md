# Gate rails sagged on the drawn core (share unsettled, units sampled 30 mV low)

The share-path switches close at nlon and the sampling switches at ehi. Both
rails come from pmos followers that source only a few nA and carry 100 fF of
their own. On the schematic the gate nets they feed are a few fF, so the rails
hold. On the drawn core every select, branch, link and sampling gate net also
carries its channel track, about 100 fF each (sel1_0_on 111 fF, sh1_on
148 fF, link_on 154 fF). With the dummies, release-gated drivers and kit delay
cells of the charge-neutral share, beta on the extracted core at typ read
30.3 % at code 0.95 and 22.0 % at 0.995, against 4.6 and 4.8 % on the
schematic.

Two faults were found in one frame of the beta deck, run by hand on the
extracted netlist:

- At the start of a share nlon fell from 0.90 to 0.27 V and took about 140 us
  to come back. Ten units were still 13 % of E - NL from NL at the end of the
  250 us share (residual_1_pct 13.0).
- As S opened, ehi fell from 1.20 to 0.62 V. sampoff rose with it over 70 us
  while samp_on fell at once, so the unit pmos stayed on while e dipped by
  50 mV, and every unit kept E - 30 mV.

A capacitor on each rail keeps it within about 0.1 V. A run with 50 pF on
nlon gave the same NL as one with 10 pF, so 10 pF (two 5 pF plates) is
enough there; 10 pF on ehi left the units 3.3 mV low, and 5 pF is drawn.

| Extracted core, typ | beta at 0.95 | beta at 0.995 | share residual |
|---|---|---|---|
| no reservoir | 30.3 % | 22.0 % | 13.0 % |
| 10 pF on nlon | 14.4 % | 21.4 % | -0.08 % |
| and c1 and c2 on the tracks next to row B | 10.6 % | 23.3 % | -0.08 % |
| and 5 pF on ehi | 5.31 % | 22.4 % | -0.11 % |

The second step moved the common nodes to the top of their shielded block:
the gate stub of each select dummy on c1 ran between the dummy's two c1 stubs
across the block, 1.33 fF from every sel1_k_off to c1, and then 0.27 fF.

Two faults were left after these steps, found with `signoff sim
signoff/rolvad.toml beta` at the three corners on the extracted core:

- At slow_cold beta at code 0.95 read 81 %: in the first share, with NL
  300 mV above vref and E above it, the units were still 75 % of E - NL from
  NL at its end. nlon, one |Vgs| of a pmos above NL, leaves the link, branch
  and selects below threshold there (0.42 V from gate to NL), and runs by hand
  with 20 and 40 pF on nlon did not settle either. The share path now closes
  at nlhi, a second follower above nlon, with the 10 pF moved to it.
- At typ beta at code 0.995 read 31 %, an offset of -0.24 mV a share. The
  select dummies, sized on the schematic, now took more charge from the
  common node than the selects left there, because their drawn gate tracks
  couple to c1 and c2. Without them each selected unit adds a little charge
  instead of taking it away.

| Extracted core, beta at 0.95 / 0.995 | typ | slow_cold | fast_hot |
|---|---|---|---|
| share path at nlon, 10 pF on nlon, 5 pF on ehi | 5.31 / 22.4 % | 81.3 / 12.3 % | 26.8 / 52.0 % |
| share path at nlhi | 6.14 / 31.0 % | 3.62 / 13.5 % | 11.7 / 63.3 % |
| no select dummies | 3.21 / 12.7 % | 2.73 / 9.99 % | 3.22 / 33.0 % |
| link back to 0.15 um | 3.10 / 11.4 % | 2.64 / 9.10 % | 3.00 / 30.7 % |

The last row is the design as drawn. At fast_hot NL falls about 0.4 mV over
each 16 ms hold (the off link, the INIT link and the buffer input), which is
the miss at code 0.995 there; the share residual at the end of the share is
under 0.1 % at every corner.
