# Near-field reset settled too slowly

In near-field the 30 pF far-field plates are parked at vref, so during reset
they load the output through the closed T-switch. With a 20 nA tail the loop
crossed unity at 1.3 kHz, a time constant of 126 us against 250 us of reset.
The tail is now 40 nA (2.2 kHz, 72 us), and charge sharing with the parked
plates leaves only 4.5 % of E to settle, so the residue at the start of
integration is about 0.14 % of the previous E.
