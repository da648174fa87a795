# NL droop from gate tunnelling (open)

Between shares NL rises by 160 uV at typical (about 0.1 pA), 35 uV at
slow_cold and 1.6 mV at fast_hot (about 1 pA, twenty times the 50 fA budget).
Junction leakage is a small part. Most of it is gate tunnelling through the
thin lv oxide: the PMOS halves of the three T-switches on NL, gate at VDD over
a drain at NL (about 30 fA each at typical and 0.35 to 0.5 pA at fast_hot,
at 0.15 um width), only partly offset by the NMOS halves, and the buffer's
0.3/1 um input gate (10 to 60 fA). At code 0.995 the typical droop is about
10 % of the 1.5 mV step and sets err_0995_pct there; at fast_hot the beta bench
reads 22 % at 0.95 and 129 % at 0.995.

Not fixed yet. The overlap current falls steeply with the voltage across it,
so the fix in view drives the NL-side devices of the T-switches, when off, to
levels a few hundred mV either side of nlh (from two small followers) instead
of VDD and VSS. Sizing the PMOS and NMOS halves so that their currents cancel
works at one NL level and one corner only, and one T-switch on NL in front of a
node shared by both arrays and the INIT path would only remove two thirds.
