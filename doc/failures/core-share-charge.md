# Share charge and share settling

## Share charge

In silence, with E equal to NL, every share left NL higher than the
reference, about 20 uV for each selected unit. A one-share deck run by hand on
the schematic core (E = NL = 0.5 V, NL preset by .ic, NL read 50 us before the
share and 650 us after it) showed +215 uV for ten units and +21 uV for one at
typ, and +254 uV for ten units at fast_hot. The select switches closed at ehi,
about 0.7 V above the channel, so each drew channel and overlap charge from
the share network when it closed, and C_NL kept it. When the selects opened
they returned that charge to the units and to c1, which are resampled or held
before the next share, because the link opened with them.

The fix has three parts.

- Every select and both branches have a dummy on their common node, driven
  from the switch's own gate through an inverter, so that the dummy opens just
  after the switch closes and returns its charge to the share network. The
  dummy of a 0.2 um select is 0.17 um, which balances ten units at typ within
  2 uV. Each 10 nm of dummy width moves a ten-unit share by about 10 uV.
- The link opens first. release (nshare through a kit delay cell) holds the
  pull-down of every select and branch driver and the closing of the holds,
  so every edge after the link lands on c1, nlbus or the units. A half-size
  dummy on nlbus made the link's own error worse (-16 uV a share): the
  link's charge lands on C_NL at both edges, so it gets no dummy.
- The selects close at nlon instead of ehi. That shrinks their charge and
  stops the gate current of 0.34 pA that a 0.3 um select 0.6 V above its
  channel drives into the share network at fast_hot.

With these the same deck reads +1.5 uV for ten units and -0.9 uV for one at
typ, and -47 and -57 uV at fast_hot, of which about 21 uV is NL's own hold
leakage over the deck's window. At fast_hot the off dummies pull about
0.2 pA out of c1 through their gates during the share, which sets their
width: wider dummies on c1 made the fast_hot share worse (-130 uV for ten
units with 0.3 um dummies at ehi).

The silence bench at typ on nominal devices (`signoff sim signoff/rolvad.toml
silence --corner typ --schematic --samples 0`, revision 82eed86) reads +72 uV
at code 0.995 and +85 uV at 0.95, a gap of 13 uV, against +108 and +316 uV
recorded in core-nl-droop.md. The silence bench at fast_hot on nominal devices
(`signoff sim signoff/rolvad.toml silence --corner fast_hot --schematic`,
revision 82eed86) reads +132 uV at code 0.995 and +245 uV at 0.95, against
+179 and +511 uV on revision bf01dc8. The gap between the codes falls from 332
to 113 uV. The rest of the fast_hot error is the buffer input's gate current
(+120 fA into NL at 0.21 V) against the off links' gate and junction leakage
(about -26 fA) and the leakage of the off dummies during the share.

Over six mismatch samples at fast_hot (`signoff sim signoff/rolvad.toml
silence --corner fast_hot --schematic --samples 6 -j 2`, revision 82eed86)
the code-0.995 error spans +86 to +516 uV and the code-0.95 error +153 to
+642 uV, and no sample flags. The spread is the buffer offset on the held path
(core-buffer-offset.md), which this change does not touch.

## Share settling at slow_cold

The link and the branch, both 0.15 um at nlon, carried the charge of all ten
units in series and were just below threshold at 0.5 V and 1.08 V. The
one-share deck at slow_cold left the units 4.0 % of E - NL above NL at the end
of the share, 10 units at +300 mV. The link and branches are now 0.3 um and
the selects 0.2 um, which leaves 0.08 % in the same deck, and the beta bench
prints the residual (residual_pct). The selects at nlon settle as well as at
ehi: the source of a select is the lower of its unit and c1, so its gate stays
one |Vgs| above whichever side is lower.

`signoff sim signoff/rolvad.toml beta --schematic` of revision 82eed86:

| Corner | beta_095 error | beta_0995 error | Residual |
|---|---|---|---|
| typ | 4.64 % | 4.79 % | 0.13 % |
| slow_cold | 4.09 % (7.14 % before) | 1.66 % | |
| fast_hot | 8.43 % | 35.5 % | |

The realized 1 - beta at code 0.95 at slow_cold is now 0.0480, within 1 % of
the capacitor ratio 0.5/10.5. Code 0.995 at fast_hot still fails. NL falls
about 390 uV over each hold at NL = 0.5 V there (droop_uv), mostly the gate
and junction leakage of the off link (114 fA at 0.3 um) and INIT link (61 fA)
to their gates at 0 V, so the wider link costs this row.

## Simulator trap (open)

In the core benches e is a node of device capacitance behind 100 kOhm, and
several versions of the share order stopped with 'timestep too small' on e at
a share edge. Holding the pull-up of each select driver until release stopped
beta at slow_cold, so the selects close on their own edge. The bus hold was
tried three ways: opened on nshare and closed on release (the version kept),
moved on nshare at both edges, and driven as the complement of the link. Each
stops one bench: the kept one the floor deck at slow_cold (5.5 ms, the start
of its second share) and at typ (6.25 ms, at NL 300 mV above vref), the
second beta at slow_cold (112.25 ms), the third beta at fast_hot (65 ms).
1 pF on e did not cure the floor deck at slow_cold (it stopped at 11.75 ms). The kept version runs beta at three corners,
silence at typ and fast_hot with six samples, frames at typ and threshold at
slow_cold, where one of two searches was repeated with a shorter step, as the
bench already did on some samples before this change. The silence and
threshold benches carry 1 pF on e for this reason. The beta and floor benches
do not.

## Floor at slow_cold (open)

With the bus hold moved on nshare at both edges, the floor deck of signoff's
slow_cold run, rerun by hand on the schematic core, finds the compare-2 floor
at NL 20 mV above vref at 8.84 mV, as before the change (8.76 mV). At NL 300
mV above vref the decision now changes three times over the V_F steps, so the
deck gives no figure, where the core before the change gives 6.69 mV. The
cause is not traced. The c1 hold now closes about 250 us earlier, on release
at the end of the share instead of at the rise of cycle 31, and nlon carries
22 more driver inverters.

## On the drawn core

The select dummies did not survive extraction. Their gate tracks couple to c1
and c2 as well, so on the extracted core they took more charge from the
common node than the selects left there (beta at code 0.995 read 31 % at typ,
an offset of -0.24 mV a share), and they are removed. The branch dummies stay.
The share path also closes at nlhi instead of nlon, because at nlon ten units
did not settle at slow_cold on the drawn core, and the link is back at
0.15 um. Both steps are recorded in layout-gate-rail-sag.md.
