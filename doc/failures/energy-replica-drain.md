# Replica drain away from vref

The pair drains sit on isq and the replica drain is held near vref by a
cascode. A difference between the two drain voltages is not removed by swap,
because it belongs to the roles and not to the devices, and the 0.3/10 um
device moves by 0.044 % per mV of drain voltage. The first cascode bias (a
diode at I0 on vref) left the replica drain 7.5 mV high (DIBL of the cascode,
13 pA), a stacked bias still left 4.8 mV because the replica runs below I0
(its drain sits lower than that of the vcm replica), and with the real PGA the
output common mode sat 5.3 mV above vcm, which moved the replica drain by
4 mV (11 pA drawn, E = +2.3 mV in far-field).

The cascode bias stack now carries a PMOS copy of the replica current itself,
from the subtracting mirror, with the cascode's own drain held by a second
stacked diode, and the vcm replica has a cascode on vcb so that its device
also sees vref. The replica drain is within 0.1 mV of vref at typical with
the real PGA.
