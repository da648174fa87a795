# Systematic offset of the NL buffer

The first buffer had 1/4 um NMOS mirror loads and read -9 mV at NL = 0.5 V,
growing with NL: the mirror diode sits at one Vgs and the output device at NL,
and the Early effect of the short load sets the difference. The latch sees
this offset as part of NL. The loads are now 0.5/8 um, which gives -0.5 mV at
vref and -5.7 mV at 0.5 V (typical). A cascoded load would remove the rest.
