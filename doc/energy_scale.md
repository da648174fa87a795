# Energy scale over corners

The squarer's devices run in weak inversion, where each device passes
I = I0 exp(v / (n U_T)) around its bias point. The pair, driven with a sine of
amplitude A at its gates, draws on average 2 I0 (cosh(v / (2 n U_T)) - 1),
which is I0 A^2 / (8 n^2 U_T^2) to first order, and the integrator turns that
into

    E = T_int I0 A^2 / (8 n^2 U_T^2 C_int)

The PGA gain is a capacitor ratio and I0 is a mirror copy of IBIAS, so neither
moves much with the corner. A at the gates is the PGA output divided by the
slope factor of the source follower in front of each device. The corner
therefore moves E through U_T, through the slope factors of the square-law
device and its follower, and through C_int (the MIM corner).

## Measured full-scale E

`energy_steps` prints `e_fs_mv`, the E of the full-scale frame (80 mV peak at
the PGA output). Figures from `signoff sim signoff/rolvad.toml energy_steps`
on the schematic netlists of this revision.

| Corner | Near-field (far=0) | Far-field (far=1) |
|---|---|---|
| typ (tt, 1.2 V, 27 C) | 373.6 mV | 391.2 mV |
| slow_cold (ss, 1.08 V, 0 C) | 515.9 mV | 490.1 mV |
| fast_hot (ff, 1.32 V, 70 C) | -0.9 mV (squarer dead) | 208.6 mV |

U_T alone accounts for a factor (343/273)^2 = 1.58 between 0 C and 70 C. The
rest of the far-field spread (2.35 between slow_cold and fast_hot) comes from
the operating point at fast_hot, where the 0.3/10 um square-law device sits at
Vgs of about 47 mV and its follower sink has little headroom, so the follower
slope factor and the device's own slope factor both grow. In near-field at
fast_hot the device needs a negative Vgs at I0 = 0.43 nA and the squarer does
not work at all (see the failure note on the squarer at the corners).

With the fixed 10 mV floor of compare 2, the spread of 117 mV to 281 mV of
burst E seen in the frames bench is a spread of 3.8 dB in the input level that
the floor stands for.

## Narrowing the spread

An I0 that rises as T^2 would cancel the U_T term, which is the largest single
part of the spread. It is not built. It needs a PTAT reference on the squarer
side of IBIAS (for example a weak-inversion Delta-Vgs cell over a kit
resistor), and in near-field at fast_hot it does not help on its own, because
I0 would rise only to about 0.56 nA against the 0.68 nA that the square-law
device passes at Vgs = 0.
