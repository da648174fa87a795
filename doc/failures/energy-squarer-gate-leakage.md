# Squarer switch gate current on the summing node

The first squarer steered the pair and replica drains, and the mirror halves,
with transmission gates of 0.3/1 um on isq. At zero input it drew 88 pA from
the summing node in both swap states, about 30 mV of E in far-field. The
cause was gate tunnelling of the NMOS switches: an sg13_lv_nmos of 0.3/1 um
with its gate at VDD and its channel at 0.2 V passes 73 pA into the channel,
while a 0.15/0.13 um device passes 0.26 pA (the model's gate current grows
much faster with length than with area).

The drain steering now uses one minimum NMOS on each path (signal and
replica), so their gate currents cancel, and the mirror halves are steered at
their drains near VDD by minimum PMOS switches, with the output cascode fixed
on isq. The residue fell to about 1 pA at typical.
