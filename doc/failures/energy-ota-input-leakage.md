# Integrator input pair gate current

With a 4/4 um PMOS input pair the near-field zero-input E drifted by -1.1 mV
over an integration: the device on isq passes 1.2 pA from its channel (at the
tail, 0.6 V) into its gate. The current follows the gate width rather than
the area (2/1 um: 0.26 pA, 1/1 um: 0.13 pA). The pair is now 1/4 um, about
0.13 pA at typical, which costs matching area and so offset spread.

At fast_hot the 1/4 um device with its well at VDD still passed 2.2 pA into
isq, and the off PMOS of the reset T-switch another 0.7 pA. The input wells
now sit on the tail, which removes the body effect, lowers Vsg by about 0.12 V
and halves the gate current (1.1 pA). The reset is its own leaf, int_reset,
with only NMOS on the summing-node side, since isq and the middle node never
leave vref. The integrator now puts 0.95 pA into isq at fast_hot (operating
point, isq held at vref).

The pair is now 0.5/1 um. In the integrator at fast_hot its device on isq
passes 0.16 pA (0.08 pA at typical), within the 0.2 pA allowed for the
summing node, because both the width and |Vsg| are smaller and its drain
sits 90 mV below the gate. The price is an offset sigma of 4.4 mV for the
pair instead of 1.6 mV.

The 0.5/1 um pair is not in the product: it went with the replica-drain
amplifier, which stopped the slow_cold benches
(doc/failures/energy-squarer-slow-cold.md).
