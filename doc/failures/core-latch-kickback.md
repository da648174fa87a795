# Compare 1 left charge on C_r1

After compare 1 the C_r1 node stayed 41 mV above E(i), and so did V_F in
compare 2. Once the latch has decided, its tail rises to VDD and the input
pair's channels are strongly inverted, about 30 fC on the gates of the 2/1 um
pair. With the tail left floating after lclk fell, that charge drained only
through subthreshold current and stayed on the 400 fF node.

An NMOS on the tail, driven like the other reset devices, now empties the
channels when lclk falls, so the charge taken in each evaluation returns.
