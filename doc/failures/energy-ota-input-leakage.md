# Integrator input pair gate current

With a 4/4 um PMOS input pair the near-field zero-input E drifted by -1.1 mV
over an integration: the device on isq passes 1.2 pA from its channel (at the
tail, 0.6 V) into its gate. The current follows the gate width rather than
the area (2/1 um: 0.26 pA, 1/1 um: 0.13 pA). The pair is now 1/4 um, about
0.13 pA at typical, which costs matching area and so offset spread.
