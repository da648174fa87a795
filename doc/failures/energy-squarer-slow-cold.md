# Replica-drain amplifier stopped the slow_cold benches

The zero-input E at fast_hot near-field (-4.97 mV) was traced to five
currents into the summing node, the largest the replica drain 4.6 mV above
isq (+1.95 pA), then MQO's drain (+1.0 pA) and the OTA input gate (+0.96 pA).
A squarer with a small pmos-pair amplifier holding the replica drain at vref
(3.5 nA tail, 0.6 pF compensation), a 0.15/1 um pmos copying MQO's drain
leakage onto the replica drain, 0.2/20 um mirror pmos and nmos-only steering
on the vcm_sense side, together with an OTA input pair of 0.5/1 um, met
e_zero, e_step_min and e_step_max at every corner in both ranges in
energy_steps, and the planted replica fault was caught.

In the CI run of revision dc91397 the same squarer left the PGA, squarer and
bias without an operating point at slow_cold: pga_ac at slow_cold near-field,
startup, startup_high, frames at slow_cold and the model benches at slow_cold
near-field all stopped with 'timestep too small' (on far, ibias or e) after
dc and source stepping failed. energy_steps had been run at slow_cold, but
pga_ac and startup had been run only at fast_hot and typ. The squarer and the
OTA of revision bf01dc8 are back in the product, so e_zero misses at fast_hot
near-field again (signoff/pending), and the amplifier needs a start-up path
before it can return.
