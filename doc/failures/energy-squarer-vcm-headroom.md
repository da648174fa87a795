# Square-law devices left vcm near 0.13 V

A long and narrow NMOS does not raise the weak-inversion gate voltage in this
kit as far as W/L suggests: 0.15/10 um needs 0.13 V at 1.6 nA and 1/1 um
needs 0.08 V, although W/L differs 66 times. With the pair gates on the PGA
outputs, vcm would sit at 0.09 to 0.13 V at typical and lower at fast_hot,
below the headroom of the PGA output stage.

Each square-law device is now driven by its own NMOS source follower, and the
vcm replica is the same follower and device in a diode loop. The follower
lifts vcm to 0.29 V (near-field) and 0.35 V (far-field) at typical. It is
swapped together with its device, so its offset averages out with the rest.
The follower attenuates the signal by 1/n, which the choice of I0 absorbs.

The followers were later removed. The square-law devices are now stacks of
short NMOS, whose higher threshold sets vcm at 0.18 to 0.44 V over the corners
without a level shift (see the note on the energy path at the corners).
