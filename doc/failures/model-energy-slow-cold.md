# Model frame energy at slow_cold (open)

At slow_cold the model's E falls 12 % below the transistors' in both ranges
(`signoff sim signoff/rolvad.toml model --corner slow_cold --at far=0,1 -j 2`,
revision of this note): far-field 449.8 mV against 511.2 mV at full scale and
27.59 against 31.27 mV at -12 dBFS, near-field 12.5 %. At typ and fast_hot the
two agree within 5 %.

What was checked, far-field, slow_cold:

| Check | Result |
|---|---|
| PGA output on the tone (transistors) | 78.8 mV peak, the model's gain at 1 kHz gives 78.7 mV |
| squarer law, DC sweep against the fitted cosh law | within 0.3 % from -100 to +100 mV |
| squarer and integrator alone, gates driven by a 78.8 mV sine from sources | E = 449.9 mV after 14 ms, the model's 449.8 mV |
| PGA output common mode over the tone | 0.44 mV of ripple |
| PGA released at a peak of the tone instead of a zero crossing | 11.05 %: the release transient does not explain it |

So the extra 13 % of energy comes only with the PGA driving the squarer, and
not from the fundamental at its output. The next step is to save the PGA
outputs over a frame at slow_cold and look for content that a peak and a mean
do not show (swap kicks on the squarer gates, ringing of the output stage),
then either extract the squarer law with the PGA in front of it or model what
is found. Until then model_e stays in signoff/pending with this figure.
