# Energy path at the corners

The first cut met the energy rows at typical only. At fast_hot in near-field
the 0.3/10 um square-law NMOS passed 0.68 nA at Vgs = 0, more than I0
(0.43 nA), so the followers and the vcm replica ran into the ground and the
squarer did not work. At slow_cold the stacked-diode PMOS mirror left its input
at 0.33 V, below what the second replica cascode MC2 needs, and the squarer
drew 6.6 pA at zero input. About 3 pA more reached the summing node from the
integrator at fast_hot.

The squarer now uses stacks of sixteen 0.5/0.13 um NMOS as square-law devices
(the halo implant of the short device keeps Vgs at I0 positive at fast_hot),
drives them without followers, and takes the mirror's input cascode gate from
a weak diode, so the mirror is a low-voltage cascode. The integrator input
wells sit on the tail, the reset has no PMOS on the summing node, and the
OTA's M5 cascode is biased from vref. Figures from `signoff sim
signoff/rolvad.toml energy_steps` on the schematic netlists of this revision:

| Corner, range | e_ratio_min | e_ratio_max | e_zero_mv | e_fs_mv |
|---|---|---|---|---|
| typ, near | 3.63 | 4.22 | +0.84 | 389.5 |
| typ, far | 3.73 | 4.15 | +0.59 | 389.2 |
| slow_cold, near | 3.85 | 4.35 | +0.54 | 622.6 |
| slow_cold, far | 4.03 | 4.21 | -0.02 | 596.6 |
| fast_hot, near | -147.8 | 5.10 | -4.89 | 319.2 |
| fast_hot, far | 3.51 | 4.07 | +0.85 | 285.8 |

Every row is met except fast_hot near-field, where about 3.5 pA flow into the
summing node over the integration and the last step collapses.

## Causes left at fast_hot near-field

- The OTA input device still tunnels about 1.1 pA into isq (1.5 mV of E on
  10 pF). Devices narrow enough to stay below 0.1 pA (W of 0.15 um) have an
  offset spread of more than 10 mV, which adds straight to E.
- The replica cascode MC and its bias diode MCB run at Vgs = Vds of 37 mV, below
  the saturation voltage, so the replica drain sits 4.9 mV above isq.
- The mirror devices need only Vsg = 0.23 V there, so the input cascode MQI has
  49 mV across it and the two halves differ by 6.8 mV in Vsd.

## Attempts at the fast_hot near-field rows

1. Integrator input wells on the tail and an NMOS-only reset on isq. The
   integrator's current into isq at fast_hot fell from 2.9 to 0.95 pA, and
   e_zero from -17.5 to -14.8 mV (-5.6 to -4.9 mV far-field).
2. The squarer rebuilt as above. The near-field squarer works at fast_hot
   (e_fs_mv 315.9) and e_zero went to -7.74 mV; far-field reached ratios 4.19
   to 6.16 with e_zero -1.77 mV, slow_cold met every row.
3. The OTA's M5 cascode biased from vref instead of a narrow diode. The OTA's
   systematic offset at fast_hot went from -1.68 to +0.34 mV (slow_cold +0.96
   to -0.10 mV), which closed fast_hot far-field and left near-field at
   -4.89 mV.
4. MC and MCB as stacks of two 0.6/0.13 um NMOS (not kept). The replica drain
   came within 0.8 mV of vref at fast_hot and near-field e_zero rose to
   -2.89 mV, with ratios 4.27 to 8.62, but at slow_cold far-field MC2 kept only
   40 mV of Vds and the run stopped with a time step too small at 50 ms.

Two further squarer variants were tried before the present one and dropped:
MC and MCB as stacks of four 0.6/0.13 um with a 4/1 um mirror cascode (e_zero
-92 mV at fast_hot near-field, the input cascode in triode), and single
sixteen-device MC and MCB stacks with a second output cascode on isq (e_zero
-4.2 mV at typical near-field).

The next step is a regulated replica drain: a small amplifier holding nr at
vref, with both mirror halves cascoded into nodes near 0.2 V. Its input device
on nr can be a copy of the OTA input device at the same current, so that its
gate current cancels that of the OTA on isq.

## Fast_hot near-field closed

An operating point of the energy path at zero input, with the summing node
held by the integrator and ammeters on each branch into isq, split the
3.8 pA at fast_hot near-field into four parts. Gate currents and junction
leakage, not I0, set every one of them, so each lands hardest on the 10 pF
range at the fast corner:

| Part | Into isq at fast_hot near-field |
|---|---|
| replica drain nr 4.6 mV above isq (MC at Vds 50 mV, MCB at 36 mV, both below saturation) | +1.95 pA |
| OTA input device gate current (1/4 um) | +0.96 pA |
| MQO drain on isq: gate-to-drain tunnelling and gate-edge junction leakage, 0.5 pA each | +1.0 pA |
| replica gates 33 uV above the pair gates: the on NMOS of the vcm_sense steering tunnels 3.4 pA each into the PGA's sense network | +0.76 pA |
| mirror gate current on nm (three 0.3/20 um PMOS) | about -1 pA near-field, -5.9 pA far-field |

The changes, each against its own part:

- A PMOS-pair amplifier drives the gate of MC and holds nr at vref (within
  0.3 mV near-field and 0.9 mV far-field over the corners). Its load mirror
  is a pair of sixteen-device stacks of 0.5/0.13 um NMOS, which stay
  saturated from 0.04 V (fast_hot) to 0.45 V (slow_cold). The loop crosses
  unity at 10 to 12 kHz with 89 degrees of margin (ac with the loop broken
  at the MC gate, every corner and range), so it settles well inside a half
  frame after SWAP.
- The OTA input pair is 0.5/1 um. Its gate current at fast_hot is 0.16 pA,
  against 0.2 pA allowed. The offset sigma of the pair rises from 1.6 to
  4.4 mV (2.2 mV um of the kit), and it adds straight to E.
- MQR, a 0.15/1 um PMOS with drain and source on nr and its gate on vbp,
  copies the drain-side leakage of MQO onto the replica side, where the
  mirror returns it to isq with the opposite sign.
- The mirror devices are 0.2/20 um, half the gate area.
- The vcm_sense side of the replica gate steering is NMOS only (the node
  never rises above 0.45 V), which removes the off PMOS leakage into the
  sense network.

Figures from `signoff sim signoff/rolvad.toml energy_steps` at each corner
and range on the schematic netlists of the revision that carries this note:

| Corner, range | e_ratio_min | e_ratio_max | e_zero_mv | e_fs_mv |
|---|---|---|---|---|
| typ, near | 3.48 | 4.20 | +1.15 | 366.4 |
| typ, far | 3.74 | 4.15 | +0.55 | 364.8 |
| slow_cold, near | 3.80 | 4.33 | +0.60 | 529.6 |
| slow_cold, far | 3.98 | 4.22 | +0.10 | 509.8 |
| fast_hot, near | 4.17 | 4.52 | -0.69 | 325.7 |
| fast_hot, far | 3.22 | 4.05 | +1.53 | 287.2 |

`int_ac` gives at least 87.35 degrees over the same six runs. What is left
at fast_hot is the 33 uV on vcm_sense (the NMOS steering alone still tunnels
into the sense resistors) and the mirror gate current, which pull the two
ranges apart: near-field has 0.31 mV to its lower limit and far-field
0.47 mV to its upper one. A lower-impedance vcm_sense would remove the first.

At the crossings of `benches/crossings.toml` (energy_steps alone, revision
6015245) every energy row is met except fast_wcs near-field, the fast corner
at 1.32 V and 70 C with the wcs passives: e_zero -1.03 mV and e_ratio_max
5.03, by 0.03 past each limit.

The replica-drain amplifier and the smaller OTA pair described above were
taken out again: with them the PGA and squarer found no operating point at
slow_cold (doc/failures/energy-squarer-slow-cold.md).
