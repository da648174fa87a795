# Model PGA edges taken as poles

The model's PGA is a first-order high-pass and a first-order low-pass around a
mid-band gain. Its first parameters used the 3 dB edges that pga_ac measures
(3 dB below the peak) as the two poles. The poles are only about five octaves
apart, so the peak sits 0.24 dB below the mid-band gain and each 3 dB edge lies
about 5 % outside its pole: a band-pass with poles at 200 Hz and 6.8 kHz has its
edges at 190 Hz and 7.17 kHz. The fit's own test, on such a response, read
those edges in place of the poles, so the model's band would have been wider
than the amplifier's by that much.

The extraction now finds the poles whose model edges fall on the measured ones
(a few fixed-point steps) and sets the mid-band gain so that the model meets
the measured gain at the geometric centre of the band.
