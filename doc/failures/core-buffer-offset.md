# Systematic offset of the NL buffer

The first buffer had 1/4 um NMOS mirror loads and read -9 mV at NL = 0.5 V,
growing with NL: the mirror diode sits at one Vgs and the output device at NL,
and the Early effect of the short load sets the difference. The latch sees
this offset as part of NL. The loads are now 0.5/8 um, which gives -0.5 mV at
vref and -5.7 mV at 0.5 V (typical). A cascoded load would remove the rest.

## Offset on the held path (open)

nlbus and the common nodes wait at nlh, so the off link and INIT link carry
the buffer's offset: about 23 and 17 fA a mV at fast_hot and NL = 0.21 V,
which turns a 6 mV offset sigma into about 190 uV a frame. One attempt to zero
the offset was simulated and not kept.

The buffer input pair went to 0.15/0.5 um at a 10 nA tail, which cuts the
input gate current at fast_hot and 0.21 V from 120 to 31 fA. A 1 pF cap from
nlbus to the feedback gate stored the offset while nlbus sat at NL (in the
share and in INIT), and closed the follower loop between shares. The beta
bench then read nlbus - NL of 0.02 to 0.08 mV at fast_hot and 0.08 to 0.45 mV
at slow_cold at compare 2. Three faults showed.

- Between shares the zeroing switch carries the full offset, and the next
  zeroing returns the charge it passed through the share network. A 1 um long
  switch passed 90 fA a mV at fast_hot and a minimum one 8 fA a mV (a long lv
  nmos leaks more there). With the buffer's own offset of -2 mV the stored
  offset still decayed 1.1 mV over a frame, and the silence bench at fast_hot
  read -124 uV at code 0.995 and +10 uV at 0.95 and flagged 2 frames.
- 1 pF on nlbus slowed the ten-unit share at slow_cold, NL 140 uV short of a
  14.4 mV step (0.25 pF: 11 uV), since the zeroing loop follows NL slowly.
- With nlbus and the feedback gate both floating and tied only through the
  cap, ngspice stopped with 'timestep too small' on e at the start of a
  share. Zeroing on nshare and moving the bus hold on the delayed edge cured
  it.

The charge the switch passes is the offset times its off conductance, as for
the links, so zeroing only pays with a switch that passes far less than the
links per mV, or a buffer whose own offset is near zero (a cascoded load).
