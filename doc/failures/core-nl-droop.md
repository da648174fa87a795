# NL error per frame (open)

The silence bench measures the NL error of one frame against the reference
with E = NL, 10 mV above vref: the leakage over the 16 ms hold and the charge
the share leaves behind. The budget is 15 uV at every corner, so that NL
settles within 3 mV of E in steady noise at code 0.995.

In the first cut NL rose 160 uV a frame at typical and 1.6 mV at fast_hot.
Three T-switches sat on NL, each with a PMOS half whose gate was at VDD over a
drain at NL (0.4 to 0.66 pA each at fast_hot), and the units, common nodes and
C_r1 leaked the same way.

| Attempt | Change | Result |
|---|---|---|
| 1 | One minimum NMOS from NL to a bus held at nlh, branches from the bus to both arrays and the INIT path; every held node switched by NMOS with their gates at 0 V when off, or PMOS with their gates at ehi; share gates at two \|Vgs\| above NL | NL leakage at fast_hot falls from about 1.5 pA to the buffer's input gate (+0.11 pA at 0.22 V, -0.13 pA at 0.7 V; +50 fA at typical); silence at typical +105 uV at code 0.995 and +293 uV at 0.95 |
| 2 | Share and hold gates at one \|Vgs\| above NL, so the select switches draw little channel charge | +92 uV and +173 uV at typical |
| 3 | Buffer mirror 0.5/16 um (for the floor, see core-latch-floor-regime.md) | +96 uV and +176 uV at typical; +42 / +106 uV at slow_cold, +211 / +399 uV at fast_hot |
| 4 | Dummies on the common nodes, link opened first, selects at nlon (core-share-charge.md) | +132 / +245 uV at fast_hot on the schematic with 1 pF on e, against +179 / +511 uV |

The select switches then went back to ehi, because at nlon ten units at 0.8 V
did not reach NL within the share at slow_cold (beta_095 10.6 %), and a
second NMOS from NL closes the INIT path at ehi. The final core reads +106 uV
and +293 uV at typical.

At code 0.995 about 75 uV of the typical figure is the buffer's input device:
its gate sits on NL with the channel 0.3 V above it, and this kit's gate
current is close to linear in voltage at these levels (about 1 pA/um2 per
0.3 V at fast_hot), so no bias point of a PMOS input pair removes it. The rest,
about 20 uV for the share path and 20 uV for each selected unit, is charge
that the NMOS switches draw from the share network when they close and that
C_NL keeps. The positive sign keeps NL above E in silence (21 mV at code 0.995 at
typical), where compare 2 cannot flag, so false_flags is 0.

What remains open is an input stage whose gate current cancels over level
and corner, or one that samples NL only while nothing leaks, and a share path
whose channel charge returns (complementary or dummy devices sized for a
signal near vref).

## With the integrator output's capacitance on e

The silence bench now carries 1 pF on e, without which its fast_hot run
stopped at compare 1, and it runs at every corner. On nominal devices it
reads, at codes 0.995 and 0.95, +107.9 and +315.8 uV at typical, +50.9 and
+202.8 uV at slow_cold, and +196.0 and +526.4 uV at fast_hot (NL settles 22,
10 and 39 mV above E). Against a bare e, the load raises the code-0.95 error
by about 23 uV at typical and fast_hot and 7 uV at slow_cold, and the
code-0.995 error by at most 4 uV, so the earlier figures were low by that
much: e itself moved at the share edges.

Over 20 mismatch samples (doc/silence.md) the code-0.995 error spreads from
+35 to +62 uV at slow_cold and from -393 to +519 uV at fast_hot. In four
fast_hot samples it is negative, and NL then runs down below vref in silence,
which core-silence-mismatch.md follows up. Which devices carry the spread is
not traced.
