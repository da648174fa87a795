# Range changes

FAR is sampled at the rising edge of cycle 0. A frame that starts with FAR
different from the range in use is blanked: the PGA reset switches close for
cycle 0 while the range switches move, NL is not updated and FLAG keeps its
value. The frame after it is an INIT frame, which resets the PGA in cycle 0
again and presets NL to its own E, so NL restarts on the new range's scale.
In the 0 dB range five half units of each side stay on their own input and
three move to the opposite input, so no plate changes its dc level on a range
change, whatever the input dc.

## Bench

range_change runs the whole detector with the sequencer in d_cosim through
nine frames after a power-up with RSTN low. The microphone level is fixed, so
E moves sixteen times with the range. The input is seeded multi-tone noise of
4.85 mV rms differential (E about 40 mV in far-field and 2.5 mV in
near-field) with one 1 kHz burst of 28.4 mV peak in frame 7, 9 dB below the
near-field full scale. The two inputs sit 50 mV apart at one rail: 0 V and
50 mV (incm = 0), or the supply and 50 mV below it (incm = 1). B1 = 9, B2 = 0
and TH = 8, as in the frames bench.

| Frame | Range | Kind | Input | Intended FLAG |
|---|---|---|---|---|
| 0 | near | INIT | noise | |
| 1 | far | blanked | noise | 0 |
| 2 | far | INIT | noise | 0 |
| 3 | far | normal | noise | 0 |
| 4 | far | normal | noise | 0 |
| 5 | near | blanked | noise | 0 |
| 6 | near | INIT | noise | 0 |
| 7 | near | normal | burst | 1 |
| 8 | near | normal | noise | 0 |

The levels are chosen so that an NL left on the old range's scale flips a
frame. After the change to far-field an NL of about 1.3 mV would flag the
noise of frame 3 (r E about 21 mV against 11 mV); after the change back an NL
of about 34 mV would miss the burst of frame 7 (r E about 20 mV against
44 mV). A PGA that had not recovered from the change would raise E in the
frames after the preset.

The post script prints FLAG1 to FLAG8, flag_errors (frames 1 to 8 whose
FLAG differs from the intended one) and recover_frames (for each change, the
normal frames after the preset that decide wrong before the first right one,
2 when neither of frames 3 and 4, or 7 and 8, is right; the worse change is
taken).

| Row | Limit | Corners |
|---|---|---|
| range_recover | at most 1 frame | typ, both input levels |
| range_flags | 0 frames | typ, both input levels |

`make range-corners` runs slow_cold and fast_hot at both input levels.

## Results

Runs of `signoff sim signoff/rolvad.toml range_change`, on the schematic
netlists of the first-cut core and squarer with the core's hold split per
array (hold1, hold2). The reworked core and squarer have been run at typ only,
by the `signoff run` of `make test`: FLAG 1 to 8 read 0000 0010 at both input
levels, flag_errors 0 and recover_frames 0. The table below is not rerun. E and NL are in
mV above VREF; NL is read after the share of its frame.

| Corner | incm | E0 | E2 = NL2 | E3 | E4 | NL4 | E6 | E7 | NL7 | E8 | FLAG 1 to 8 | flag_errors | recover_frames |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1.27 | 33.5 | 41.9 | 37.7 | 34.5 | 0.17 | 41.0 | 0.88 | 1.42 | 0000 0010 | 0 | 0 |
| typ | 1 | 1.27 | 33.5 | 41.9 | 37.7 | 34.5 | 0.17 | 41.0 | 0.88 | 1.42 | 0000 0010 | 0 | 0 |
| slow_cold | 0 | 1.91 | 42.6 | 51.2 | 46.4 | 40.5 | 0.56 | 51.2 | -0.09 | 2.13 | 0000 0010 | 0 | 0 |
| slow_cold | 1 | 1.91 | 42.6 | 51.2 | 46.4 | 40.5 | 0.57 | 51.2 | -0.09 | 2.13 | 0000 0010 | 0 | 0 |
| fast_hot | 1 | -16.4 | 14.9 | 20.5 | 17.9 | 23.5 | -17.3 | -15.4 | -12.7 | -16.6 | 0011 1111 | 5 | 2 |

The two input levels give the same E to within 1 uV, because no plate steps
with the range. At every corner E2 is no higher than E3 and E4, so no
recovery of the PGA adds to the INIT frame's E, and at typical and slow_cold
every flag is the intended one. At fast_hot the flags fail for causes that are not the
range change. In far-field NL climbs about 4 mV a frame whatever E does, and
FLAG is raised in frame 3
with r E = 10 mV against NL + 10 mV = 29 mV, as in the fast_hot flag error of
the frames bench, where C_r1 rises by itself before compare 2 (this run did
not save C_r1). In near-field the zero-input E is -17 mV, and the burst of
frame 7 adds only 2 mV to it, because the squarer's devices leak more than I0
there. A run takes about 20 minutes at typical and 28 minutes at slow_cold on
one core. fast_hot with the inputs at 0 V (incm = 0) was not run on this
revision.
