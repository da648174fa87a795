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

With the reworked core the typical far-field frames read 4.04 mV (3.98 mV
near-field, about 4 mV at slow_cold and fast_hot too). The share now moves NL
as the reference does (+0.91 mV in burst frame 2 at code 0.995), but NL falls
about 60 uV/ms through every hold, noise and burst frames alike and at every
corner, about 0.4 to 0.6 pA out of C_NL, where the core's own beta and silence
benches see NL rise about 5 uV/ms at the same level.

Zero-volt probes on NL in a 34 ms cut of the frames bench (typ, far-field,
averages from 22 to 30 ms) put 0.17 pA into the buffer's input gate and
0.22 pA through the idle INIT link device, while the link device beside it,
on the same two nodes with its gate at the same 0 V, passed 1.2 fA. 0.22 pA
is ngspice's gmin (1e-12 S) times the 0.217 V on NL. With `.option
gmin=1e-15` added to the same cut, NL rises 4.0 uV/ms, the INIT link device
passes 1.5 fA and the buffer gate 0.04 pA the other way, as in the core
benches. The droop is therefore a simulator conductance, not a leak of the
circuit. An ideal 10 nA bias in place of the bias block's output, a larger
time step and abstol = 1e-14 in the beta bench changed nothing.

Not fixed in this revision: the frames and range_change decks still run with
the default gmin, so nl_track_far and nl_track_near stay open with the figures
above. The next step is gmin = 1e-15 in the whole-circuit decks (and a check
of every bench that judges a held node), then the rows rerun at the three
corners.
