# Gate levels of the held nodes sagged during the share

The switches on held nodes are driven from two levels made inside the core by
PMOS followers fed with 3 nA each: ehi, two |Vgs| above E, is the off level of
every PMOS half on a unit plate or on C_r1 and the on level of the sampling
NMOS, and nlon, one |Vgs| above NL, is the on level of the NMOS share path and
the holds.

Two faults showed in the beta bench at fast_hot with NL 300 mV above vref.
With one follower stage, ehi sat only 0.33 V above E. Once a selected unit had
shared onto an NL 300 mV above E, its sampling PMOS saw its gate 30 to 50 mV
above the plate and leaked it back towards E, so frame 4 (ten units at code
0.95) lost 45 mV of NL instead of 15. A second stage fixed it. The driver NMOS
were first drawn 0.5 um long to leak less, but at ff and 70 C a long lv NMOS
leaks more than a short one, about 2.5 nA each with 1 V across, so the twelve
drivers of a code-0.95 share pulled the share level from 1.13 V to 0.07 V and
the share stopped half way. They are minimum length now.

nlon had two stages as well at first. Each select switch then drew about
0.2 fC of channel charge from the share network when it closed, which stayed
on C_NL, so the silence bench at typical read +105 uV a frame at code 0.995 and
+293 uV at 0.95 (ten units). With one stage the channel is barely inverted and
the figures are +92 and +173 uV. The select switches had to go back to ehi,
since at nlon ten units at 0.8 V fell 10 % short of NL within the share at
slow_cold; the link, branches and holds stay at nlon.
