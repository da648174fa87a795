# Folded cascode could not hold its output at vref

The first integrator OTA was a folded cascode with PMOS inputs. Its output must
rest at vref (0.2 V) at zero input and after reset, where the NMOS cascode and
its sink share 0.2 V, so the sink sat at 87 mV against 100 mV on the other side
and the OTA showed a 1.4 mV systematic offset there, most of the E budget.

The OTA is now a current-mirror OTA with a single high-impedance output node.
The output sink works down to 0.1 V, and the drain of the device that feeds the
PMOS mirror is held near 0.2 V by a cascode so that both sides match at zero
input. Offset at 0.2 V output is below 0.1 mV at typical. The DC gain is lower
(about 35 dB), which costs about 2 % of E at full scale.
