# C_r1 drifted between the sampling edge and compare 2

C_r1 fell about 5 mV/ms at fast_hot with E 20 mV above vref (floor bench, no
C_r2 share), although every PMOS half on it had its gate at ehi. The 0.45 pF
node lost about 2.4 pA. Beside the latch input (core-latch-idle.md), the five
C_r2 share switches and the INIT branch were the cause: each is a minimum NMOS
with its gate at 0 V whose other side sat at vref or at NL, so 20 mV across it
let through 0.2 pA at a gate only 0.2 V below its source. Each is now a
T-switch whose middle node waits at e, so the device on C_r1 has E on both
sides until the share.

The S and unit sampling NMOS now close at ehi rather than VDD, which cut the
pedestal at the sampling edge from -0.67 mV to -0.18 mV at fast_hot.

With these changes and the latch of core-latch-idle.md, the floor bench reads
C_r1 at compare 2 against the sampled E (no C_r2 share, 1.5 ms after the
sampling edge, NL 20 mV above vref) at -0.23 mV at typical, -0.15 mV at
slow_cold and -0.86 mV at fast_hot. With NL 300 mV above vref the fast_hot
figure is -6.5 mV, most of it the latch input (1.2 pA with E at 0.5 V), which
the row does not cover.
