# Integrator loop gain without a dc path

In the integrate configuration C_int gives no dc feedback. With 1 Tohm across
C_int for the operating point, the summing-node leakage at fast_hot (about
16 pA) put the output at 54 mV, and the loop gain never exceeded one. The
squarer output resistance (0.1 to 0.5 Gohm) also makes the integrator lossy
below 10 to 50 Hz. The bench now holds the operating point through 1 Gohm and
sweeps from 100 Hz.
