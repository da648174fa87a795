# Frames measures lost to a control block

The frames deck was given a control block that runs the transient and writes
E, NL and FLAG to frames_wave.txt for the datasheet. Its first run at typ
(far-field, `signoff sim signoff/rolvad.toml frames --corner typ --at far=1`)
printed every measure correctly once after the transient, and then a second
time as 'failed' for each param measure (E0 to E4, NL0 to NL4, the codes,
vdd_v), so the post script voided them and the bench gave no figure. In batch
mode ngspice evaluates the deck's .meas lines again when the control block
ends, and a param measure fails on that second pass. A run with the analysis
both as a dot line and in the control block would run the 85 ms transient
twice.

The control block now ends with quit, so the second pass never starts. The
next run at typ gave the figures of the CI run (flag_errors 0, nl_err_mv
0.6692, p_uw 0.850) and wrote the waveform.
