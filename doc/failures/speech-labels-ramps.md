# Speech labels counted the syllable ramps

The synthetic-speech generator first labelled a frame as speech when it held
at least 4 ms (64 samples) of any syllable segment. Three frames of the
model_frames record (seed 20261222) were labelled speech while their power sat
less than 10 dB above the noise at 40 dB SNR: each held only the first 5 ms of
a 20 ms raised-cosine rise or the last 5 ms of a 40 ms fall. A syllable now
counts from half way up its rise to half way down its fall. Every speech frame
then sits more than 10 dB above the noise, and tests/speech_test.tcl checks
it. Phrase pauses were shortened from 0.4 to 1.2 s to 0.3 to 1.0 s and vowels
lengthened from 90 to 200 ms to 120 to 240 ms, so 40 to 49 % of the frames
of seeds 1, 2, 3 and 20261222 hold speech.
