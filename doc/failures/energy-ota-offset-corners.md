# Integrator offset at the corners

E is read as V(e) - VREF, and after reset e sits at the OTA's offset, so the
offset adds straight to E. The M5 cascode MC5 took its gate from a diode
stack on a narrow 0.8/10 um NMOS diode, meant to sit near 0.2 V. At fast_hot
that diode gave 0.12 V and at slow_cold 0.25 V, so M5's drain sat 62 mV below
and 41 mV above the output (vref). The systematic offset in unity feedback was
-0.08 mV at typical, -1.68 mV at fast_hot and +0.96 mV at slow_cold.

The cascode diode MCD now has its source on inp, which is vref in the
integrator, and runs at the same current density as MC5, so M5's drain follows
vref at every corner. The offset is now +0.11, +0.34 and -0.10 mV. The VREF
pin sinks the 20 nA of the cascode stack, as it already sinks the squarer's
replica copy.
