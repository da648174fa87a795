# Latch did not regenerate at fast_hot

With a 40 nA tail, at ff and 70 C the winning output stopped at 0.6 to 0.7 V:
the off-state leakage of the 1/0.5 um NMOS cross pair and of the reset devices
took most of the tail current, and the SR latch read the half-level outputs
at random. NMOS leakage in this kit grows with channel length at these sizes
(reverse short-channel effect), so the long devices were the worse choice.

The tail is now 100 nA and the NMOS cross pair is 2/0.13 um. The latch
resolves 1 mV steps at 0.2 and 0.5 V at typical, slow_cold and fast_hot.
