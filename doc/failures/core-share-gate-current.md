# NL climbed during the share

The beta bench showed NL rising by 0.17 mV during every 250 us share, about
7 pA. The source was gate tunnelling of the NMOS halves of the sh T-switch
while on (gate at VDD, channel near NL): 0.3/0.5 um devices have about 0.15 um2
of gate over the channel, and the thin lv oxide leaks tens of pA per um2 at
0.7 V. At code 0.995 this alone was +11 % of 1 - beta.

Every device of the T-switch is now 0.15/0.13 um, a seventh of the gate area,
which also cuts its charge injection. The share error left at code 0.995 is
about +2 %, the plate parasitic expected from the wire-load estimate.
