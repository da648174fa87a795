# Silence flags under mismatch (open)

Over 20 mismatch samples at slow_cold and at fast_hot the silence bench
(doc/silence.md) raises FLAG in 5 of 39 samples, against 0 frames in every
sample for false_flags_mismatch. The nominal devices and the two samples that
CI runs at each corner do not flag. Two causes show.

At fast_hot the error of a code-0.995 frame spreads from -393 to +519 uV over
the samples (+196 uV nominal), the buffer input gate current and the switch
charge of core-nl-droop.md moved by mismatch. In four samples it is negative.
A downward error is returned by code 0.995 only, 0.5 % of E - NL a frame, so
NL would settle error / 0.005 below E: 15 to 79 mV, which puts it below vref.
There the error grows, and NL falls 1.3 to 3.3 mV a frame in three of the
samples, so it does not settle at all and compare 2 flags every frame. An
upward error only parks NL above E, which is why the nominal devices pass.

At slow_cold sample 14, and at fast_hot sample 4, flag with E equal to NL.
Compare 2 then weighs (E - vref) / 2 - (NL - vref), -5 mV, and the floor
against the offset of latch and buffer, so the offset of these samples
exceeds about 14 mV at slow_cold. The r_eff spread of threshold_mc (standard
deviation 0.011 at slow_cold, doc/threshold_mc.md) puts that offset at about
6 mV sigma, twice the 3 mV that the architecture allows for it, and 14 mV is
then a sample of a few percent.

Open: an NL path whose error keeps its sign over mismatch, or stays small
enough that NL settles above vref, and a latch and buffer offset of 3 mV
sigma. The core is not changed here.
