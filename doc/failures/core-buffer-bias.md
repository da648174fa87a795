# NL buffer without bias

The buffer's PMOS diode was drawn on an internal net, with ib left on a pin of
its own, so no current reached the tail and nlh sat at 0.2 V. The latch then
compared C_r1 with vref instead of NL and picked array 1 in every frame of the
beta bench (pick_errors 2). The diode now sits on ib, and the latch tail
mirrors the same node.
