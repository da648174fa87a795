# Energy scale over corners

The squarer's devices run in weak inversion, where each device passes
I = I0 exp(v / (n U_T)) around its bias point. The pair, driven with a sine of
amplitude A at its gates, draws on average 2 I0 (cosh(v / (2 n U_T)) - 1),
which is I0 A^2 / (8 n^2 U_T^2) to first order, and the integrator turns that
into

    E = T_int I0 A^2 / (8 n^2 U_T^2 C_int)

The PGA gain is a capacitor ratio, the pair gates take the PGA outputs
directly, and I0 is a mirror copy of IBIAS (one unit of 0.43 nA in near-field,
four in far-field). The corner therefore moves E through U_T, through the
slope factor n of the stacked square-law device, and through C_int (the MIM
corner).

## Measured full-scale E

`energy_steps` prints `e_fs_mv`, the E of the full-scale frame (80 mV peak at
the PGA output). Figures from `signoff sim signoff/rolvad.toml energy_steps`
on the schematic netlists of this revision.

| Corner | Near-field (far=0) | Far-field (far=1) |
|---|---|---|
| typ (tt, 1.2 V, 27 C) | 389.5 mV | 389.2 mV |
| slow_cold (ss, 1.08 V, 0 C) | 622.6 mV | 596.6 mV |
| fast_hot (ff, 1.32 V, 70 C) | 319.2 mV | 285.8 mV |

U_T alone accounts for a factor (343/273)^2 = 1.58 between 0 C and 70 C. The
measured ratio between slow_cold and fast_hot is 1.95 in near-field and 2.09
in far-field. The rest comes from the slope factor, which is larger in the ss
corner at 0 C, and from the capacitor corner, which acts the other way (wcs
raises C_int at slow_cold). The spread of 2.09 is 3.2 dB of input level, so
the fixed 10 mV floor of compare 2 stands for input levels 3.2 dB apart over
the corners (the followers of the first cut gave 208 to 490 mV far-field,
3.7 dB). At slow_cold E at full scale is above the 0.50 V that the plan
allows; the core's input range (0.2 to 1.0 V) still takes it.

## Narrowing the spread

An I0 that rises as T^2 would cancel the U_T term, the largest part of the
spread. It is not built: it needs a PTAT reference on the squarer side of
IBIAS, for example a weak-inversion Delta-Vgs cell over a kit resistor, at the
cost of one more bias loop and its start-up.
