# Integrator loop gain without a dc path

In the integrate configuration C_int gives no dc feedback. With 1 Tohm across
C_int for the operating point, the summing-node leakage at fast_hot (about
16 pA) put the output at 54 mV, and the loop gain never exceeded one. The
squarer output resistance (0.1 to 0.5 Gohm) also makes the integrator lossy
below 10 to 50 Hz. The bench now holds the operating point through 1 Gohm and
sweeps from 100 Hz.

The operating point of every analysis in int_ac needs dynamic gmin stepping,
which completes at every corner (no source stepping, no transient fallback).
An operating point from a power-up transient was tried with ngspice's optran
(`optran 0 0 0 10u 4m 100u`, with and without the supply ramp and with 1 us
steps): the transient stops with a time step too small at every trial, so the
bench keeps the Newton operating point. The 1 Gohm across C_int stays, because
in the integrate configuration a power-up leaves C_int at an arbitrary charge,
while in operation integration always starts from the reset state that the
resistor stands for.
