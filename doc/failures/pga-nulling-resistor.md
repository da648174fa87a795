# Fixed nulling resistor fails at the corners

A kit rhigh resistor of 1.8 MOhm in series with the Miller capacitors worked at
typical but not at the extremes. At slow_cold the resistor is 25 % high while
gm1 is at its largest, so the loop gain settled on a plateau of beta gm1 Rz,
about 1.5, from 10 kHz to 30 kHz, and f_lp_hz read 650 kHz in the near-field
range. At fast_hot the resistor is 25 % low while gm6 is at its smallest, so
Rz fell below 1/gm6 and the zero returned to the right half plane (f_lp_hz
11 kHz, 60 degrees). With gm6 a quarter of gm1 no fixed value satisfies both
Rz > 1/gm6 and beta gm1 Rz well below 1.

The resistor is now a weak-inversion NMOS at Vds = 0, four times a 10 nA
diode replica sourced at the first-stage output. Like 1/gm6 it goes as UT
over a bias current, so it stays within 0.95 to 1.45 times 1/gm6 over the
three corners (1.3 MOhm at typical). f_lp_hz stays in 6.2 to 8.0 kHz over the
corners and both ranges.
