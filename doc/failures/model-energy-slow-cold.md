# Model frame energy at slow_cold

The squarer law was first swept with the gates around vcm, the output of the
squarer's own diode replica. At slow_cold the model's E then fell 12 % below
the transistors' in both ranges (far-field 449.8 mV against 511.2 mV at full
scale, 27.59 mV against 31.27 mV at -12 dBFS; near-field 12.5 %), while typ
read 5.8 % and fast_hot 2.5 %.

Checks on the far-field slow_cold run narrowed it down:

| Check | Result |
|---|---|
| PGA output on the tone (transistors) | 78.8 mV peak; the model's gain at 1 kHz gives 78.7 mV |
| fitted law against the dc sweep | within 0.3 % from -100 to +100 mV |
| fitted law averaged over the PGA's own output waveform | 447.6 mV, not the transistors' 511.2 mV |
| squarer and integrator alone, gates driven by a 78.8 mV sine from sources | 449.9 mV, as the model |
| PGA released at a peak of the tone instead of a zero crossing | 11.05 %, so not the release transient |

So the law held for the waveform but not at the PGA's operating point. The
PGA's output common mode (vcm_sense, 446.2 mV) sits 5.1 mV above vcm
(441.1 mV) at slow_cold, 0.8 mV at fast_hot. The pair and the replica move
together, so the zero-input residue barely changes, but I0 grows as
exp(5.1 mV / n U_T), about 15 %.

The law is now swept around the PGA's output common mode, read from the PGA
run at its power-up state. The same runs then read 5.35 % near-field and
2.73 % far-field at slow_cold.
