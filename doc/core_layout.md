# Decision core layout

The decision core (subcircuit `core` of `spice/core.spice`) is drawn by
`layout/core.tcl`, a Magic script that places the kit's device generator
cells, draws every wire, and writes `build/layout/core.gds`. `make layout`
runs it and `make core` adds the sign-off and the core's benches on the
extracted netlist. The schematic is built of xschem leaves (a unit with its
sampling and select switches, share-path and gate drivers, T-switches, pass
switches, the link, the branches and S), which LVS flattens. The kit's
standard cells of the schematic are drawn as their kit transistors at the
kit's sizes: inverters, nor2 and nand2 from short procedures, and the delay,
or2, nand3 and a21oi cells from the kit's own transistor netlist.

![Core layout](core_layout.png)

The figure is `build/layout/core.gds` of this revision rendered by KLayout (`make layout-png`, layout/render.py)
(text hidden), 1244 um wide; `core_layout_middle.png` shows the arrays, the
ratio units and their switches (x from 290 to 550 um).

## Floorplan

From top to bottom the core has four bands across its width of 1244 um.

| Band | Height | Contents |
|---|---|---|
| Unit field | 46 um | 160 MIM units of 5.72 um and ten C_NL plates of 25.77 um in 72 columns and 5 rows, pitch 12 by 9.6 um |
| Row B | 12 um | unit switches under the arrays, select drivers, share switches with the branch dummies, and NL buffer |
| Channel | 57 um | 75 metal3 track levels, two of them shielded blocks |
| Row A | 12 um | gate levels, sampling drivers and S, share logic and drivers, C_r2 groups, latch |

The buffer, gate-level and latch capacitors (16.3, 8.2 and 5 um MIMs) and the
five 5 pF reservoirs of nlon, nlhi and ehi (57.7 um MIMs) sit to the right of
the field. The reservoirs carry the charge of the drawn gate tracks, about
100 fF a switch, which the gate levels cannot source
(doc/failures/layout-gate-rail-sag.md). Each device of rows A and B has its pins on a 1 um
grid, row A on whole microns and row B on half microns, so the metal2 stubs
of the two rows never overlap. Every pin drops on metal2 to its net's metal3
track, and every field connection comes down on metal4. The nmos bodies are
tied to a metal1 substrate rail along each row, and each pmos has its own
n-well with a tap on its body net. Every port of the subcircuit is labelled
on its metal3 track in the top cell, and so are the core's inner nets (nl,
sbus, c1, the unit nodes and the others that the benches probe).

## Unit field

The arrays, C_r1 and C_r2 are one unit, so the parasitics of a unit (about
2.6 fF of extracted wiring on the plate, tab and via stack) scale them alike
and leave the ratio r. C_NL is ten plates of 25.77 um, each with the area and
sidewall of twenty units; the plates carry less of that wiring than 200 units
would, so C_NL is a few per cent smaller against a unit and 1 - beta a few
per cent larger, inside the 10 % and 20 % of the beta rows.

| Units | Columns | Rows | Placement |
|---|---|---|---|
| C_NL, ten plates | 1 to 25 and 46 to 70 | 1 to 3 | five plates in each of two blocks about the centre line, one on every five columns |
| arrays 1 and 2, 10 each | 26 to 45 | 1 | pattern 1 2 2 1, mirrored about the centre line |
| C_r1 (8) and C_r2 (1, 2, 4, 8, 16) | 26 to 45 | 2 and 3 | in pairs, each unit's partner turned about the centre of the block |
| dummies, 101 | 0 and 71, row 5, middle of row 4, the partner of r2_0 | | top plate tied to the bottom plate |

C_NL is the same ten plates in the schematic. One plate of 81.6 um would
exceed the kit's largest MIM device (MIM.g, 5625 um2), and 200 units in
parallel lose charge on NL to ngspice's round-off through the kit's 55 mOhm
plate resistor, about 1 mV/ms (doc/failures/layout-nl-hold-drift.md). A
25.77 um plate stays under the 30 um at which the kit asks for metal slits.
The bottom plates of each row form one metal5 strip on VSS, joined at both
ends. The plates of C_NL are joined on TopMetal1 within each block, and the
two blocks by a TopMetal2 strap over the dummy row, so NL leaves the field
once, beside the share switches. Every other unit reaches a metal5 island in the row gap below
it through a TopMetal1 tab and drops on metal4. A unit node of an array never
enters the channel: its three switches sit under its column and meet its drop
on a short metal3 strap over row B (3.9 fF extracted in all, against a 1 fF
estimate in the schematic).

## Channel

Nets whose pins are in one row take the tracks next to that row. The held
and shared nets run in two blocks in which each track lies between metal3
shields on VSS, tied at both ends to the VSS track:

| Block | Nets |
|---|---|
| next to row A | sbus, r2_0 to r2_4, r2mid0 to r2mid4, imid, latch nodes p, q, pa, qa, outp, outm, tail, floor, dummy, source |
| next to row B | from row B down: c1, c2, nlbus, nlh, nl, buffer tail and mirror |

Without the shields sbus and samp_on coupled by 55 fF and nl and sampoff by
58 fF. c1 and c2 take the lanes next to row B, because every gate stub of a
row B device passes the lanes below its own: with c1 at the bottom of the
block a dummy's gate stub ran between its two c1 stubs, 1.33 fF to c1. The latch's two halves are mirrored about its tail source m1, with
drain and source exchanged and the body tap on the outer side in the right
half, and each pair of nodes shares a lane of the shielded block. outp and
outm span both halves and take neighbouring lanes, and the stubs of outp run
on to outm's lane, so p and q read 7.71 fF each and outp and outm 22.50 fF
each.

## Checks

`signoff run signoff/core.toml`, as `make test` ran it in the CI run of
revision 6c0a5d1, gives SIGNOFF PASS. It runs DRC with the kit's KLayout
deck, LVS with netgen, extraction by Magic with capacitance only, the planted
fault, and the C_r1 hold row at typ, slow_cold and fast_hot on the extracted
netlist. The hold bench (`layout/hold.sp`) is the first frame of the floor
bench after its INIT frame, with its phases cut from the sequencer's table.

| Check | Result |
|---|---|
| DRC | no errors (density and antenna rules not run) |
| LVS | match: 421 devices and 40 ports, after netgen joins the parallel MIM units |
| Area | 168,162 um2 (1244 by 135 um) |
| cr1_hold (limit -2 to +2 mV) | -1.03 mV at typ, -0.72 at slow_cold, -1.33 at fast_hot |
| planted fault (one ratio pair on group 3, `tests/faults/ratio_unit_on_wrong_group.patch`) | caught by LVS |

The core's rows in `signoff/rolvad.toml` run on the extracted netlist, and the
README gives their figures. How the share path and the gate levels were
brought to settle on the drawn core, with beta at the three corners after each
step, is recorded in `doc/failures/layout-gate-rail-sag.md`.
