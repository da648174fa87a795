# PGA closed-loop edge held up by the Miller zero

The first cut compensated the two-stage OTA with a bare Miller capacitor. With
the second stage at 80 nA, gm6 was only about 2.2 uS, so the right-half-plane
zero gm6/(2 pi Cc) sat near 16 kHz, three times the loop crossover. Above it
the open-loop gain flattens at about gm1/gm6, and the closed-loop gain fell so
slowly that pga_ac measured f_lp_hz near 25 kHz at typical, although the loop
crossed unity at 4.9 kHz with 63 degrees.

A nulling resistor in series with each Miller capacitor moves the zero out of
the right half plane (see pga-nulling-resistor).
