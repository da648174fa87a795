# Model tracker extraction over its run time

The first tracker run of the model bench clocked the latch in every one of 22
frames of 2 ms (eight shares for 1 - beta, fourteen compare levels 2 mV apart
for the offset and the floor) and held NL for 14 ms after them. On the
extracted core it took about 280 CPU-seconds at typ, and the whole model run
372 s, against about 3 CPU-minutes. Cut runs of the same deck showed that the
time follows the edges and not the maximum step: 20 ms cost 113 s with a 20 us
and 114 s with a 100 us step limit, the INIT frame 7 s and each frame about
10 s.

The share frames now leave the latch idle, since 1 - beta and the ratio are
read from NL and the sampling bus, and the compare levels are 3 mV apart from
-4 to +17 mV (eight frames). Offset and floor are then known to 1.5 mV. The
whole model run then took 176 CPU-seconds at fast_hot far-field, and 196 s at
fast_hot near-field once the zero-input run of the whole path was added.
