# rolvad

rolvad is an always-on analog voice-activity detector, a hard block on IHP
SG13G2 (sg13_lv devices only) for a MEMS-microphone sensor chip. It runs from
1.2 V (1.08 to 1.32 V, 0 to 70 C) within 1.7 uW. A programmable-gain amplifier,
a squarer and a resettable integrator measure the energy E of each 16 ms frame.
A charge-sharing tracker keeps the noise level NL on a 10 pF capacitor, and a
StrongARM latch compares E with NL twice a frame. FLAG is raised once per frame.
A SystemVerilog sequencer drives every switch. Two ranges are offered:
near-field (PGA 0 dB, C_int 10 pF) and far-field (+12 dB, 40 pF).

```
 INP ─┐  PGA (cap feedback,   vop ┌──────────┐ isq  INTEGRATOR       E   CORE
      ├─ FD 2-stage Miller,  ────►│ SQUARER  ├────► OTA, C_int      ───► tracker: C_NL 10 pF, beta1/beta2
 INN ─┘  CMFB, pseudo-R,     von  │ pair -   │      10/40 pF,            arrays 10 x 50 fF, T-switches,
         gain 0/+12 dB       ────►│ replica  │      T-switch reset         NL buffer
         vcm_sense ──────────────►└──────────┘                          ratio: C_r1 + C_r2 array (TH)
 IBIAS ─► BIAS (mirrors) ─► every block                                 latch: PMOS StrongARM + SR ─► cmp
 CLK, RSTN, FAR, B1, B2, TH ─► SEQ (SystemVerilog, d_cosim) ─► kit buffers ─► switches      SEQ ─► FLAG
```

## Results

First transistor-level cut, simulated from the schematic netlists (the core is
not drawn yet, so it carries the wire-load estimate). Every figure is at the
typical corner (tt, 1.2 V, 27 C) and comes from the `signoff run
signoff/rolvad.toml` of this revision that `make test` runs; its table is
written to `build/signoff/rolvad/spec/table.md`. No figure comes from the
model, which is not built.

| Row | Limit | Far-field (+12 dB) | Near-field (0 dB) | Bench |
|---|---|---|---|---|
| Flags against the reference, four frames | 0 frames | 0 | 0 | frames |
| Flags against the meant pattern 0, 1, 1, 0 | 0 frames | 0 | 0 | frames |
| Supply power over a frame, IBIAS and VREF included | at most 1.7 uW | 0.85 uW | 0.83 uW | frames |
| E of frames 1 to 4 (noise, burst, burst, noise) | | 14.5, 223.0, 224.0, 16.0 mV | 12.1, 209.0, 210.4, 13.2 mV | frames |
| Smallest and largest E ratio of a 6 dB step, FS to -18 dBFS | 3 to 5 | 3.78 to 4.04 | 4.16 to 4.41 | energy_steps |
| Zero-input E | -1.0 to +2.0 mV | +0.49 mV | -0.63 mV | energy_steps |
| PGA differential phase margin, squarer load | at least 55 deg | 96.5 deg | 96.3 deg | pga_ac |
| PGA common-mode loop phase margin | at least 45 deg | 90.3 deg | 89.6 deg | pga_ac |
| PGA high-pass edge | 100 to 600 Hz | 178 Hz | 180 Hz | pga_ac |
| PGA low-pass edge | 4760 to 8840 Hz | 6647 Hz | 6661 Hz | pga_ac |
| PGA input noise, 300 Hz to 6.8 kHz (stretch) | at most 15 uV | 16.0 uV (pseudo-resistors 9.0) | | pga_noise |
| Integrator phase margin, worst of three loads | at least 45 deg | 88.1 deg | 91.4 deg | int_ac |
| NL buffer phase margin | at least 45 deg | 88.6 deg | | nlbuf_ac |
| Start-up, inputs at 0 V / at the supply | at most 5 ms | 0.55 / 0.54 ms | | startup, startup_high |
| Realized 1 - beta at code 0.95 / 0.995 | 10 % / 20 % | 3.8 % / 12.8 % (NL droop 162 uV) | | beta |
| Threshold ratio at TH = 8, 40 mismatch samples at slow_cold (1.08 V, 0 C) | 0.4 to 0.6 in 38 samples | 40 in band, r_eff 0.484 to 0.537 | | threshold |
| Sequencer bench, reset test | 0 failures, 0 unknown | 0, 0 | | seq_bench, seq_reset |

The corners are not closed yet. At slow_cold (1.08 V, 0 C) the frames still
give the right flags, but the energy steps, the zero-input E and the PGA's
common mode after start-up miss their rows. At fast_hot (1.32 V, 70 C) the
squarer's devices leak more than I0 and NL leaks about 1 pA, so the energy
rows, beta and one frame fail. The open rows, with their best figures, are in
`signoff/pending`; the review table is `doc/design_review.rst`, and the design
failures met so far are in `doc/failures/`.

## Use

Set-up and the main job, on a machine with the tools below:

    make typ            # RANGE=far (default) or RANGE=near

It netlists the xschem leaves, compiles the sequencer for d_cosim, runs the
whole detector on transistors for an INIT frame and four frames of tone bursts
in noise, and prints E, NL and FLAG for each frame. The tests:

    make test

builds everything from source, runs the measurement-script tests, runs
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. `.ci/run` installs what CI needs and calls `make test`.

Other targets: `make corners RANGE=far` (frames at the three corners),
`make mc VDD=1.08` (threshold over 40 mismatch samples at slow_cold),
`make seq` (sequencer benches in Icarus). `make core`, `make model` and
`make datasheet` are not built yet and fail with a pointer to the pending list.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Yosys,
tclsh 8.6, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. `signoff run` judges every row of
`signoff/rolvad.limits.toml`, the locked copy of the specification's limits.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: pga_ota, pseudo_res, squarer, int_ota, tswitch, nl_buf, strongarm, bias |
| `spice/` | blocks above the leaves: pga, integrator, core, and the top `rolvad` |
| `rtl/` | frame sequencer (`seq.sv`) and its d_cosim wrapper |
| `tb/` | sequencer benches: self-checking bench with a core model, reset test |
| `model/` | reference equations (`vad_ref.tcl`) |
| `benches/` | ngspice decks and their measurement scripts |
| `tests/` | tests of the measurement scripts and reference equations; `cases/` holds generated stimuli with their generator |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review table, failure notes |
