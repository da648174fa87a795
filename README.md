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

First transistor-level cut, schematic netlists (no layout yet). Every figure
comes from `signoff sim signoff/rolvad.toml BENCH --corner typ` on this
revision, at the typical corner (tt, 1.2 V, 27 C) unless the row says
otherwise. Figures that miss their limit are on `signoff/pending`.

RESULTS_TABLE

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
