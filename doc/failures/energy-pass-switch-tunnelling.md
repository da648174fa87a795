# The integrator's pass switch tunnelled into the summing node

The freeze path puts a minimum NMOS in series between the squarer output and
the integrator's summing node, closed for the whole integration. Its gate was
first driven from VDD by a kit inverter, so 1.1 V lay across the oxide over a
channel at vref. At fast_hot, near-field, energy_steps read a zero-input E of
-9.13 mV against -4.97 mV on the same revision without the switch, about
3 pA more into the summing node, and E at -18 dBFS fell below zero.

The pass switch now closes at passon, one |Vgs| of a PMOS follower above vref
(the core's level cell, built inline in `spice/integrator.spice` and biased
from the OTA's own mirror). Its inverter runs from passon. energy_steps at
fast_hot, near-field, then read -4.96 mV, and at slow_cold E at full scale is
525 mV near-field and 507 mV far-field, so the switch still passes the
squarer's current where its gate overdrive is least. The dump switch to vref
keeps its VDD gate: while it is closed its gate current flows into vref, and
while it is open its gate is at 0 V with vref on both sides.
