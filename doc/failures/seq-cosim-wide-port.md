# Co-simulation hangs on a wide output port

The sequencer's first d_cosim wrapper had one 38-bit output vector. ngspice
hung at the first time step, at full CPU, whenever bit 6 of that vector was 1
at reset; a 7-bit vector with the same value ran. Icarus alone ran the same
design. The wrapper now splits the outputs into two vectors of at most 20
bits (20 and 19 since the hold was split per array), and the A-device lists
all of them in one output group, most significant first, in the order of the
ports.

Two d_cosim instances of the same Icarus design in one deck crash ngspice, and
a second transient after `reset` or `alterparam` finds the co-simulator gone.
Every bench that holds the whole `rolvad` therefore runs exactly one transient,
and the two start-up cases are two benches.
