# pga_ac on a second operating point

The PGA with its squarer load has more than one dc solution. With
abstol=1e-14 the plain operating point of pga_ac landed on one with the
outputs far from vcm and the common-mode loop at 180 degrees: vop 0.28 V
against vcm 0.35 V at typical, far-field, and vop 0.11 V against vcm 0.74 V at
slow_cold, where the squarer's vcm had moved with it. The loop-gain and edge
figures of such a run describe a circuit that a power-up never reaches.

pga_ac now powers the bench up from 0 V in a 10 ms transient (supply and
inputs ramped in 100 us, the sources keep their dc values for the ac runs),
takes the end state of the outputs, vcm, vcm_sense, the summing nodes, x1, x2
and the CMFB node as node sets, and solves the operating point from them. It
prints op_shift_mv, the distance of that operating point from the power-up
state in vop and vcm, and runs no ac analysis when it exceeds 5 mV, so the rows
then fail as not measured. With the first-cut OTA the node sets bring the
slow_cold and typical far-field runs back to the power-up state (vop 0.532 V,
vcm 0.520 V at slow_cold). The start-up needs abstol=1e-14 at slow_cold, while
the operating point with that abstol fails to converge there, so the deck sets
abstol for the transient only. A 5 us step stopped with 'timestep too small'
at slow_cold, near-field, at the output of the far buffer; 2 us runs at every
corner.
