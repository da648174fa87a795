# NL rises over a hold: C_NL as 200 units drifts in ngspice (fixed)

## What was seen

On the extracted core the beta bench at typ found NL about 0.3 mV higher at
the end of each 16 ms hold than after the share before it. The first
`signoff run signoff/rolvad.toml` that ran every core bench on the extracted
core read NL rising about 16 mV over a slow_cold hold (1 - beta error
1274 % at code 0.995, 100 % at 0.95), 17 mV of NL tracking error in the
frames at every corner and 1 to 8.6 mV of silence error a frame, while the
flags stayed right. Rerun with abstol = 1e-15 and chgtol = 1e-18 the slow_cold
beta error grew to 11067 %.

Three layout attempts moved the typ figure only a little, since the cause was
not in the wiring:

| Attempt | Change | beta_095 / beta_0995 at typ |
|---|---|---|
| first cut | every net on shared channel tracks | 8.05 % / 40.8 % |
| 1 | held nets between VSS shields, unit nodes on straps over their switches, latch mirrored | 8.33 % / 35.8 % |
| 2 | share switches in row B, c1, c2, nlbus and nl in a shielded block next to row B | 5.08 % / 28.5 % |
| 3 | both halves of C_NL joined on TopMetal2 so that nl leaves the field once | 5.48 % / 32.7 % |

## Cause

C_NL was 200 cap_cmim units of 5.72 um in parallel. The kit's cap_cmim is a
subcircuit with a 55 mOhm resistor in series with its capacitor, so the
matrix holds 200 conductances of 18 S beside capacitor companions of about
1e-9 S, and ngspice's solution loses charge on the node to round-off at every
time point. The drift grows with the number of time points, which is why
tighter tolerances made it worse.

Runs on the beta deck at slow_cold (first two frames, 49 ms), by hand:

| Netlist | NL rise over the first hold |
|---|---|
| extracted core, as extracted | +15.7 mV |
| extracted core without any coupling capacitor | +16.4 mV |
| extracted core without junction areas, pre_layout = 1 | +15.3 mV |
| schematic core (200 units) | +16.0 mV |
| schematic core with zero-volt sources in series with C_NL, the buffer gate and both link switches | +1.04 mV/ms, while the current into C_NL reads +9.3 fA (buffer gate +12.8 fA in, links 1.75 fA out each) |
| schematic core, C_NL as ten 25.77 um plates | +7.8 uV |

The currents into NL are femtoamperes; 9.3 fA would move 11 pF by about
1 uV/ms, not 1 mV/ms. A deck with only capacitors and a 10 fA source, 20 ms
at 0 C, method gear, shows the same (expected rise 18 uV):

| Node | Rise |
|---|---|
| 200 plain capacitors of 54.9 fF | 18.2 uV |
| one cap_cmim of 80.9 um | 18.6 uV |
| 200 cap_cmim units | 20.9 mV |
| 200 units, 55 mOhm and 54.9 fF as plain elements | 19.5 mV |
| 200 units, 1 kOhm and 54.9 fF | 17.8 uV |
| 200 cap_cmim units with KLU | 9.9 mV |
| 200 cap_cmim units with pivrel = 1, reltol = 1e-6, vntol = 1e-9 or abstol = 1e-18 | 20.9 mV each |
| 10, 20 units of equal total | 19.4, 43.6 uV |
| 50, 100 units of equal total | 1.57, 2.29 mV |

No solver option helps; the number of plates in parallel does.

## Fix

C_NL is drawn as ten plates of 25.77 um, five in each half of the field, each
with the area and sidewall of twenty units at the kit's CJ and CJSW; the
schematic has the same ten. A plate stays under the 30 um width at which the
kit asks for metal slits. Against twenty units the plate's capacitance
differs by under 0.2 % over the corners (CJ changes with the corner, CJSW does
not), against the 10 % and 20 % of the beta rows. signoff/core.toml passed
on the redrawn core (DRC, LVS, pex, C_r1 hold, the layout fault).

C_r2 (16 units on r2_4) and C_r1 (8 units) stay units: at that count the
round-off is a few uV per frame, and the cr1_hold row holds.
