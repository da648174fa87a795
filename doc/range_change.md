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

Runs of `signoff sim signoff/rolvad.toml range_change` on the schematic
netlists of the reworked core and squarer, with gmin = 1e-15 in the deck.
slow_cold and fast_hot are the `make range-corners` run of the decks of this
revision (uic, trtol 1). The typical row comes from the same deck with the
operating point taken as before, and typical with the inputs at the supply
was not rerun. E and NL are in mV above VREF, NL read after the share of its
frame.

| Corner | incm | E0 | E2 = NL2 | E3 | E4 | NL4 | E6 | E7 | NL7 | E8 | FLAG 1 to 8 | flag_errors | recover_frames |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 2.71 | 32.00 | 39.96 | 35.93 | 32.23 | 1.67 | 43.75 | 1.97 | 2.88 | 0000 0010 | 0 | 0 |
| slow_cold | 0 | 3.12 | 42.67 | 52.70 | 47.22 | 42.83 | 1.45 | 60.93 | 1.78 | 3.34 | 0000 0010 | 0 | 0 |
| slow_cold | 1 | 3.12 | 42.67 | 52.70 | 47.22 | 42.83 | 1.44 | 60.93 | 1.78 | 3.34 | 0000 0010 | 0 | 0 |
| fast_hot | 0 | -2.96 | 27.31 | 34.62 | 31.19 | 27.54 | -3.70 | 34.32 | -3.35 | -2.78 | 0000 0010 | 0 | 0 |
| fast_hot | 1 | -2.96 | 27.29 | 34.60 | 31.17 | 27.52 | -3.71 | 34.33 | -3.35 | -2.78 | 0000 0010 | 0 | 0 |

The two input levels give the same E to within 4 uV at slow_cold and 21 uV at
fast_hot, because no plate steps with the range. At every corner run E2 is no higher than E3 and E4, so no
recovery of the PGA adds to the INIT frame's E, and the burst of frame 7
stands 38 to 59 mV above the near-field NL. At fast_hot the near-field E sits
below VREF (-3 to -3.7 mV in noise, the zero-input E of that range and
corner), but every flag is still the intended one. A run takes 19 to 25
minutes at typical and fast_hot and 31 minutes at slow_cold, two at a time on
a shared machine.

The table of the first-cut core, which this one replaces, gave five flag
errors at fast_hot with the inputs at the supply, from that core's NL climb
and near-field zero-input E of -17 mV.
