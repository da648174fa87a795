# Realized 1 - beta depends on the NL level

The first beta bench preset NL at vref + 300 mV only, while the frames run NL
about 20 mV above vref, where the first cut gave +47 % at typical and -75 % at
slow_cold at code 0.995. The bench now runs both levels in one run, four
frames each, and each row reads the worst of both levels and both arrays.

At NL 20 mV above vref (E about 300 mV above NL in every frame) the final core
reads, at code 0.995, 9.5 % at typical, 5.1 % at slow_cold and 18.7 % at
fast_hot. At 300 mV the fast_hot figure is 33.7 %: NL loses 0.25 mV over the
hold (about -0.15 pA at 0.5 V from the buffer input and the two NL-side NMOS,
the INIT one adding -60 fA), and the share of a single unit 300 mV below NL
leaves another 0.25 mV, which the ten-unit share of frame 4 does not show.
Its cause is not isolated.

## Code 0.995 at fast_hot (open)

Three attempts are recorded, each read by the beta bench at fast_hot on the
schematic, worst of both arrays:

| Attempt | Change | 1 - beta error at code 0.995 |
|---|---|---|
| 1 | first cut: T-switches with PMOS halves whose gates sit at VDD, one hold for both arrays | 129 % (NL 300 mV above vref) |
| 2 | NL joined to the share bus by one NMOS driven one \|Vgs\| above NL, each array held on its own | 26 % (300 mV) |
| 3 | INIT path through its own NMOS with the selects at ehi, so the slow_cold INIT frame settles | 33.7 % (300 mV), 18.7 % (20 mV) |

Attempt 3 was kept because it closes beta at code 0.95 at slow_cold (6.4 %
against 10.6 %) and the NL error of the INIT frame. What is left at fast_hot
is the hold droop of NL (about -0.15 pA) and the residue of the one-unit share
300 mV below NL, whose source has not been found.

At slow_cold the 300 mV level had the least margin at code 0.95. With their
gates one |Vgs| above NL, the NMOS share path and the INIT path were just below
threshold at 0.5 V and 1.08 V: the INIT frame left NL 6.5 mV short of E and ten
units at 0.8 V fell short of NL within the 250 us share (8.7 %, then 10.6 %
once INIT was fixed). With the INIT path and the selects at ehi it reads
6.4 %.

The slow_cold step seen in the first cut's frames (about 1 mV lost in every
normal frame) is not in the new core: at slow_cold the frames at 20 mV above
vref realize 1 - beta within 5 % of code and NL moves by about 20 uV over the
hold.
Its cause in the first cut was not isolated either. The frames bench with the
new sequencer is the run that will show whether it is gone.
