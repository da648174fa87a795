# NL runs above the reference chain in the frames bench

frames judged only the flags, so an NL chain that drifts from the reference
passed as long as no decision flipped. frames_post now prints nl_err_mv, the
largest distance of NL(1) to NL(4) from the reference chain started at the
measured NL0 and fed with the measured E, with a row of at most 0.5 mV.

The first run, at typical, far-field, with the hold split per array and the
inputs 50 mV apart, read 2.14 mV. NL gains about 0.5 mV a frame on the
reference in every frame, noise and burst alike: NL(1) = 18.05 mV against
17.42 mV after a noise frame whose E (14.5 mV) lies below NL(0) (17.57 mV).
At slow_cold, far-field, the same bench read 4.11 mV the other way: NL loses
about 1 mV a frame on the reference (NL(4) = 20.69 mV against 24.79 mV), while
the flags stayed right. The cause is on the held NL node of the decision core
(charge and leakage during the hold and the share), so the rows stay open
until the core is reworked.
