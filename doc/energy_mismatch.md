# Energy path over mismatch

`make energy-mc` runs `energy_steps` at the typical corner in both ranges over
20 mismatch samples (fixed seeds), with `signoff sim ... --samples 20`. The
run below was made once on the schematic netlists of this revision (stacked
squarer, integrator with its cascode on vref). For comparison, the first-cut
squarer (0.3/10 um devices behind source followers) was run over 10 samples
with the same integrator.

| Figure | Nominal near / far | 20 samples, near-field | 20 samples, far-field |
|---|---|---|---|
| e_fs_mv | 389.5 / 389.2 | 154 to 987 (sigma 210) | 172 to 953 (sigma 211) |
| e_zero_mv | +0.84 / +0.59 | -12.0 to +19.6 (sigma 7.5) | -76.5 to +114.7 (sigma 36.1) |
| e_ratio_min | 3.63 / 3.73 | -26.7 to 4.76 | -18.1 to 4.42 |
| e_ratio_max | 4.22 / 4.15 | 3.56 to 27.3 | 2.93 to 17.1 |
| samples meeting all three rows | | 5 of 20 | 1 of 20 |

| Figure | First-cut squarer, 10 samples near-field | 10 samples far-field |
|---|---|---|
| e_fs_mv | 217 to 926 (sigma 228) | 243 to 664 (sigma 138) |
| e_zero_mv | -7.6 to +38.7 (sigma 14.6) | -7.6 to +89.0 (sigma 29.1) |
| samples meeting all three rows | 0 of 10 | 0 of 10 |

The energy rows are therefore met on the nominal netlist only. Both squarers
fail under mismatch, for two reasons that SWAP does not reach.

The E scale follows exp(dVt / (n U_T)), where dVt is the threshold mismatch
between the vcm replica and the square-law devices. The replica sets the
common mode at which the pair carries I0, and both squarer groups see that
common mode, so a few millivolts of dVt scale I0 of the pair and with it E
(the sample E at full scale spans a factor of six). The same samples move
together in both ranges. Larger and common-centroid devices, or several
replica devices averaged, are needed for the vcm replica and the pair.

The zero-input E is spread by the OTA offset, which adds straight to E (1/4 um
input pair), and by the pair-to-replica mismatch, which SWAP cancels only when
the integrator stays in its linear range through the frame. A group
difference of a few percent of 2 I0 moves E by tens of millivolts in the first
half of the frame; when that excursion goes below vref the OTA output runs out
of range and the second half no longer undoes it. This is the likely cause of
the largest far-field errors (+65, +115 and -76 mV); their waveforms were not
inspected.

No CI row reads these figures. A short mismatch row would fail on every
configuration of this revision and is left out until the squarer's matching
is addressed.
