# Time step too small at control edges

energy_steps stopped with 'timestep too small' (reported at node ibias) at the
frame boundaries, where rst rises and swap falls, and once at a swap edge
alone. The PWL sources fed the kit buffers with 1 us ramps, and the failure
fell where the ramp crossed the buffer threshold. Larger capacitance or a
shunt resistor on ibias only moved the failure. The PWL edges into the
buffers are now 10 ns, and every run since has finished.
