# NL rises over a hold on the extracted core (open)

On the extracted core the beta bench at typ finds NL about 0.3 mV higher at
the end of each 16 ms hold than after the share before it, where the
schematic with its wire-load estimate holds it within 20 uV. One unit at
code 0.995 moves NL by 1.5 mV, so the rise alone costs about 20 % of 1 - beta
and beta_0995 fails at typ. The row limit is 20 %.

| Attempt | Change | beta_095 / beta_0995 at typ |
|---|---|---|
| first cut | every net on shared channel tracks | 8.05 % / 40.8 % |
| 1 | held nets between VSS shields, unit nodes on straps over their switches, latch mirrored | 8.33 % / 35.8 % |
| 2 | share switches in row B, c1, c2, nlbus and nl in a shielded block next to row B | 5.08 % / 28.5 % |
| 3 | both halves of C_NL joined on TopMetal2 so that nl leaves the field once, buffer beside the share switches | 5.48 % / 32.7 % |
| this revision | attempt 3 with the latch outputs balanced | 5.87 % / 31.2 % |

After attempt 3 no wire couples more than 1.2 fF to nl. The same deck run by
hand over the first two frames at typ (attempt 3 unless marked) gives these rises of NL from 16.7 ms
to 32.24 ms:

| Extracted netlist | NL rise |
|---|---|
| as extracted | +0.34 mV |
| without coupling capacitors to the buffer's nets (tail, mirror, nlh, ib) | +0.23 mV |
| without coupling capacitors to the latch's nets (its nodes, cmp, lclk, flen) | +0.36 mV |
| without coupling capacitors to ib and the gate levels (emid, ehi, nlon) | +0.31 mV |
| without the first half of the coupling capacitors | +0.17 mV |
| without the second half | +0.28 mV |
| reltol 1e-5 in place of 1e-4 | +0.26 mV |
| attempt 1, as extracted | +0.36 mV |
| attempt 1, without any coupling capacitor | +0.03 mV |

The rise builds up between the end of the E ramp and compare 1 and is spread
over many small couplings, so it is not one wire and not the time step. Its
path into NL is not found yet. The best figure is attempt 2, 28.5 %.

## Over the corners, and against the solver

The `signoff run signoff/rolvad.toml` of the revision that first ran every core
bench on the extracted core read NL rising about 16 mV over a slow_cold hold in
beta (1 - beta error 1274 % at code 0.995, 100 % at 0.95), 17 mV of NL tracking
error over the four frames at every corner and 1 to 8.6 mV of silence error a
frame, while the flags stayed right. The same beta run at slow_cold with
abstol = 1e-15 and chgtol = 1e-18 read 11067 %. A physical leak or coupling
would not move that much with the solver's tolerances, so the extracted-core
NL figures are taken as unresolved: the schematic figures stand beside them in
the README, and the cause (solver charge error on the floating NL node with
the extracted coupling, or a path not yet found) is open.
