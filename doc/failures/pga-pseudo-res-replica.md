# Pseudo-resistor replica in triode at fast_hot

The pseudo-resistor copies the Vgs of a diode replica fed with 1 nA. With long
NMOS devices (20 um), the replica sat at Vgs = 3 to 60 mV: long NMOS devices in
this kit carry about 1 nA at Vgs = 0 when fast and hot. The diode was then in
triode, its forward current far above 1 nA, and the pseudo-resistor fell by 3
to 8 times: f_hp_hz read 520 Hz at fast_hot with vcm 0.3 V, 1.6 kHz in another
sizing. A PMOS level shift in the replica kept it saturated but needed a
current difference that the corners upset, and it left no headroom at
slow_cold, 1.08 V, with vcm 0.55 V.

The replica and the pseudo-resistor are now minimum-length devices, whose halo
implant keeps Vgs positive at fast_hot (44 mV at 100 pA with the source at
0.14 V). With the plain diode replica, f_hp_hz stays in 140 to 310 Hz over the
corners, both ranges and vcm from 0.14 to 0.55 V.
