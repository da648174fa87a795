# Latch floor moved with the input level

The first floor was a small PMOS beside the inp-side input device, switched in
by flen, with the tail switched straight to VDD. The pair then ran in strong
inversion at low inputs and in weak inversion near 1 V, so the same width ratio
gave a floor of 25 mV at 0.2 V and 1.5 mV at 0.8 V (typical), and 2.5 mV at
slow_cold. The switched-off floor device also loaded p alone, a systematic
offset of -6.5 mV.

The tail is now a 100 nA source mirrored from the buffer's bias diode behind
the clock switch, so the pair stays in weak inversion at every input level and
the floor is a width ratio times n UT. The floor device has the pair's length
and its body on the tail, and a matched dummy that is never switched on sits
on q. The floor reads 9 to 20 mV over 0.2 to 0.8 V and the three corners, and
the offset with flen low is below 1 mV.
