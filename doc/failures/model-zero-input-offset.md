# Model zero-input E without the PGA

The model's summing-node leakage and reset step were first taken from the
squarer and integrator alone, with the squarer's gates driven from sources
around the PGA's output common mode. At fast_hot near-field the model bench
then read e_err_pct = 10.7 %: the model gave 16.20 mV at -12 dBFS against
14.64 mV on the transistors.

At zero input the squarer and integrator alone reached -3.83 mV after 14 ms,
the whole path with the PGA -4.98 mV (about 0.9 pA more into the summing node
on 9.8 pF). Moving the gates' common mode from vcm to the PGA's own output
level (0.8 mV apart) changed the block figure by only 0.1 mV, so the rest comes
with the PGA attached.

The leakage and the reset step are now read from a zero-input run of the whole
path (PGA, squarer, integrator and bias, 19 CPU-seconds at fast_hot), while
C_int still comes from the squarer and integrator alone. The same corner and
range then read 2.94 % (with the PGA released at a peak of the tone, as the
bench did then).
