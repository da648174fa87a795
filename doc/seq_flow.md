# Sequencer through the OpenROAD flow

The frame sequencer (`rtl/seq.sv`) is synthesised, placed and routed on the
kit's standard cells by the stock OpenROAD flow scripts (ORFS under
`$FLOW_HOME`, platform ihp-sg13g2). `flow/seq_flow.tcl` runs the flow, times the
routed design and takes its power. `make flow` and the seq_flow bench in
`signoff/rolvad.toml` both run this script, which prints its figures as
`name = number` and exits non-zero on any failed step, missing report or
unread line.

## Steps

1. ORFS runs from an empty `build/flow` to its finished design: Yosys with the
   slang front end, floorplan, placement, clock tree, global and detailed
   routing, fill cells, and extraction with the platform's OpenRCX rules
   (`6_final.v`, `6_final.spef`). The settings are in `flow/config.mk`.
2. The violations are counted in the detailed router's report
   (`5_route_drc.rpt`), which lists a type, the sources and a box for each.
3. OpenSTA (`flow/seq_sta.tcl`) reads the routed netlist and its parasitics
   with one Liberty corner at a time, slow and then fast, and reports the
   worst setup and hold paths under `flow/seq.sdc`. Recovery and removal
   checks of the asynchronous reset are included.
4. Icarus runs the routed netlist with the kit's cell models
   (`tb/seq_frame_tb.sv`) and records one normal frame (32 cycles of the
   2 kHz clock, from the first rising edge of the frame after INIT). OpenSTA
   reads that VCD at the typical Liberty corner and reports the power.

The flow's own `make lvs` is never called because it fails as installed.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | slow fast | timing repair at both ends: slow 1.08 V, 125 C and fast 1.32 V, -40 C |
| `HOLD_SLACK_MARGIN` | 0.1 ns | room for the change from the flow's parasitic estimate to the extracted one |
| Derate | `set_timing_derate` 0.95 early, 1.05 late | in `flow/seq.sdc`, so the flow's repair and the final timing both see it |
| Clock | 500 us on `clk`, propagated after the tree | |
| Input and output delay | 100 us | a fifth of the period |
| `ABC_AREA` | 1 | the period leaves about 150 us of setup slack |
| `DONT_BUFFER_PORTS` | 1 | every output already reaches the analog blocks through its own kit buffer |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.60 | |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | decap cells are left out of the fill |
| `NUM_CORES` | 1 | |

## Results

Run: `signoff sim signoff/rolvad.toml seq_flow --corner typ -j 1` at revision
981321c. The bench has no analog corner, so typ only names the run.

| Figure | Value | Row |
|---|---|---|
| `route_violations` | 0 | seq_route, at most 0 |
| `setup_slack_slow_ns` | 149998.16 | seq_setup_slow, at least 0 |
| `hold_slack_slow_ns` | 0.3991 | seq_hold_slow, at least 0 |
| `setup_slack_fast_ns` | 149999.22 | seq_setup_fast, at least 0 |
| `hold_slack_fast_ns` | 0.1644 | seq_hold_fast, at least 0 |
| `logic_uw` | 0.0592 | none |

The worst setup path runs from the falling-edge register `sel` to an output
(`sel1[1]`), half a period less the output delay. The worst hold path is the
reset synchroniser, `sync[0]` to `sync[1]`, at the fast corner.

The routed block holds 46 flip-flops, 166 gates, 41 inverters, 14 clock
buffers, 13 clock inverters and 14 fanout buffers, 4342 um2 of cells in a core
of 117 by 113 um (33 % utilisation).

| Power at typical, one frame | nW |
|---|---|
| Internal | 6.32 |
| Switching | 1.09 |
| Leakage | 51.77 |
| Total | 59.19 |

The total is above the 0.05 uW that the architecture allows the logic, and
it is not part of the supply power that the frames bench measures, where the
sequencer runs in d_cosim. Leakage of the flip-flops (23.4 nW) and of the
gates is most of it. Port buffers added another 6 nW before they were
switched off.

One run took 74.6 s of user and 15.3 s of system CPU time (1.5 CPU-minutes)
and 1 minute 26 s of wall time on one thread, measured with `/usr/bin/time`
around the `signoff sim` command above. About 56 s of it is ORFS, of which
detailed routing takes 30 s.

## Not run

The KLayout DRC of the GDS and the flow's LVS are not run. The bench does
not judge the slew, capacitance and fanout limits of the routed netlist. An
OpenSTA `report_check_types -violators` on the run above found no violator at
the slow or the fast corner.
