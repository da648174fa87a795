# Squarer at the corners (open)

The energy path meets its rows at typical in both ranges, but not at the
corners, for three reasons found in a first look.

At fast_hot in near-field the squarer stops working (E at full scale is
-3.6 mV). The 0.3/10 um square-law NMOS passes 0.68 nA at Vgs = 0 there, more
than I0 (0.43 nA), so the follower and the vcm replica run into the ground
and vcm falls to 35 mV. In far-field the same device sits at Vgs = 47 mV and
still works, but E at full scale drops to 0.21 V. An sg13_lv_pmos of the same
size needs Vsg = 0.16 V for 0.43 nA at fast_hot, so PMOS square-law devices
(with an NMOS subtracting mirror) are the likely fix.

At slow_cold (1.08 V) the PMOS stacked-diode mirror leaves its input node at
0.31 V, below the 0.73 V gate of the second replica cascode MC2, so MC2 drops
out of saturation, the replica drain sits 2 mV below vref, and the squarer
draws 12.5 pA at zero input (E = +5.6 mV in far-field, E ratio 2.7 at the last
step). A low-voltage cascode mirror would give back about 0.3 V.

At fast_hot in far-field about 10 pA of junction and gate leakage reaches the
summing node besides the squarer residue, and E at zero input is -5.6 mV.
